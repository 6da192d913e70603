#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit.hpp"
#include "judge.hpp"
#include "measure.hpp"

using Catch::Approx;

namespace {

constexpr double pi = 3.141592653589793;
constexpr double ps = 1e-12;

// Slow root of s^2 + (K R) s + K / Cz = 0, the loop without Cp
double quadratic_time_constant(double icp, double kvco, double n, double r, double cz) {
    double gain = icp * kvco / n;
    double b = gain * r, c = gain / cz;
    double slow_pole = (-b + std::sqrt(b * b - 4 * c)) / 2;
    return -1 / slow_pole;
}

// 64 cycles 10 ns apart from 0.55 us with e = settled + amplitude exp(-(t - 0.55 us) / 0.8 us)
pll::PhaseRecord settling_record(double settled, double amplitude) {
    pll::PhaseRecord record;
    for (int k = 0; k < 64; ++k) {
        double time = 0.55e-6 + 10e-9 * k;
        record.reference_edges.push_back(time);
        record.error.push_back(settled + amplitude * std::exp(-(time - 0.55e-6) / 0.8e-6));
    }
    return record;
}

// Cycles 10 ns apart with the given errors in ps
pll::PhaseRecord record_of(const std::vector<double>& errors_ps) {
    pll::PhaseRecord record;
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        record.reference_edges.push_back(1e-9 + 10e-9 * static_cast<double>(k));
        record.error.push_back(errors_ps[k] * ps);
    }
    return record;
}

struct OscillatorPoints {
    std::vector<double> vctrl, frequency, capacitance;
};

OscillatorPoints ss_points() {
    std::ifstream file(std::string(CASES_DIR) + "/oscillator/ss_points.txt");
    if (!file) throw std::runtime_error("ss_points.txt missing");
    OscillatorPoints points;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        double v, f, c;
        if (!(fields >> v >> f >> c)) throw std::runtime_error("ss_points.txt: garbled line " + line);
        points.vctrl.push_back(v);
        points.frequency.push_back(f);
        points.capacitance.push_back(c);
    }
    return points;
}

// vctrl and zero ramps, vctrl with 13 mV of ripple at 6.4 GHz, on 1 ps steps to 110 ns, and
// tank edges every 312.5 ps from 40 ps
struct FilterRecord {
    std::vector<double> t, vctrl, zero, tank_edges;
};

FilterRecord filter_record(double vctrl_slope, double zero_slope, double ripple) {
    FilterRecord record;
    for (int k = 0; k <= 110000; ++k) {
        double time = k * 1e-12;
        record.t.push_back(time);
        record.vctrl.push_back(0.7 + vctrl_slope * time + ripple * std::sin(2 * pi * 6.4e9 * time + 0.3));
        record.zero.push_back(0.7 + zero_slope * time);
    }
    for (int k = 0; k < 350; ++k) record.tank_edges.push_back(40e-12 + k * 312.5e-12);
    return record;
}

}  // namespace

// slow time constant

TEST_CASE("slow time constant without Cp is the quadratic loop's") {
    double expected = quadratic_time_constant(200e-6, 150e6, 32, 11e3, 80e-12);
    CHECK(expected == Approx(0.77e-6).epsilon(0.01));
    CHECK(pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 80e-12, 1e-16) == Approx(expected).epsilon(0.01));
}

TEST_CASE("slow time constant with Cp stays near the quadratic loop's") {
    double expected = quadratic_time_constant(200e-6, 150e6, 32, 11e3, 80e-12);
    double tau = pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 80e-12, 3.2e-12);
    CHECK(std::fabs(tau - expected) < 0.1 * expected);
    CHECK(tau == Approx(0.76978083e-6).epsilon(1e-7));
}

