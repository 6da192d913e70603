#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <stdexcept>
#include <utility>
#include <vector>

#include "pair_charges.hpp"

using Catch::Approx;

namespace {

constexpr double fr = 100e6, period = 1 / fr, omega = 2 * M_PI * fr;

// Held charge of a current pulse from start to start + width, offset by `base`, on a grid with
// the pulse's corners added
struct Record {
    std::vector<double> t, q;
};

Record pulse_record(double current, double start, double width, double step, double base) {
    std::vector<double> times;
    for (double t = 0; t <= 10e-9 + 1e-15; t += step) times.push_back(t);
    times.push_back(start);
    times.push_back(start + width);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end(), [](double a, double b) { return std::fabs(a - b) < 1e-16; }), times.end());
    Record record;
    for (double t : times) {
        record.t.push_back(t);
        record.q.push_back(base + current * std::clamp(t - start, 0.0, width));
    }
    return record;
}

// Integral of a rectangle of `current` over [start, start + width], about t = 0
std::complex<double> rectangle_line(double current, double start, double width) {
    return current * (std::polar(1.0, -omega * start) - std::polar(1.0, -omega * (start + width))) / std::complex<double>(0, omega);
}

pll::PairCharge pair(int tap, int set, double charge, std::complex<double> coefficient, double edge, double span = period) {
    pll::PairCharge p;
    p.tap = tap;
    p.set = set;
    p.charge = charge;
    p.coefficient = coefficient;
    p.refr_delay = p.divr_delay = edge;
    p.span = span;
    return p;
}

}  // namespace

TEST_CASE("a rectangular pump pulse gives its analytic charge and line") {
    // 160 uA for 0.3 ns from 4 ns, about an origin at 1 ns, on 1 ps samples and on its corners alone
    const double current = 160e-6, start = 4e-9, width = 0.3e-9, origin = 1e-9;
    auto expected = rectangle_line(current, start - origin, width);
    for (double step : {1e-12, 2.5e-9}) {
        auto record = pulse_record(current, start, width, step, 3e-12);
        auto line = pll::pair_line(record.t, record.q, 2.5e-9, 6e-9, origin, fr);
        CHECK(line.charge == Approx(current * width).epsilon(1e-9));
        CHECK(line.coefficient.real() == Approx(expected.real()).margin(1e-6 * std::abs(expected)));
        CHECK(line.coefficient.imag() == Approx(expected.imag()).margin(1e-6 * std::abs(expected)));
    }

    // The phase lags by the pulse's delay after the origin, and a down pulse turns the sign.
    auto record = pulse_record(-current, start, width, 1e-12, 0);
    auto line = pll::pair_line(record.t, record.q, 2.5e-9, 6e-9, origin, fr);
    CHECK(line.charge == Approx(-current * width));
    CHECK(std::arg(-line.coefficient) == Approx(-omega * (start + width / 2 - origin)).margin(1e-6));
}

TEST_CASE("a garbled record or window makes pair_line throw") {
    auto record = pulse_record(100e-6, 4e-9, 0.2e-9, 1e-12, 0);
    auto short_q = record.q;
    short_q.pop_back();
    CHECK_THROWS(pll::pair_line(record.t, short_q, 1e-9, 9e-9, 0, fr));
    auto backward = record.t;
    std::swap(backward[10], backward[11]);
    CHECK_THROWS(pll::pair_line(backward, record.q, 1e-9, 9e-9, 0, fr));
    auto holed = record.q;
    holed[500] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(pll::pair_line(record.t, holed, 1e-9, 9e-9, 0, fr));
    CHECK_THROWS(pll::pair_line(record.t, record.q, 1e-9, 11e-9, 0, fr));
    CHECK_THROWS(pll::pair_line(record.t, record.q, 5e-9, 4e-9, 0, fr));
    CHECK_THROWS(pll::pair_line(record.t, record.q, 1e-9, 9e-9, 0, 0));
    CHECK_THROWS(pll::pair_line({}, {}, 1e-9, 9e-9, 0, fr));
}

