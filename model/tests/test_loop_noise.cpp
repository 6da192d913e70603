#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "linear.hpp"
#include "noise.hpp"
#include "parameters.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using pll::loop::NoiseEntry;
using pll::loop::NoiseSource;

namespace {

NoiseSource flat(const std::string& name, NoiseEntry entry, double density, double low = 1e3, double high = 100e6) {
    return {name, entry, {low, high}, {density, density}};
}

double rms_of(const pll::loop::JitterEstimate& estimate, const std::string& name) {
    for (const auto& source : estimate.sources)
        if (source.name == name) return source.rms;
    FAIL("no source " << name);
    return 0;
}

// The loop barely closes, so the oscillator's own noise reaches the output unchanged
pll::loop::Parameters open_parameters() {
    auto p = pll::loop::nominal_parameters();
    p.icp = 1e-15;
    return p;
}

}  // namespace

TEST_CASE("white per-cycle error at the PFD gives sigma sqrt(2 ENBW / fr)") {
    auto p = pll::loop::nominal_parameters();
    double sigma = 1e-12;

    // Over a band wide enough to hold all of |H|^2 it is the noise bandwidth's figure
    NoiseSource wide = flat("wide", NoiseEntry::input_time, 2 * sigma * sigma / p.fr, 1, 1e13);
    auto estimate = pll::loop::integrated_jitter(p, {wide}, 1, 1e13);
    CHECK(estimate.total == Approx(pll::loop::output_jitter(p, sigma)).epsilon(1e-4));
    CHECK(estimate.total == Approx(0.2524e-12).epsilon(2e-3));

    // In the 10 kHz to 50 MHz band it loses the little below 10 kHz and above 50 MHz
    auto white = pll::loop::white_input_timing("white", sigma, p.fr);
    REQUIRE(white.frequency.back() == Approx(50e6));
    REQUIRE(white.density.front() == Approx(2e-32));
    double in_band = pll::loop::integrated_jitter(p, {white}).total;
    CHECK(in_band < estimate.total);
    CHECK(in_band == Approx(estimate.total).epsilon(0.01));
}

TEST_CASE("free-running oscillator noise K / f^2 integrates to K (1/f1 - 1/f2) / (2 pi f_vco)^2") {
    auto p = open_parameters();
    double K = 2e-11 * 1e12;   // L(1 MHz) = -110 dBc/Hz
    NoiseSource vco{"vco", NoiseEntry::vco_phase, {1e3, 1e8}, {K / 1e6, K / 1e16}};
    double omega = 2 * M_PI * 3.2e9;
    double expected = std::sqrt(K * (1 / 10e3 - 1 / 50e6)) / omega;
    auto estimate = pll::loop::integrated_jitter(p, {vco});
    CHECK(estimate.total == Approx(expected).epsilon(1e-6));
    CHECK(estimate.total == Approx(2.2240e-12).epsilon(1e-4));
    CHECK(pll::loop::source_density(vco, 1e6) == Approx(K / 1e12).epsilon(1e-12));
}

TEST_CASE("vctrl and pump sources against a hand calculation at 1 MHz") {
    // Nominal loop, 9.4 ns of delay: Z = 9730.08 - 3982.13j ohm, G = -0.67883 - 1.41420j,
    // |1 + G|^2 = 2.10311, |H|^2 = 1.17006
    auto p = pll::loop::nominal_parameters();
    double f = 1e6;

    // 10 nV/rtHz: 1e-16 (150e6 / (2 pi 1e6 3.2e9))^2 / 2.10311
    double vctrl = pll::loop::output_density(p, NoiseEntry::vctrl_voltage, 1e-16, f);
    CHECK(vctrl == Approx(2.64643e-33).epsilon(1e-5));

    // 10 pA/rtHz: 1.17006 1e-22 / (200e-6 100e6)^2
    double pump = pll::loop::output_density(p, NoiseEntry::pump_current, 1e-22, f);
    CHECK(pump == Approx(2.92515e-31).epsilon(1e-5));

    // A current into the open filter is a voltage of |Z| times it on vctrl
    double z2 = std::norm(pll::loop::filter_impedance(p, f));
    CHECK(pump == Approx(pll::loop::output_density(p, NoiseEntry::vctrl_voltage, 1e-22 * z2, f)).epsilon(1e-9));

    // Inside the loop the reference and output entries pass unchanged
    CHECK(pll::loop::output_density(p, NoiseEntry::input_time, 1e-30, 10) == Approx(1e-30).epsilon(1e-6));
    CHECK(pll::loop::output_density(p, NoiseEntry::output_time, 1e-30, f) == 1e-30);
}