TEST_CASE("slow time constant follows the pump current toward R Cz") {
    double single = pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 80e-12, 3.2e-12);
    double doubled = pll::slow_time_constant(400e-6, 150e6, 32, 11e3, 80e-12, 3.2e-12);
    CHECK(doubled > 1.05 * single);
    CHECK(doubled < 11e3 * 80e-12);
    CHECK(doubled == Approx(quadratic_time_constant(400e-6, 150e6, 32, 11e3, 80e-12)).epsilon(0.01));
}

TEST_CASE("slow time constant refuses complex slow poles and non-positive inputs") {
    // at 50 uA the loop rings: K < 4 / (R^2 Cz)
    CHECK_THROWS_AS(pll::slow_time_constant(50e-6, 150e6, 32, 11e3, 80e-12, 3.2e-12), std::domain_error);
    CHECK_THROWS(pll::slow_time_constant(0, 150e6, 32, 11e3, 80e-12, 3.2e-12));
    CHECK_THROWS(pll::slow_time_constant(200e-6, -150e6, 32, 11e3, 80e-12, 3.2e-12));
    CHECK_THROWS(pll::slow_time_constant(200e-6, 150e6, 0, 11e3, 80e-12, 3.2e-12));
    CHECK_THROWS(pll::slow_time_constant(200e-6, 150e6, 32, 0, 80e-12, 3.2e-12));
    CHECK_THROWS(pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 0, 3.2e-12));
    CHECK_THROWS(pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 80e-12, 0));
    CHECK_THROWS(pll::slow_time_constant(200e-6, 150e6, 32, 11e3, 80e-12, NAN));
}

// settled error

TEST_CASE("settling fit recovers e_ss and A of a noiseless exponential") {
    for (double tau : {0.3e-6, 1.5e-6}) {
        std::vector<double> times, errors;
        for (int k = 0; k < 40; ++k) {
            times.push_back(2e-6 + 10e-9 * k);
            errors.push_back(12 * ps - 35 * ps * std::exp(-(times.back() - 2e-6) / tau));
        }
        auto fit = pll::fit_settling(times, errors, tau);
        CHECK(fit.settled == Approx(12 * ps).margin(1e-6 * ps));
        CHECK(fit.amplitude == Approx(-35 * ps).margin(1e-6 * ps));
        CHECK(fit.tau == tau);
        CHECK(fit.scatter < 1e-6 * ps);
        CHECK(std::fabs(fit.drift) < 1e-6 * ps);
    }
}

TEST_CASE("settling fit with the wrong tau misses e_ss") {
    auto record = settling_record(70 * ps, -29 * ps);
    auto fit = pll::fit_settling(record.reference_edges, record.error, 0.4e-6);
    CHECK(std::fabs(fit.settled - 70 * ps) > 5 * ps);
    CHECK(fit.scatter > 0.1 * ps);
}

TEST_CASE("an error still settling toward 70 ps is not locked, though every cycle lies inside 60 ps") {
    auto record = settling_record(70 * ps, -29 * ps);
    std::vector<bool> on(64, true);

    auto old = pll::judge_lock(record, on, 60 * ps, 64, 64);
    CHECK(old.worst < 60 * ps);
    CHECK(old.locked);

    auto verdict = pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6);
    CHECK(verdict.fit.settled == Approx(70 * ps).margin(0.5 * ps));
    CHECK(verdict.fit.amplitude == Approx(-29 * ps).margin(0.5 * ps));
    CHECK(verdict.worst == Approx(old.worst));
    CHECK(verdict.randomized == 64);
    CHECK_FALSE(verdict.locked);
}

TEST_CASE("an error settling toward -20 ps is locked") {
    auto record = settling_record(-20 * ps, -29 * ps);
    std::vector<bool> on(64, true);
    auto verdict = pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6);
    CHECK(verdict.fit.settled == Approx(-20 * ps).margin(0.5 * ps));
    CHECK(verdict.lock_time == Approx(0.55e-6));
    CHECK(verdict.judged == 64);
    CHECK(verdict.locked);
}

