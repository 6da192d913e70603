#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "loop.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double pi = 3.141592653589793;

pll::loop::LockPoint nominal_lock() { return pll::loop::linear_lock(pll::loop::nominal_parameters(), 100e6); }

pll::loop::SupplySensitivities quiet() {
    pll::loop::SupplySensitivities s;
    s.ripple_pp = 0.02;
    return s;
}

double larger_phase(const pll::loop::SupplySensitivities& s, double frequency) {
    return pll::loop::supply_point(nominal_lock(), s, frequency).jitter_pp;
}

pll::loop::SupplySensitivities parse(const std::string& text) {
    std::istringstream input(text);
    return pll::loop::parse_sensitivities(input, "case");
}

const std::string complete =
    "ripple_pp = 0.02\n"
    "vco_hz_per_v = 10e6\n"
    "reference_s_per_v = 0.35e-9   # 0.35 ps/mV\n"
    "divider_s_per_v = 0.30e-9\n"
    "buffer_s_per_v = 0.086e-9\n"
    "randomizer = 10e6 0.6e-12 99e6 0.8e-12\n";

}  // namespace

TEST_CASE("ripple of zero amplitude leaves the fixed run as it was") {
    auto p = pll::loop::nominal_parameters();
    pll::loop::RippleRun run;
    run.fixed.start.vctrl = run.fixed.start.vctrl_zero = p.lock_vctrl;
    run.fixed.start.phase_error = 120e-12;
    run.fixed.cycles = 300;
    run.fixed.randomize = true;
    run.ripple.frequency = 30e6;
    run.ripple.vco_hz_per_v = 1e9;
    run.ripple.reference_s_per_v = 1e-9;
    run.edges_from = 100;
    auto rippled = pll::loop::run_ripple(p, {}, run);
    auto plain = pll::loop::run_fixed(p, {}, run.fixed);
    REQUIRE(rippled.cycles.size() == plain.size());
    for (std::size_t i = 0; i < plain.size(); ++i) {
        CHECK(rippled.cycles[i].error == plain[i].error);
        CHECK(rippled.cycles[i].vctrl == plain[i].vctrl);
    }

    // Every oscillator edge from cycle 100 on, 32 a cycle, up to the last record half a period on
    REQUIRE(rippled.edges.size() == 199 * 32 + 16);
    CHECK(rippled.edges.front() >= 100 * 10e-9);
    CHECK(rippled.edges[32] - rippled.edges[0] == Approx(10e-9).epsilon(1e-4));
}

// A frequency deviation of peak df at f is a phase of peak df / f rad, so the output TIE is
// df / (pi f f0) pp. At 1 GHz/V and 20 mV pp, df is 10 MHz and at 30 MHz the TIE is 33.2 ps pp.
// At 30 MHz the open loop's gain is near 0.014, so the loop takes little of it.
TEST_CASE("pushing alone well above the bandwidth gives the TIE of sinusoidal FM") {
    auto s = quiet();
    s.vco_hz_per_v = 1e9;
    double expected = s.vco_hz_per_v * s.ripple_pp / 2 / (pi * 30e6 * 3.2e9);
    CHECK(expected == Approx(33.16e-12).epsilon(1e-3));
    for (double phase : {0.0, pi / 2}) {
        auto point = pll::loop::supply_tie(nominal_lock(), s, 30e6, phase);
        CHECK(point.jitter_pp == Approx(expected).epsilon(0.05));
    }

    // Twice the ripple frequency halves it
    CHECK(larger_phase(s, 60e6) == Approx(expected / 2).epsilon(0.05));

    // With the pump at 1 nA the loop hardly acts, so the closed-form phase gives the FM exactly
    auto open = nominal_lock();
    open.pump_current = 1e-9;
    CHECK(pll::loop::supply_tie(open, s, 30e6, 0).jitter_pp == Approx(expected).epsilon(1e-3));
}

TEST_CASE("buffer alone gives its sensitivity times the ripple") {
    auto s = quiet();
    s.buffer_s_per_v = 0.086e-9;
    for (double frequency : {30e6, 50e6, 100e6})
        CHECK(larger_phase(s, frequency) == Approx(0.086e-9 * 0.02).epsilon(1e-4));

    s.buffer_s_per_v = -0.086e-9;
    CHECK(larger_phase(s, 50e6) == Approx(0.086e-9 * 0.02).epsilon(1e-4));
}