TEST_CASE("variances of unequal sources add, in either order") {
    auto p = pll::loop::nominal_parameters();
    auto small = pll::loop::white_input_timing("divider", 300e-15, p.fr);
    auto large = flat("spine", NoiseEntry::output_time, 1e-32);
    double spine = std::sqrt(1e-32 * (50e6 - 10e3));

    auto forward = pll::loop::integrated_jitter(p, {small, large});
    auto backward = pll::loop::integrated_jitter(p, {large, small});
    REQUIRE(forward.sources.size() == 2);
    CHECK(forward.sources[0].name == "divider");
    CHECK(backward.sources[0].name == "spine");
    CHECK(rms_of(forward, "spine") == Approx(spine).epsilon(1e-9));
    CHECK(rms_of(backward, "spine") == Approx(spine).epsilon(1e-9));
    CHECK(rms_of(forward, "divider") == Approx(rms_of(backward, "divider")));
    CHECK(rms_of(forward, "divider") == Approx(0.0757e-12).epsilon(0.01));

    double total = std::hypot(rms_of(forward, "divider"), spine);
    CHECK(forward.total == Approx(total).epsilon(1e-9));
    CHECK(backward.total == Approx(total).epsilon(1e-9));
}

TEST_CASE("tap skews: spread about each set's mean is noise, the set offset a line") {
    // Odd set 7 +- 1 ps, even set 3 +- 3 ps: spread sqrt((1 + 9) / 2) ps, offset 4 ps, mean 5 ps
    std::vector<double> odd, even;
    for (int k = 0; k < 8; ++k) {
        double sign = k % 2 ? 1 : -1;
        odd.push_back((7 + sign) * 1e-12);
        even.push_back((3 - 3 * sign) * 1e-12);
    }
    auto skew = pll::loop::tap_skew_source("taps", odd, even, 100e6);
    CHECK(skew.spread == Approx(std::sqrt(5.0) * 1e-12).epsilon(1e-9));
    CHECK(skew.set_offset == Approx(4e-12).epsilon(1e-9));
    CHECK(skew.mean == Approx(5e-12).epsilon(1e-9));
    CHECK(skew.noise.name == "taps");
    CHECK(skew.noise.entry == NoiseEntry::input_time);
    CHECK(skew.noise.density.front() == Approx(2 * 5e-24 / 100e6).epsilon(1e-9));
    CHECK(skew.noise.frequency.back() == Approx(50e6));

    auto swapped = pll::loop::tap_skew_source("taps", even, odd, 100e6);
    CHECK(swapped.set_offset == Approx(-4e-12).epsilon(1e-9));
    CHECK(swapped.spread == Approx(skew.spread));

    std::vector<double> level(8, 2e-12);
    CHECK_THROWS_WITH(pll::loop::tap_skew_source("taps", level, level, 100e6), ContainsSubstring("taps"));
    CHECK_THROWS(pll::loop::tap_skew_source("taps", odd, std::vector<double>(7, 1e-12), 100e6));
}

TEST_CASE("phase noise table: the free-running oscillator reads its own L(f)") {
    auto p = open_parameters();
    double K = 2e-11 * 1e12;
    NoiseSource vco{"vco", NoiseEntry::vco_phase, {1e3, 1e8}, {K / 1e6, K / 1e16}};
    NoiseSource spine = flat("spine", NoiseEntry::output_time, 1e-36);

    std::ostringstream table;
    pll::loop::write_phase_noise(table, p, {vco, spine}, 1e5, 1e7, 10);
    std::istringstream lines(table.str());
    std::string header;
    std::getline(lines, header);
    CHECK(header == "# frequency_hz vco spine sum");

    int rows = 0;
    bool seen = false;
    for (double f, vco_db, spine_db, sum_db; lines >> f >> vco_db >> spine_db >> sum_db; ++rows) {
        double omega = 2 * M_PI * 3.2e9;
        CHECK(vco_db == Approx(10 * std::log10(K / (f * f) / 2)).margin(0.002));
        CHECK(spine_db == Approx(10 * std::log10(omega * omega * 1e-36 / 2)).margin(0.002));
        CHECK(sum_db == Approx(10 * std::log10(std::pow(10, vco_db / 10) + std::pow(10, spine_db / 10))).margin(0.003));
        if (f == Approx(1e6)) {
            seen = true;
            CHECK(vco_db == Approx(-110).margin(0.002));
        }
    }
    CHECK(rows == 21);
    CHECK(seen);
}