TEST_CASE("the settled verdict judges only the last cycles") {
    auto tail = settling_record(-20 * ps, -29 * ps);
    pll::PhaseRecord record;
    for (int k = 0; k < 20; ++k) {
        record.reference_edges.push_back(0.35e-6 + 10e-9 * k);
        record.error.push_back(300 * ps);
    }
    record.reference_edges.insert(record.reference_edges.end(), tail.reference_edges.begin(), tail.reference_edges.end());
    record.error.insert(record.error.end(), tail.error.begin(), tail.error.end());
    std::vector<bool> randomized(84, true);
    for (int k = 0; k < 20; ++k) randomized[static_cast<std::size_t>(k)] = false;

    auto verdict = pll::judge_settled(record, randomized, 60 * ps, 64, 0.8e-6);
    CHECK(verdict.fit.settled == Approx(-20 * ps).margin(0.5 * ps));
    CHECK(verdict.randomized == 64);
    CHECK(verdict.lock_time == Approx(0.55e-6));
    CHECK(verdict.locked);
}

TEST_CASE("a settled error fails with the randomizer off in one cycle or with a slip") {
    auto record = settling_record(-20 * ps, -29 * ps);
    std::vector<bool> on(64, true);

    SECTION("randomizer off") {
        on[40] = false;
        auto verdict = pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6);
        CHECK(verdict.randomized == 63);
        CHECK_FALSE(verdict.locked);
    }
    SECTION("slip") {
        record.slips = 1;
        CHECK_FALSE(pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6).locked);
    }
    SECTION("the 70 ps record fails the same ways") {
        auto far = settling_record(70 * ps, -29 * ps);
        on[40] = false;
        CHECK_FALSE(pll::judge_settled(far, on, 60 * ps, 64, 0.8e-6).locked);
        on[40] = true;
        far.slips = 1;
        CHECK_FALSE(pll::judge_settled(far, on, 60 * ps, 64, 0.8e-6).locked);
    }
}

TEST_CASE("the settled verdict reports the worst cycle whichever its sign and place") {
    auto record = settling_record(-20 * ps, -29 * ps);
    std::vector<bool> on(64, true);
    record.error[50] = 52 * ps;
    record.error[60] = -55 * ps;
    CHECK(pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6).worst == Approx(-55 * ps));
    record.error[50] = -55 * ps;
    record.error[60] = 52 * ps;
    CHECK(pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6).worst == Approx(-55 * ps));
}

TEST_CASE("a late step shows in the drift figure as the part the fit cannot take up") {
    std::vector<bool> on(64, true);

    // most of a 10 ps step moves e_ss, about 2.2 ps of it is left as drift
    auto small = settling_record(-20 * ps, -29 * ps);
    for (int k = 48; k < 64; ++k) small.error[static_cast<std::size_t>(k)] += 10 * ps;
    auto fit = pll::judge_settled(small, on, 60 * ps, 64, 0.8e-6).fit;
    CHECK(fit.drift == Approx(2.1918 * ps).margin(0.001 * ps));
    CHECK(fit.settled == Approx(-4.3567 * ps).margin(0.001 * ps));

    // 40 ps steps either way fail on drift alone
    for (double sign : {1.0, -1.0}) {
        auto record = settling_record(-sign * 30 * ps, -29 * ps);
        for (int k = 48; k < 64; ++k) record.error[static_cast<std::size_t>(k)] += sign * 40 * ps;
        auto verdict = pll::judge_settled(record, on, 60 * ps, 64, 0.8e-6);
        CHECK(verdict.fit.drift == Approx(sign * 8.7671 * ps).margin(0.001 * ps));
        CHECK(std::fabs(verdict.fit.settled) + verdict.fit.scatter <= 60 * ps);
        CHECK_FALSE(verdict.locked);
    }
}