// The filter's zero is at 181 kHz, so |H| is 1.008 at 50 kHz and 1.11 at 500 kHz
TEST_CASE("reference path alone inside the bandwidth reaches the output whole") {
    auto p = pll::loop::nominal_parameters();
    auto gain = [&](double f) { return std::abs(pll::loop::closed_loop(p, f, pll::loop::loop_delay(p))); };

    auto s = quiet();
    s.reference_s_per_v = 0.35e-9;
    double expected = 0.35e-9 * 0.02;
    CHECK(larger_phase(s, 50e3) == Approx(expected).epsilon(0.02));
    CHECK(larger_phase(s, 50e3) == Approx(expected * gain(50e3)).epsilon(0.005));
    CHECK(larger_phase(s, 500e3) == Approx(expected * gain(500e3)).epsilon(0.01));

    // The divider path alone moves the output against the reference by the same amount
    auto divider = quiet();
    divider.divider_s_per_v = 0.35e-9;
    CHECK(larger_phase(divider, 50e3) == Approx(expected).epsilon(0.02));

    // Opposite signs add, equal ones cancel, at slow and at aliased ripple
    auto opposed = s;
    opposed.divider_s_per_v = -0.35e-9;
    CHECK(larger_phase(opposed, 50e3) == Approx(2 * expected).epsilon(0.02));
    auto equal = s;
    equal.divider_s_per_v = 0.35e-9;
    CHECK(larger_phase(equal, 50e3) < 0.01 * expected);
    CHECK(larger_phase(equal, 99e6) < 0.01 * expected);
    CHECK(larger_phase(s, 99e6) > 0.5 * expected);
}

// The skew is a pp figure for the ripple given, so 0.6 ps pp inside the bandwidth is 0.6 ps pp out
TEST_CASE("randomizer skew alone reaches the output as its pp inside the bandwidth") {
    auto s = quiet();
    s.randomizer = {{10e6, 0.6e-12}, {99e6, 1.2e-12}};
    CHECK(larger_phase(s, 50e3) == Approx(0.6e-12).epsilon(0.02));

    // Without a phase from the bench, the skew adds to the path residual whichever path leads
    auto reference = s;
    reference.reference_s_per_v = 0.35e-9;
    CHECK(larger_phase(reference, 50e3) == Approx(7.6e-12).epsilon(0.02));
    auto divider = s;
    divider.divider_s_per_v = 0.35e-9;
    CHECK(larger_phase(divider, 50e3) == Approx(7.6e-12).epsilon(0.02));

    CHECK(pll::loop::randomizer_skew_pp(s.randomizer, 1e6) == 0.6e-12);
    CHECK(pll::loop::randomizer_skew_pp(s.randomizer, 54.5e6) == Approx(0.9e-12).epsilon(1e-12));
    CHECK(pll::loop::randomizer_skew_pp(s.randomizer, 100e6) == 1.2e-12);
    CHECK(pll::loop::randomizer_skew_pp({}, 50e6) == 0);
}

TEST_CASE("no sensitivity gives no supply jitter") {
    auto s = quiet();
    for (double frequency : {10e6, 99e6, 100e6}) CHECK(larger_phase(s, frequency) < 1e-16);
}

TEST_CASE("the worst supply point is picked whatever the order") {
    pll::loop::SupplyPoint low, high;
    low.frequency = 20e6;
    low.jitter_pp = 1.1e-12;
    high.frequency = 99e6;
    high.jitter_pp = 2.3e-12;
    CHECK(pll::loop::worst_point({low, high}).frequency == 99e6);
    CHECK(pll::loop::worst_point({high, low}).frequency == 99e6);
    CHECK_THROWS(pll::loop::worst_point({}));
    low.jitter_pp = NAN;
    CHECK_THROWS(pll::loop::worst_point({high, low}));
}

TEST_CASE("counts of a ripple run") {
    auto p = pll::loop::nominal_parameters();

    // The nominal loop's slowest pole is near 0.77 us, so 926 cycles settle it
    CHECK(pll::loop::settle_cycles(p) == 926);

    // 99 MHz aliases to 1 MHz, two periods of which are 200 cycles, so two PRBS periods
    CHECK(pll::loop::read_cycles(p, 99e6) == 254);
    CHECK(pll::loop::read_cycles(p, 101e6) == 254);
    CHECK(pll::loop::read_cycles(p, 100e6) == 127);
    CHECK(pll::loop::read_cycles(p, 10e6) == 127);
    CHECK(pll::loop::read_cycles(p, 50e3) == 4064);
    CHECK_THROWS(pll::loop::read_cycles(p, 0));
    CHECK_THROWS(pll::loop::read_cycles(p, 100e6 + 1));

    auto peak = pll::loop::linear_figures(p).peak_frequency;
    REQUIRE(peak > 0);
    CHECK(pll::loop::peak_alias_frequency(p) == Approx(100e6 - peak).epsilon(1e-12));
}

