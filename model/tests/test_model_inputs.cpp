#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include "model_inputs.hpp"

using Catch::Approx;
using pll::BandCurve;

namespace {

// band from f04 at 0.4 V, rising by slope per volt plus curvature times (v - 0.4)^2, on a 0.05 V grid
BandCurve band_curve(int band, double f04, double slope, double curvature = 0) {
    BandCurve curve;
    curve.band = band;
    for (int i = 0; i <= 20; ++i) {
        double v = 0.4 + 0.05 * i;
        curve.vctrl.push_back(v);
        curve.frequency.push_back(f04 + slope * (v - 0.4) + curvature * (v - 0.4) * (v - 0.4));
    }
    return curve;
}

// admittance of R in series with Cz, beside Cp
std::complex<double> filter_admittance(double hz, double r, double cz, double cp) {
    const std::complex<double> j(0, 1);
    double omega = 2 * M_PI * hz;
    return j * omega * cp + 1.0 / (r + 1.0 / (j * omega * cz));
}

}  // namespace

TEST_CASE("lock point of a straight band: vctrl and Kvco at the target") {
    // band 1 runs 3.05 GHz at 0.4 V rising 200 MHz/V, so 3.2 GHz at 1.15 V; band 0 is 100 MHz lower
    std::vector<BandCurve> table{band_curve(0, 2.95e9, 200e6), band_curve(1, 3.05e9, 200e6), band_curve(2, 3.25e9, 200e6)};
    auto lock = pll::lock_point(table, 3.2e9, 0.9, 0.05);
    CHECK(lock.band == 1);
    CHECK(lock.vctrl == Approx(1.15));
    CHECK(lock.kvco == Approx(200e6));
}

TEST_CASE("Kvco of a curved band is its local slope, not the chord") {
    // f = 3.0 GHz + 100 MHz/V (v - 0.4) + 150 MHz/V^2 (v - 0.4)^2, so 3.2 GHz near 1.18 V
    std::vector<BandCurve> table{band_curve(3, 3.0e9, 100e6, 150e6)};
    auto lock = pll::lock_point(table, 3.2e9, 0.9, 0.05);
    double x = (-100e6 + std::sqrt(100e6 * 100e6 + 4 * 150e6 * 0.2e9)) / (2 * 150e6);
    CHECK(lock.vctrl == Approx(0.4 + x).margin(2e-3));
    CHECK(lock.kvco == Approx(100e6 + 2 * 150e6 * x).epsilon(0.01));
}

TEST_CASE("lock point keeps the band nearest the target at 0.9 V, whichever side") {
    // at 0.9 V band 0 is 40 MHz below 3.2 GHz and band 1 60 MHz above: band 0
    std::vector<BandCurve> below_nearer{band_curve(0, 3.06e9, 200e6), band_curve(1, 3.16e9, 200e6)};
    CHECK(pll::lock_point(below_nearer, 3.2e9, 0.9, 0.05).band == 0);
    // 60 MHz below and 40 MHz above: band 1
    std::vector<BandCurve> above_nearer{band_curve(0, 3.04e9, 200e6), band_curve(1, 3.14e9, 200e6)};
    CHECK(pll::lock_point(above_nearer, 3.2e9, 0.9, 0.05).band == 1);
}

TEST_CASE("a lock band that misses the target fails") {
    std::vector<BandCurve> table{band_curve(0, 3.0e9, 100e6)};   // tops out at 3.1 GHz
    CHECK_THROWS_AS(pll::lock_point(table, 3.2e9, 0.9, 0.05), std::runtime_error);
    CHECK_THROWS_AS(pll::lock_point({}, 3.2e9, 0.9, 0.05), std::runtime_error);
}

TEST_CASE("a tuning table that is not monotonic fails") {
    std::vector<BandCurve> table{band_curve(0, 2.95e9, 200e6), band_curve(1, 3.05e9, 200e6)};
    CHECK_NOTHROW(pll::check_monotonic(table));

    auto falling = table;
    falling[1].frequency[7] = falling[1].frequency[6] - 1e6;
    CHECK_THROWS_AS(pll::check_monotonic(falling), std::runtime_error);

    auto crossed = table;
    crossed[1] = band_curve(1, 2.90e9, 200e6);
    CHECK_THROWS_AS(pll::check_monotonic(crossed), std::runtime_error);

    auto garbled = table;
    garbled[0].frequency[3] = NAN;
    CHECK_THROWS_AS(pll::check_monotonic(garbled), std::runtime_error);
    CHECK_THROWS_AS(pll::check_monotonic({}), std::runtime_error);
}