TEST_CASE("the settled verdict refuses short, uneven or unusable input") {
    auto record = settling_record(-20 * ps, -29 * ps);
    std::vector<bool> on(64, true);
    CHECK_THROWS(pll::judge_settled(record, on, 60 * ps, 65, 0.8e-6));
    CHECK_THROWS(pll::judge_settled(record, on, 60 * ps, 31, 0.8e-6));
    CHECK_THROWS(pll::judge_settled(record, std::vector<bool>(63, true), 60 * ps, 64, 0.8e-6));
    CHECK_THROWS(pll::judge_settled(record, on, 60 * ps, 64, 0));
    CHECK_THROWS(pll::judge_settled(record, on, 60 * ps, 64, -0.8e-6));
    CHECK_THROWS(pll::judge_settled(record, on, 0, 64, 0.8e-6));
    auto uneven = record;
    uneven.reference_edges.pop_back();
    CHECK_THROWS(pll::judge_settled(uneven, on, 60 * ps, 64, 0.8e-6));
    auto garbled = record;
    garbled.error[10] = NAN;
    CHECK_THROWS(pll::judge_settled(garbled, on, 60 * ps, 64, 0.8e-6));
    CHECK_THROWS(pll::fit_settling(std::vector<double>(32, 1e-6), std::vector<double>(32, 0), 0.8e-6));
}

// transistor run

TEST_CASE("the recorded transistor run, still drifting late, is not locked") {
    auto record = record_of({45.6, 50.4, 54.4, 57.6, 59.9, 61.8, 64.7, 66.8, 67.1, 67.6, 67.2});

    std::vector<bool> last_six(11, false);
    for (std::size_t k = 5; k < 11; ++k) last_six[k] = true;
    auto verdict = pll::judge_transistor(record, last_six, 60 * ps, 6, 60e-15, 10e-15);
    CHECK(verdict.randomized == 6);
    CHECK(verdict.worst == Approx(67.6 * ps));
    CHECK(verdict.mean == Approx(395.2 / 6 * ps));
    CHECK_FALSE(verdict.locked);

    auto all = pll::judge_transistor(record, std::vector<bool>(11, true), 60 * ps, 10, 60e-15, 10e-15);
    CHECK(all.randomized == 11);
    CHECK_FALSE(all.locked);
}

TEST_CASE("a transistor run rising to 75.9 ps is not locked") {
    std::vector<double> rising;
    for (int k = 0; k < 11; ++k) rising.push_back(45.6 + (75.9 - 45.6) * k / 10);
    auto verdict = pll::judge_transistor(record_of(rising), std::vector<bool>(11, true), 60 * ps, 10, 60e-15, 10e-15);
    CHECK(verdict.worst == Approx(75.9 * ps));
    CHECK_FALSE(verdict.locked);
}

TEST_CASE("a transistor run decaying from 40 to 20 ps with the pump pushing up is locked") {
    std::vector<double> decaying;
    for (int k = 0; k < 11; ++k) decaying.push_back(40 - 2 * k);
    auto record = record_of(decaying);
    std::vector<bool> on(11, true);

    auto verdict = pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15);
    CHECK(verdict.randomized == 11);
    CHECK(verdict.worst == Approx(40 * ps));
    CHECK(verdict.mean == Approx(30 * ps));
    CHECK(verdict.charge == 60e-15);
    CHECK(verdict.sign_right);
    CHECK(verdict.locked);

    SECTION("charge of the wrong sign") {
        auto wrong = pll::judge_transistor(record, on, 60 * ps, 10, -60e-15, 10e-15);
        CHECK_FALSE(wrong.sign_right);
        CHECK_FALSE(wrong.locked);
    }
    SECTION("charge below the guard") {
        CHECK_FALSE(pll::judge_transistor(record, on, 60 * ps, 10, 5e-15, 10e-15).locked);
    }
    SECTION("randomizer never on") {
        auto off = pll::judge_transistor(record, std::vector<bool>(11, false), 60 * ps, 10, 60e-15, 10e-15);
        CHECK(off.randomized == 0);
        CHECK_FALSE(off.locked);
        CHECK_FALSE(pll::judge_transistor(record, std::vector<bool>(11, false), 60 * ps, 0, 60e-15, 10e-15).locked);
    }
    SECTION("nine randomized cycles against ten asked") {
        std::vector<bool> nine(on);
        nine[0] = nine[1] = false;
        auto short_run = pll::judge_transistor(record, nine, 60 * ps, 10, 60e-15, 10e-15);
        CHECK(short_run.randomized == 9);
        CHECK_FALSE(short_run.locked);
    }
    SECTION("a slip") {
        record.slips = 1;
        CHECK_FALSE(pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15).locked);
    }
    SECTION("a mean error inside 5 ps has no sign to check") {
        auto centred = record_of({4, -3, 5, 4, 3, 4, 4, 5, 3, 4, 4});
        CHECK_FALSE(pll::judge_transistor(centred, on, 60 * ps, 10, 60e-15, 10e-15).sign_right);
    }
}