TEST_CASE("a line repeated every cycle has twice its coefficient times fr") {
    // |X| = 1 fC on tap 0 in both sets, no net charge: 2 x 1e-15 x 1e8 = 200 nA
    std::complex<double> x(0.6e-15, -0.8e-15);
    std::vector<pll::PairCharge> pairs{pair(0, 0, 0, x, 3e-9), pair(0, 1, 0, x, 3e-9)};
    auto cycles = pll::alternating_cycles(std::vector<int>(127, 0));
    auto line = pll::compose_line(pairs, cycles, period, {160e-6, 160e-6}, fr, true);
    CHECK(line.amplitude == Approx(200e-9).epsilon(1e-9));
    CHECK(line.mean_charge == 0);

    // set B alone carries the line: half of it
    pairs[1].coefficient = 0;
    CHECK(pll::compose_line(pairs, cycles, period, {160e-6, 160e-6}, fr, true).amplitude == Approx(100e-9).epsilon(1e-9));
}

TEST_CASE("equal charges at the 8 roots of unity cancel, with and without the loop's shift") {
    const double charge = 10e-15, delay = 2.7e-9;
    std::vector<pll::PairCharge> pairs;
    for (int set = 0; set < 2; ++set)
        for (int tap = 0; tap < 8; ++tap) {
            double edge = delay + tap * period / 8;
            pairs.push_back(pair(tap, set, charge, charge * std::polar(1.0, -omega * edge), edge));
        }
    auto cycles = pll::alternating_cycles({0, 1, 2, 3, 4, 5, 6, 7});
    REQUIRE(cycles.size() == 8);
    for (bool null_mean : {false, true}) {
        auto line = pll::compose_line(pairs, cycles, period, {150e-6, 170e-6}, fr, null_mean);
        CHECK(line.amplitude < 1e-9 * 2 * charge * fr);
        CHECK(line.mean_charge == Approx(charge));
    }

    // The same pairs on a line 20% short no longer cancel.
    auto shortened = pll::compose_line(pairs, cycles, 0.8 * period, {150e-6, 170e-6}, fr, false);
    CHECK(shortened.amplitude > 0.1 * 2 * charge * fr);
}

TEST_CASE("the loop's shift nulls the mean charge with the pump's current, of the opposite sign") {
    // 16 fC at once at 3 ns: the shift is a 100 ps down pulse of 160 uA ending there, which
    // leaves about fr x q x omega x 100 ps = 100.5 nA. Added with the wrong sign it would double the
    // line to 6.4 uA.
    const double charge = 16e-15, edge = 3e-9;
    auto impulse = charge * std::polar(1.0, -omega * edge);
    std::vector<pll::PairCharge> pairs{pair(0, 0, charge, impulse, edge), pair(0, 1, charge, impulse, edge)};
    auto cycles = pll::alternating_cycles(std::vector<int>(127, 0));
    auto raw = pll::compose_line(pairs, cycles, period, {200e-6, 160e-6}, fr, false);
    CHECK(raw.amplitude == Approx(2 * charge * fr).epsilon(1e-9));
    auto nulled = pll::compose_line(pairs, cycles, period, {200e-6, 160e-6}, fr, true);
    CHECK(nulled.amplitude == Approx(fr * charge * omega * 100e-12).epsilon(0.005));
    CHECK(nulled.shift == Approx(100e-12));

    // a net down charge takes the up current: 16 fC at 200 uA is 80 ps
    for (auto& p : pairs) {
        p.charge = -charge;
        p.coefficient = -impulse;
    }
    auto down = pll::compose_line(pairs, cycles, period, {200e-6, 160e-6}, fr, true);
    CHECK(down.shift == Approx(-80e-12));
    CHECK(down.amplitude == Approx(fr * charge * omega * 80e-12).epsilon(0.005));
}