TEST_CASE("the sweep covers its points and stays within 30 CPU s by count") {
    auto p = pll::loop::read_parameters(std::string(CASES_DIR) + "/model/nominal.txt");
    auto s = pll::loop::read_sensitivities(std::string(CASES_DIR) + "/model/supply-made-up.txt");
    auto sweep = pll::loop::supply_sweep(p, s);

    REQUIRE(sweep.points.size() == 14);
    auto frequencies = pll::loop::sweep_frequencies();
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        CHECK(sweep.points[i].reference == 100e6);
        CHECK(sweep.points[i].frequency == frequencies[i]);
    }
    CHECK(sweep.points[11].reference == 97.5e6);
    CHECK(sweep.points[12].reference == 102.5e6);
    auto low = p;
    low.fr = 97.5e6;
    CHECK(sweep.points[11].frequency == Approx(pll::loop::peak_alias_frequency(low)).epsilon(1e-12));
    CHECK(sweep.points[11].peak_alias);
    CHECK(sweep.points[12].peak_alias);
    CHECK(sweep.points[13].reference == 102.5e6);
    CHECK(sweep.points[13].frequency == 100e6);
    CHECK_FALSE(sweep.points[13].peak_alias);

    // The buffer alone gives 1.72 ps pp at every point, and the worst is one of the points
    for (const auto& point : sweep.points) CHECK(point.jitter_pp > 1.0e-12);
    CHECK(sweep.worst.jitter_pp == pll::loop::worst_point(sweep.points).jitter_pp);

    CHECK(sweep.cycles < 60000);
    CHECK(static_cast<double>(sweep.evaluations) * pll::loop::evaluation_cpu_ceiling < 30);
}

TEST_CASE("every swept ripple frequency lies within 10 to 100 MHz") {
    auto p = pll::loop::read_parameters(std::string(CASES_DIR) + "/model/nominal.txt");
    auto s = pll::loop::read_sensitivities(std::string(CASES_DIR) + "/model/supply-made-up.txt");
    auto sweep = pll::loop::supply_sweep(p, s);

    REQUIRE(!sweep.points.empty());
    for (const auto& point : sweep.points) {
        CHECK(point.frequency >= 10e6);
        CHECK(point.frequency <= 100e6);
    }
    CHECK(sweep.worst.frequency <= 100e6);
}

TEST_CASE("the peak alias is held at 100 MHz where fr less the peak lies above it") {
    auto p = pll::loop::read_parameters(std::string(CASES_DIR) + "/model/nominal.txt");
    double peak = pll::loop::linear_figures(p).peak_frequency;
    REQUIRE(peak > 0);
    REQUIRE(peak < 2.5e6);

    p.fr = 102.5e6;
    CHECK(pll::loop::peak_alias_frequency(p) == 100e6);
    p.fr = 97.5e6;
    CHECK(pll::loop::peak_alias_frequency(p) == Approx(97.5e6 - pll::loop::linear_figures(p).peak_frequency).epsilon(1e-12));
    CHECK(pll::loop::peak_alias_frequency(p) < 100e6);
}

TEST_CASE("a sensitivities file is read strictly") {
    auto s = parse(complete);
    CHECK(s.ripple_pp == 0.02);
    CHECK(s.vco_hz_per_v == 10e6);
    CHECK(s.reference_s_per_v == 0.35e-9);
    CHECK(s.divider_s_per_v == 0.30e-9);
    CHECK(s.buffer_s_per_v == 0.086e-9);
    REQUIRE(s.randomizer.size() == 2);
    CHECK(s.randomizer[1].frequency == 99e6);
    CHECK(s.randomizer[1].skew_pp == 0.8e-12);

    auto without = [&](const std::string& name) {
        std::istringstream lines(complete);
        std::string line, text;
        while (std::getline(lines, line))
            if (line.rfind(name, 0) != 0) text += line + "\n";
        return text;
    };
    for (const char* name : {"ripple_pp", "vco_hz_per_v", "reference_s_per_v", "divider_s_per_v", "buffer_s_per_v", "randomizer"})
        CHECK_THROWS_WITH(parse(without(name)), ContainsSubstring(name) && ContainsSubstring("missing"));

    CHECK_THROWS_WITH(parse(complete + "buffer_s_per_v = 1e-12\n"), ContainsSubstring("twice"));
    CHECK_THROWS_WITH(parse(complete + "supply_s_per_v = 1e-12\n"), ContainsSubstring("unknown"));
    CHECK_THROWS_WITH(parse(without("divider") + "divider_s_per_v = 0.3ps\n"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(parse(without("divider") + "divider_s_per_v = 0.3e-9 0.2e-9\n"), ContainsSubstring("one value"));
    CHECK_THROWS_WITH(parse(without("divider") + "divider_s_per_v 0.3e-9\n"), ContainsSubstring("name = value"));
    CHECK_THROWS_WITH(parse(without("randomizer") + "randomizer = 10e6 0.6e-12 99e6\n"), ContainsSubstring("pairs"));
    CHECK_THROWS_WITH(parse(without("randomizer") + "randomizer = 99e6 0.6e-12 10e6 0.6e-12\n"), ContainsSubstring("rise"));
    CHECK_THROWS(parse(without("randomizer") + "randomizer = 10e6 -0.6e-12\n"));
    CHECK_THROWS(parse(without("ripple_pp") + "ripple_pp = -0.02\n"));
    CHECK_THROWS(parse(""));
    CHECK_THROWS_WITH(pll::loop::read_sensitivities(std::string(CASES_DIR) + "/model/no-such-file.txt"),
                      ContainsSubstring("cannot open"));
}