TEST_CASE("an early divider needs charge that moves vctrl down") {
    std::vector<double> early;
    for (int k = 0; k < 11; ++k) early.push_back(-40 + 2 * k);
    auto record = record_of(early);
    std::vector<bool> on(11, true);
    CHECK(pll::judge_transistor(record, on, 60 * ps, 10, -60e-15, 10e-15).locked);
    CHECK_FALSE(pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15).locked);
}

TEST_CASE("the transistor verdict judges randomized cycles only and finds the worst in both orders") {
    std::vector<double> errors(11, 30);
    errors[0] = 500;
    std::vector<bool> on(11, true);
    on[0] = false;
    auto record = record_of(errors);
    auto verdict = pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15);
    CHECK(verdict.worst == Approx(30 * ps));
    CHECK(verdict.mean == Approx(30 * ps));
    CHECK(verdict.locked);

    record.error[3] = 50 * ps;
    record.error[7] = -55 * ps;
    CHECK(pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15).worst == Approx(-55 * ps));
    record.error[3] = -55 * ps;
    record.error[7] = 50 * ps;
    CHECK(pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15).worst == Approx(-55 * ps));
    record.error[7] = 61 * ps;
    CHECK_FALSE(pll::judge_transistor(record, on, 60 * ps, 10, 60e-15, 10e-15).locked);
}

TEST_CASE("the transistor verdict refuses uneven or unusable input") {
    auto record = record_of({40, 38, 36, 34, 32, 30, 28, 26, 24, 22, 20});
    CHECK_THROWS(pll::judge_transistor(record, std::vector<bool>(10, true), 60 * ps, 10, 60e-15, 10e-15));
    CHECK_THROWS(pll::judge_transistor(record, std::vector<bool>(11, true), 0, 10, 60e-15, 10e-15));
    CHECK_THROWS(pll::judge_transistor(record, std::vector<bool>(11, true), 60 * ps, 10, NAN, 10e-15));
    CHECK_THROWS(pll::judge_transistor(record, std::vector<bool>(11, true), 60 * ps, 10, 60e-15, -1e-15));
}

// pump charge

TEST_CASE("period mean of a ramp is its value mid-period") {
    auto record = filter_record(2e6, 1e6, 0);
    const auto& edges = record.tank_edges;
    auto ramp_mean = [&](std::size_t last_edge) { return 0.7 + 2e6 * 0.5 * (edges[last_edge - 1] + edges[last_edge]); };
    REQUIRE(edges[31] < 10e-9);
    REQUIRE(edges[32] > 10e-9);
    CHECK(pll::period_mean(record.t, record.vctrl, edges, 10e-9) == Approx(ramp_mean(31)).epsilon(1e-12));
    CHECK(pll::period_mean(record.t, record.vctrl, edges, edges[32]) == Approx(ramp_mean(32)).epsilon(1e-12));
    CHECK(pll::period_mean(record.t, record.zero, edges, 10e-9) == Approx(0.7 + 1e6 * (edges[31] - 156.25e-12)).epsilon(1e-12));
}