TEST_CASE("a grid that misses the band, a bad value or a garbled file throws") {
    auto p = pll::loop::nominal_parameters();

    auto short_grid = flat("buffer", NoiseEntry::output_time, 1e-34, 1e3, 20e6);
    CHECK_THROWS_WITH(pll::loop::integrated_jitter(p, {short_grid}), ContainsSubstring("buffer"));
    auto late_grid = flat("buffer", NoiseEntry::output_time, 1e-34, 20e3, 100e6);
    CHECK_THROWS_WITH(pll::loop::integrated_jitter(p, {late_grid}), ContainsSubstring("does not cover"));

    NoiseSource negative{"pump", NoiseEntry::pump_current, {1e3, 1e6, 1e8}, {1e-22, -1e-22, 1e-22}};
    CHECK_THROWS_WITH(pll::loop::integrated_jitter(p, {negative}), ContainsSubstring("pump"));
    NoiseSource zero{"pump", NoiseEntry::pump_current, {1e3, 1e8}, {0, 1e-22}};
    CHECK_THROWS_WITH(pll::loop::integrated_jitter(p, {zero}), ContainsSubstring("not positive"));
    NoiseSource infinite{"pump", NoiseEntry::pump_current, {1e3, 1e8}, {1e-22, INFINITY}};
    CHECK_THROWS(pll::loop::integrated_jitter(p, {infinite}));
    NoiseSource unordered{"line", NoiseEntry::input_time, {1e3, 1e7, 1e6, 1e8}, {1e-30, 1e-30, 1e-30, 1e-30}};
    CHECK_THROWS_WITH(pll::loop::integrated_jitter(p, {unordered}), ContainsSubstring("line"));
    NoiseSource uneven{"line", NoiseEntry::input_time, {1e3, 1e8}, {1e-30}};
    CHECK_THROWS(pll::loop::integrated_jitter(p, {uneven}));
    CHECK_THROWS(pll::loop::integrated_jitter(p, {}));
    CHECK_THROWS(pll::loop::white_input_timing("divider", 0, p.fr));

    auto garbled = [&](const std::string& text) {
        std::istringstream input(text);
        return pll::loop::parse_sources(input, "sources.txt", p);
    };
    CHECK_THROWS_WITH(garbled("source vco vco_phase\n1e3 2e-5\n1e8 abc\n"), ContainsSubstring("sources.txt:3"));
    CHECK_THROWS_WITH(garbled("source vco phase\n"), ContainsSubstring("unknown entry"));
    CHECK_THROWS_WITH(garbled("1e3 2e-5\n"), ContainsSubstring("sources.txt:1"));
    CHECK_THROWS(garbled("source vco vco_phase\n1e3 2e-5 7\n"));
    CHECK_THROWS(garbled("source vco vco_phase\n1e3 2e-5\n"));
    CHECK_THROWS(garbled("white divider 1e-13\nwhite divider 2e-13\n"));
    CHECK_THROWS(garbled("tap_skew taps 1e-12 2e-12\n"));
    CHECK_THROWS(garbled("# nothing\n"));
    CHECK_THROWS(garbled("white \"divider\" 1e-13\n"));
    CHECK_THROWS(garbled("white sum 1e-13\n"));
    CHECK_THROWS(pll::loop::read_sources(CASES_DIR "/model/no_such_file.txt", p));
}

TEST_CASE("the case's sources file reads and integrates") {
    auto p = pll::loop::read_parameters(CASES_DIR "/model/nominal.txt");
    auto sources = pll::loop::read_sources(CASES_DIR "/model/noise_sources.txt", p);
    REQUIRE(sources.size() == 6);
    CHECK(sources[0].name == "reference");
    CHECK(sources[0].density.front() == Approx(2 * 100e-15 * 100e-15 / 100e6));
    auto estimate = pll::loop::integrated_jitter(p, sources);
    CHECK(estimate.total > 0);
    CHECK(std::isfinite(estimate.total));
}