TEST_CASE("current per code of a 10 uA pump, and garbled inputs") {
    CHECK(pll::current_per_code({16, 8, 31}, {160e-6, 80e-6, 310e-6}) == Approx(10e-6));
    // least squares through zero weights the high code: (8 * 84 + 31 * 310) / (64 + 961) uA
    CHECK(pll::current_per_code({8, 31}, {84e-6, 310e-6}) == Approx((8 * 84e-6 + 31 * 310e-6) / 1025));
    CHECK_THROWS_AS(pll::current_per_code({16, 16}, {160e-6, 160e-6}), std::runtime_error);
    CHECK_THROWS_AS(pll::current_per_code({16, 8}, {160e-6, -80e-6}), std::runtime_error);
    CHECK_THROWS_AS(pll::current_per_code({16, 8}, {160e-6}), std::runtime_error);
}

TEST_CASE("down over up picks its least and greatest in either order") {
    auto rising = pll::down_over_up_range({100e-6, 100e-6, 100e-6}, {98e-6, 100e-6, 103e-6});
    CHECK(rising.least == Approx(0.98));
    CHECK(rising.greatest == Approx(1.03));
    auto falling = pll::down_over_up_range({100e-6, 100e-6, 100e-6}, {103e-6, 100e-6, 98e-6});
    CHECK(falling.least == Approx(0.98));
    CHECK(falling.greatest == Approx(1.03));
    // down over up, not up over down
    CHECK(pll::down_over_up_range({200e-6}, {100e-6}).least == Approx(0.5));
    CHECK_THROWS_AS(pll::down_over_up_range({100e-6, 0}, {100e-6, 100e-6}), std::runtime_error);
    CHECK_THROWS_AS(pll::down_over_up_range({100e-6}, {}), std::runtime_error);
}

TEST_CASE("worst of a range is the value nearest either limit, in either order") {
    // 1.5 to 4.0 MHz: 1.7 lies 0.2 inside, 3.6 lies 0.4 inside
    auto rising = pll::worst_in_range({1.7e6, 2.6e6, 3.6e6}, 1.5e6, 4.0e6);
    CHECK(rising.worst == Approx(1.7e6));
    CHECK(rising.least == Approx(1.7e6));
    CHECK(rising.greatest == Approx(3.6e6));
    auto falling = pll::worst_in_range({3.6e6, 2.6e6, 1.7e6}, 1.5e6, 4.0e6);
    CHECK(falling.worst == Approx(1.7e6));
    CHECK(falling.least == Approx(1.7e6));
    CHECK(falling.greatest == Approx(3.6e6));

    // nearer the upper limit
    CHECK(pll::worst_in_range({1.9e6, 3.8e6}, 1.5e6, 4.0e6).worst == Approx(3.8e6));
    CHECK(pll::worst_in_range({3.8e6, 1.9e6}, 1.5e6, 4.0e6).worst == Approx(3.8e6));

    // outside on either side beats any value inside
    CHECK(pll::worst_in_range({2.0e6, 0.9e6, 3.9e6}, 1.5e6, 4.0e6).worst == Approx(0.9e6));
    CHECK(pll::worst_in_range({1.6e6, 4.5e6, 2.0e6}, 1.5e6, 4.0e6).worst == Approx(4.5e6));

    // an upper limit alone picks the greatest
    CHECK(pll::worst_in_range({0.9, 1.2, 0.7}, -INFINITY, 1.5).worst == Approx(1.2));
    CHECK(pll::worst_in_range({12.4, 0.9, 0.7}, -INFINITY, 1.5).worst == Approx(12.4));

    CHECK_THROWS_AS(pll::worst_in_range({}, 1.5e6, 4.0e6), std::runtime_error);
    CHECK_THROWS_AS(pll::worst_in_range({2e6, NAN}, 1.5e6, 4.0e6), std::runtime_error);
    CHECK_THROWS_AS(pll::worst_in_range({2e6}, 4.0e6, 1.5e6), std::runtime_error);
}