TEST_CASE("a pair moves later by tap x the span's change / 8") {
    // X0 = q and X4 = j q measured at a 10 ns span, composed at 11 ns: tap 4 moves 0.5 ns later,
    // theta = 0.1 pi, and |1 + j exp(-j theta)| = sqrt(2 + 2 sin theta) = 1.618. Moved earlier
    // it would read 1.176.
    const double q = 1e-15;
    std::complex<double> j(0, 1);
    std::vector<pll::PairCharge> pairs{pair(0, 0, 0, q, 3e-9), pair(0, 1, 0, q, 3e-9), pair(4, 0, 0, j * q, 8e-9),
                                       pair(4, 1, 0, j * q, 8e-9)};
    auto line = pll::compose_line(pairs, pll::alternating_cycles({0, 4}), 1.1 * period, {1e-4, 1e-4}, fr, false);
    CHECK(line.amplitude == Approx(fr * q * std::sqrt(2 + 2 * std::sin(0.1 * M_PI))).epsilon(1e-9));

    // the order in which the pairs are given does not matter
    std::reverse(pairs.begin(), pairs.end());
    CHECK(pll::compose_line(pairs, pll::alternating_cycles({0, 4}), 1.1 * period, {1e-4, 1e-4}, fr, false).amplitude ==
          Approx(line.amplitude).epsilon(1e-12));
}

TEST_CASE("a missing, doubled or garbled pair makes compose_line throw") {
    std::vector<pll::PairCharge> pairs{pair(0, 0, 1e-15, 1e-15, 3e-9), pair(0, 1, 1e-15, 1e-15, 3e-9)};
    auto cycles = pll::alternating_cycles({0, 0, 0});
    pll::PumpCurrents pump{1e-4, 1e-4};
    CHECK_NOTHROW(pll::compose_line(pairs, cycles, period, pump, fr, true));
    CHECK_THROWS(pll::compose_line(pairs, pll::alternating_cycles({0, 1, 0}), period, pump, fr, true));
    CHECK_THROWS(pll::compose_line({pairs[0]}, cycles, period, pump, fr, true));
    CHECK_THROWS(pll::compose_line({pairs[0], pairs[1], pairs[1]}, cycles, period, pump, fr, true));
    auto garbled = pairs;
    garbled[1].charge = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(pll::compose_line(garbled, cycles, period, pump, fr, true));
    garbled = pairs;
    garbled[1].tap = 8;
    CHECK_THROWS(pll::compose_line(garbled, cycles, period, pump, fr, true));
    CHECK_THROWS(pll::compose_line(pairs, cycles, period, {0, 1e-4}, fr, true));
    CHECK_THROWS(pll::compose_line(pairs, cycles, 0, pump, fr, true));
    CHECK_THROWS(pll::compose_line(pairs, {}, period, pump, fr, true));
}

TEST_CASE("an odd tap sequence runs twice with the sets alternating") {
    auto cycles = pll::alternating_cycles({3, 5, 6});
    std::vector<std::pair<int, int>> expected{{3, 0}, {5, 1}, {6, 0}, {3, 1}, {5, 0}, {6, 1}};
    CHECK(cycles == expected);
    CHECK(pll::alternating_cycles({2, 7}).size() == 2);
    CHECK_THROWS(pll::alternating_cycles({}));
}

TEST_CASE("pair charges from runs that are missing or miscounted throw") {
    pll::TapSkews skews;
    skews.folders = {"/nonexistent/tap_skews_0", "/nonexistent/tap_skews_1"};
    skews.bias.resize(2);
    pll::FilterCharge filter{3.2e-12, 80e-12};
    CHECK_THROWS(pll::pair_charges(skews, {}, 1.8, filter, fr));
    skews.folders.pop_back();
    CHECK_THROWS(pll::pair_charges(skews, {}, 1.8, filter, fr));
    CHECK_THROWS(pll::pair_charges(skews, {}, 1.8, {0, 80e-12}, fr));
}