TEST_CASE("filter charge from period means sees through the tank ripple") {
    auto record = filter_record(2e6, 1e6, 13e-3);
    const double c_node = 3e-12, c_zero = 80e-12;
    auto ramp_charge = [&](double to) { return (c_node * 2e6 + c_zero * 1e6) * (to - 10e-9); };

    double charge = pll::filter_charge_mean(record.t, record.vctrl, record.zero, record.tank_edges, c_node, c_zero,
                                            10e-9, 100e-9);
    CHECK(ramp_charge(100e-9) == Approx(7.74e-12));
    CHECK(charge == Approx(ramp_charge(100e-9)).margin(1e-15));

    // read at single instants, 0.1 ns later, the ripple is about 48 fC of it
    double instant = pll::filter_charge(record.t, record.vctrl, record.zero, c_node, c_zero, 10e-9, 100.1e-9);
    CHECK(std::fabs(instant - ramp_charge(100.1e-9)) > 10e-15);
}

TEST_CASE("filter charge from period means of flat nodes is zero") {
    auto record = filter_record(0, 0, 13e-3);
    double charge = pll::filter_charge_mean(record.t, record.vctrl, record.zero, record.tank_edges, 3e-12, 80e-12,
                                            10e-9, 100e-9);
    CHECK(std::fabs(charge) < 0.01e-15);
}

TEST_CASE("filter charge from period means refuses missing periods and uneven records") {
    auto record = filter_record(2e6, 1e6, 13e-3);
    const auto& edges = record.tank_edges;
    CHECK_THROWS(pll::filter_charge_mean(record.t, record.vctrl, record.zero, edges, 3e-12, 80e-12, 0.2e-9, 100e-9));
    CHECK_THROWS(pll::period_mean(record.t, record.vctrl, edges, 0.2e-9));
    CHECK_THROWS(pll::period_mean(record.t, record.vctrl, {}, 50e-9));

    auto short_zero = record.zero;
    short_zero.pop_back();
    CHECK_THROWS(pll::filter_charge_mean(record.t, record.vctrl, short_zero, edges, 3e-12, 80e-12, 10e-9, 100e-9));
    auto short_vctrl = record.vctrl;
    short_vctrl.pop_back();
    CHECK_THROWS(pll::filter_charge_mean(record.t, short_vctrl, record.zero, edges, 3e-12, 80e-12, 10e-9, 100e-9));
    CHECK_THROWS(pll::period_mean(record.t, short_vctrl, edges, 50e-9));

    // a window inside one tank period, edges out of order, a period past the record, no capacitance
    CHECK_THROWS(pll::filter_charge_mean(record.t, record.vctrl, record.zero, edges, 3e-12, 80e-12, 10.05e-9, 10.1e-9));
    CHECK_THROWS(pll::period_mean(record.t, record.vctrl, {1e-9, 0.5e-9, 2e-9}, 50e-9));
    CHECK_THROWS(pll::period_mean(record.t, record.vctrl, {120e-9, 120.3125e-9}, 130e-9));
    CHECK_THROWS(pll::filter_charge_mean(record.t, record.vctrl, record.zero, edges, 0, 80e-12, 10e-9, 100e-9));
}

// tuning slope and capacitance

TEST_CASE("local cubic recovers a known cubic at any centre") {
    std::vector<double> v{1.4, 0.4, 0.9, 0.6, 1.2, 0.8, 1.0}, f;
    for (double x : v) {
        double d = x - 0.9;
        f.push_back(3.2e9 + 150e6 * d - 20e6 * d * d + 8e6 * d * d * d);
    }
    auto curve = pll::local_cubic(v, f, 0.7845);
    double d = 0.7845 - 0.9;
    CHECK(curve.centre == 0.7845);
    CHECK(curve(0.7845) == Approx(3.2e9 + 150e6 * d - 20e6 * d * d + 8e6 * d * d * d).epsilon(1e-12));
    CHECK(curve.slope(0.7845) == Approx(150e6 - 40e6 * d + 24e6 * d * d).epsilon(1e-9));
    CHECK(curve.c[2] == Approx(-20e6 + 24e6 * d).epsilon(1e-6));
    CHECK(curve.c[3] == Approx(8e6).epsilon(1e-6));
}