TEST_CASE("window value interpolates and refuses points outside") {
    std::vector<double> vctrl{0.6, 0.9, 1.2}, current{150e-6, 160e-6, 166e-6};
    CHECK(pll::window_value(vctrl, current, 0.75) == Approx(155e-6));
    CHECK(pll::window_value(vctrl, current, 1.0) == Approx(162e-6));
    CHECK_THROWS_AS(pll::window_value(vctrl, current, 1.3), std::runtime_error);
    CHECK_THROWS_AS(pll::window_value({0.6, 0.6}, {1, 2}, 0.6), std::runtime_error);
    CHECK_THROWS_AS(pll::window_value(vctrl, {150e-6, NAN, 166e-6}, 0.7), std::runtime_error);
}

TEST_CASE("filter parts from the admittance at two frequencies") {
    const double r = 11e3, cz = 80e-12, cp = 2e-12;
    auto parts = pll::filter_parts(1e4, filter_admittance(1e4, r, cz, cp), 1e7, filter_admittance(1e7, r, cz, cp));
    CHECK(parts.resistance == Approx(r).epsilon(1e-6));
    CHECK(parts.zero_capacitance == Approx(cz).epsilon(1e-6));
    CHECK(parts.shunt_capacitance == Approx(cp).epsilon(1e-6));

    // a capacitor alone has no series branch to find
    auto lone = [](double hz) { return std::complex<double>(0, 2 * M_PI * hz * 80e-12); };
    CHECK_THROWS_AS(pll::filter_parts(1e4, lone(1e4), 1e7, lone(1e7)), std::runtime_error);
    CHECK_THROWS_AS(pll::filter_parts(1e4, {NAN, 0}, 1e7, filter_admittance(1e7, r, cz, cp)), std::runtime_error);
    CHECK_THROWS_AS(pll::filter_parts(1e4, filter_admittance(1e4, r, cz, cp), 2e4, filter_admittance(2e4, r, cz, cp)),
                    std::runtime_error);
}

TEST_CASE("span per code falls with the code, and a span that rises with it fails") {
    // 10.08, 10.0 and 9.93 ns at codes 45, 46 and 47
    CHECK(pll::span_per_code(10.08e-9, 10.0e-9, 9.93e-9) == Approx(-75e-12));
    CHECK_THROWS_AS(pll::span_per_code(9.93e-9, 10.0e-9, 10.08e-9), std::runtime_error);
    CHECK_THROWS_AS(pll::span_per_code(10.08e-9, 10.1e-9, 9.93e-9), std::runtime_error);
    CHECK_THROWS_AS(pll::span_per_code(10.08e-9, NAN, 9.93e-9), std::runtime_error);
    CHECK_THROWS_AS(pll::span_per_code(10.08e-9, 10.0e-9, 0), std::runtime_error);
}

TEST_CASE("model inputs are written whole, and a missing figure fails") {
    pll::ModelInputs inputs;
    inputs.fr = 100e6;
    inputs.divide_ratio = 32;
    inputs.taps = 8;
    inputs.icp_per_code = 10e-6;
    inputs.down_over_up = 0.998;
    inputs.offset_current = -2e-9;
    inputs.resistance = 11e3;
    inputs.zero_capacitance = 80e-12;
    inputs.shunt_capacitance = 3.3e-12;
    inputs.kvco = 182e6;
    inputs.span = 10e-9;
    inputs.span_code = 46;
    inputs.span_per_code = -75e-12;
    auto text = pll::model_inputs_text(inputs);
    CHECK(text.find("icp_per_code = 1e-05\n") != std::string::npos);
    CHECK(text.find("offset_current = -2e-09\n") != std::string::npos);
    CHECK(text.find("N = 32\n") != std::string::npos);
    CHECK(text.find("Cp = 3.3e-12\n") != std::string::npos);
    CHECK(text.find("skews = 0 0 0 0 0 0 0 0\n") != std::string::npos);

    auto missing = inputs;
    missing.kvco = pll::ModelInputs::unset;
    CHECK_THROWS_AS(pll::model_inputs_text(missing), std::runtime_error);
    CHECK_THROWS_AS(pll::model_inputs_text(pll::ModelInputs{}), std::runtime_error);
}