TEST_CASE("local slope of the ss oscillator's settled points") {
    auto points = ss_points();
    REQUIRE(points.vctrl.size() == 7);

    // the cubic through 0.4, 0.6, 0.8 and 0.9 V
    double local = pll::local_cubic(points.vctrl, points.frequency, 0.7845).slope(0.7845);
    CHECK(local > 134e6);
    CHECK(local < 136e6);
    CHECK(local == Approx(134.1642e6).margin(0.001e6));

    double least_squares = pll::fit_cubic(points.vctrl, points.frequency, 0.9).slope(0.7845);
    CHECK(least_squares == Approx(142.111e6).margin(0.01e6));
}

TEST_CASE("vctrl capacitance of the ss oscillator at the lock point") {
    auto points = ss_points();
    double expected = 1.1244373451e-12 + (0.7845 - 0.6) / (0.8 - 0.6) * (1.0211734786e-12 - 1.1244373451e-12);
    CHECK(expected == Approx(1.02917642825e-12).epsilon(1e-10));
    CHECK(pll::interpolate(points.vctrl, points.capacitance, 0.7845) == Approx(expected).epsilon(1e-12));

    // the same in the reverse order, and at a point itself
    std::vector<double> v(points.vctrl.rbegin(), points.vctrl.rend());
    std::vector<double> c(points.capacitance.rbegin(), points.capacitance.rend());
    CHECK(pll::interpolate(v, c, 0.7845) == Approx(expected).epsilon(1e-12));
    CHECK(pll::interpolate(v, c, 0.9) == 9.6017187966e-13);
}

TEST_CASE("local cubic and interpolation refuse too few, repeated, uneven or outside points") {
    std::vector<double> v{0.6, 0.8, 0.9, 1.0}, f{1, 2, 3, 5};
    CHECK_NOTHROW(pll::local_cubic(v, f, 0.85));
    CHECK_THROWS(pll::local_cubic({0.6, 0.8, 0.9}, {1, 2, 3}, 0.85));
    CHECK_THROWS(pll::local_cubic({0.6, 0.8, 0.9, 0.9}, {1, 2, 3, 4}, 0.85));
    CHECK_THROWS(pll::local_cubic(v, {1, 2, 3}, 0.85));
    CHECK_THROWS(pll::local_cubic(v, f, 0.5));
    CHECK_THROWS(pll::local_cubic(v, f, 1.1));
    CHECK_THROWS(pll::local_cubic(v, f, NAN));

    CHECK(pll::interpolate(v, f, 0.95) == Approx(4));
    CHECK_THROWS(pll::interpolate(v, f, 0.5));
    CHECK_THROWS(pll::interpolate(v, f, 1.1));
    CHECK_THROWS(pll::interpolate(v, {1, 2, 3}, 0.85));
    CHECK_THROWS(pll::interpolate({0.6, 0.8, 0.8}, {1, 2, 3}, 0.7));
    CHECK_THROWS(pll::interpolate({}, {}, 0.7));
}

TEST_CASE("switch states follow the output switch a set delay after each reference edge") {
    auto record = record_of({10, 20, 30, 40});   // edges at 1, 11, 21 and 31 ns
    // switch high from 14 ns on, as when the decoders take over at the second cycle's edge
    std::vector<double> t{0, 14e-9, 14.1e-9, 40e-9};
    std::vector<double> state{0, 0, 1.8, 1.8};
    auto on = pll::switch_states(record, t, state, 0.9, 2.5e-9);
    CHECK(on == std::vector<bool>{false, false, true, true});

    // a later sample sees the second cycle switched, and a falling switch reads the other way
    CHECK(pll::switch_states(record, t, state, 0.9, 4e-9) == std::vector<bool>{false, true, true, true});
    std::vector<double> falling{1.8, 1.8, 0, 0};
    CHECK(pll::switch_states(record, t, falling, 0.9, 2.5e-9) == std::vector<bool>{true, true, false, false});

    // a sample past the record's end counts as not randomized
    CHECK(pll::switch_states(record, t, state, 0.9, 12e-9) == std::vector<bool>{false, true, true, false});
    CHECK_THROWS(pll::switch_states(record, t, {0, 1.8}, 0.9, 2.5e-9));
    CHECK_THROWS(pll::switch_states(record, {}, {}, 0.9, 2.5e-9));
}

TEST_CASE("free-running frequency of a tank counts whole periods between the crossings") {
    std::vector<double> t, differential;
    for (int k = 0; k <= 6000; ++k) {
        double time = 1e-12 * k;
        t.push_back(time);
        differential.push_back(0.7 * std::sin(2 * pi * 3.19e9 * time + 0.4));
    }
    CHECK(pll::free_running_frequency(t, differential, 1e-9, 5.5e-9, 8) == Approx(3.19e9).epsilon(1e-6));
    // half the frequency reads half, so a count of falling edges or of both would show
    std::vector<double> slower;
    for (double time : t) slower.push_back(0.7 * std::sin(2 * pi * 1.595e9 * time + 0.4));
    CHECK(pll::free_running_frequency(t, slower, 1e-9, 5.5e-9, 4) == Approx(1.595e9).epsilon(1e-6));
    CHECK_THROWS(pll::free_running_frequency(t, slower, 1e-9, 5.5e-9, 8));
    CHECK_THROWS(pll::free_running_frequency(t, differential, 5e-9, 5.2e-9, 8));
    CHECK_THROWS(pll::free_running_frequency(t, {0.1, -0.1}, 1e-9, 5.5e-9, 8));
}

TEST_CASE("the start run places the reference from the divider's first edge and the driver's delay") {
    // divider rising through 0.9 V at 5.5 ns; probe source edge at 0.2 ns, driver output through 0.9 V at 0.35 ns
    std::vector<double> t{0, 0.3e-9, 0.4e-9, 5.4e-9, 5.6e-9, 8e-9};
    std::vector<double> divider{0, 0, 0, 0, 1.8, 1.8};
    std::vector<double> probe{0, 0, 1.8, 1.8, 1.8, 1.8};
    auto reading = pll::read_start(t, divider, probe, 0.9, 0.2e-9, 2e-9, 40e-12);
    CHECK(reading.first_edge == Approx(5.5e-9).epsilon(1e-9));
    CHECK(reading.driver_delay == Approx(0.15e-9).epsilon(1e-9));
    CHECK(reading.reference == Approx(5.5e-9 - 40e-12 - 0.15e-9).epsilon(1e-9));

    // a falling divider is no first edge, and a first edge before 2 ns means the count slipped
    std::vector<double> falling{1.8, 1.8, 1.8, 1.8, 0, 0};
    CHECK_THROWS(pll::read_start(t, falling, probe, 0.9, 0.2e-9, 2e-9, 40e-12));
    CHECK_THROWS(pll::read_start(t, divider, probe, 0.9, 0.2e-9, 6e-9, 40e-12));

    // no driver edge, or one that reads a delay outside 0 to 1 ns
    std::vector<double> silent(t.size(), 0);
    CHECK_THROWS(pll::read_start(t, divider, silent, 0.9, 0.2e-9, 2e-9, 40e-12));
    CHECK_THROWS(pll::read_start(t, divider, probe, 0.9, 0.4e-9, 2e-9, 40e-12));
    CHECK_THROWS(pll::read_start(t, divider, divider, 0.9, 0.2e-9, 2e-9, 40e-12));
    CHECK_THROWS(pll::read_start(t, divider, {0, 1.8}, 0.9, 0.2e-9, 2e-9, 40e-12));
}
