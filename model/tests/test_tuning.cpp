#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "tuning.hpp"

using Catch::Approx;
using pll::BandCurve;

namespace {

// straight band from f04 at 0.4 V rising by slope per volt, on a 0.05 V grid
BandCurve line_band(int band, double f04, double slope) {
    BandCurve curve;
    curve.band = band;
    for (int i = 0; i <= 20; ++i) {
        double v = 0.4 + 0.05 * i;
        curve.vctrl.push_back(v);
        curve.frequency.push_back(f04 + slope * (v - 0.4));
    }
    return curve;
}

}  // namespace

TEST_CASE("overlap of two made-up bands is the shared span over the step at 0.9 V") {
    // band 0 runs 3.00 to 3.15 GHz, band 1 3.10 to 3.25 GHz: 50 MHz shared over a 100 MHz step
    std::vector<BandCurve> table{line_band(0, 3.00e9, 150e6), line_band(1, 3.10e9, 150e6)};
    auto overlap = pll::least_overlap(table, 0.4, 1.4, 0.9);
    CHECK(overlap.fraction == Approx(0.5));
    CHECK(overlap.lower_band == 0);

    // a gap between the bands is a negative overlap, not a positive one
    table[1] = line_band(1, 3.20e9, 150e6);
    CHECK(pll::least_overlap(table, 0.4, 1.4, 0.9).fraction == Approx(-0.05 / 0.2));
}

TEST_CASE("least overlap picks the worst pair in either order") {
    std::vector<BandCurve> wide_first{line_band(0, 3.00e9, 150e6), line_band(1, 3.05e9, 150e6), line_band(2, 3.17e9, 150e6)};
    auto first = pll::least_overlap(wide_first, 0.4, 1.4, 0.9);
    CHECK(first.lower_band == 1);
    CHECK(first.fraction == Approx(0.03 / 0.12));

    std::vector<BandCurve> wide_last{line_band(0, 3.00e9, 150e6), line_band(1, 3.12e9, 150e6), line_band(2, 3.17e9, 150e6)};
    auto last = pll::least_overlap(wide_last, 0.4, 1.4, 0.9);
    CHECK(last.lower_band == 0);
    CHECK(last.fraction == Approx(0.03 / 0.12));
}

TEST_CASE("slope to chord of a known curve") {
    // f = f0 + k (v - 0.4)^2: slope 2k (v - 0.4), chord over 0.6 to 1.2 V is k (0.8 + 0.2) = 1.0 k
    BandCurve curve;
    const double k = 100e6;
    for (int i = 0; i <= 20; ++i) {
        double v = 0.4 + 0.05 * i;
        curve.vctrl.push_back(v);
        curve.frequency.push_back(3e9 + k * (v - 0.4) * (v - 0.4));
    }
    auto ratio = pll::slope_to_chord(curve, 0.6, 1.2);
    // first step's mean slope k (0.05), last step's k (1.95)
    CHECK(ratio.least == Approx(0.05));
    CHECK(ratio.greatest == Approx(1.95));

    // a falling curve keeps ratios near one, with the sign of the chord
    auto falling = line_band(0, 3.2e9, -120e6);
    auto flat = pll::slope_to_chord(falling, 0.6, 1.2);
    CHECK(flat.least == Approx(1.0));
    CHECK(flat.greatest == Approx(1.0));
}

TEST_CASE("range picks the lowest and highest over all bands in either order") {
    std::vector<BandCurve> table{line_band(0, 3.05e9, 100e6), line_band(1, 3.01e9, 300e6)};
    auto range = pll::frequency_range(table);
    CHECK(range.low == Approx(3.01e9));
    CHECK(range.low_band == 1);
    CHECK(range.high == Approx(3.31e9));
    CHECK(range.high_band == 1);

    std::vector<BandCurve> swapped{line_band(0, 3.01e9, 300e6), line_band(1, 3.05e9, 100e6)};
    auto other = pll::frequency_range(swapped);
    CHECK(other.low == Approx(3.01e9));
    CHECK(other.low_band == 0);
    CHECK(other.high == Approx(3.31e9));
    CHECK(other.high_band == 0);
}

TEST_CASE("the tank model passes through its three points") {
    // made-up drive run: 1.60 pF falling 0.15 pF over the window
    pll::CapacitanceCurve curve;
    for (int i = 0; i <= 20; ++i) {
        double v = 0.4 + 0.05 * i;
        curve.vctrl.push_back(v);
        curve.capacitance.push_back(1.60e-12 - 0.15e-12 * (v - 0.4));
    }
    const double inductance = 1.5e-9, extra = 0.05e-12, step = 0.07e-12;
    auto frequency = [&](int band, double v) {
        double total = 1.60e-12 - 0.15e-12 * (v - 0.4) + extra - (band - 4) * step;
        return 1 / (2 * M_PI * std::sqrt(inductance * total));
    };
    pll::TankPoint centre{4, 0.9, frequency(4, 0.9)};
    pll::TankPoint low{0, 0.4, frequency(0, 0.4)};
    pll::TankPoint high{7, 1.4, frequency(7, 1.4) + 5e6};
    auto model = pll::fit_tank(curve, inductance, centre, low, high);
    CHECK(model.extra == Approx(extra).margin(1e-16));
    CHECK(model.step == Approx(step).epsilon(0.05));
    auto table = pll::tuning_table(model, curve, 8, 0.4, 1.4, 0.05);
    REQUIRE(table.size() == 8);
    CHECK(pll::frequency_at(table[4], 0.9) == Approx(centre.frequency).epsilon(1e-9));
    CHECK(pll::frequency_at(table[0], 0.4) == Approx(low.frequency).epsilon(1e-9));
    CHECK(pll::frequency_at(table[7], 1.4) == Approx(high.frequency).epsilon(1e-9));
    // higher band, higher frequency; higher vctrl, higher frequency
    CHECK(pll::frequency_at(table[5], 0.9) > pll::frequency_at(table[4], 0.9));
    CHECK(table[3].frequency.back() > table[3].frequency.front());
}

TEST_CASE("a missing or garbled drive run fails") {
    std::map<std::string, double> figures{{"cv_points", 2}, {"cv_vctrl_0", 0.4}, {"cv_cap_0", 1.6e-12}, {"cv_gate_max_0", 1.8},
                                          {"cv_vctrl_1", 0.45}, {"cv_cap_1", 1.59e-12}, {"cv_gate_max_1", 1.81}};
    auto curve = pll::read_capacitance(figures);
    CHECK(curve.gate_max == Approx(1.81));

    auto missing = figures;
    missing.erase("cv_cap_1");
    CHECK_THROWS_AS(pll::read_capacitance(missing), std::runtime_error);
    auto negative = figures;
    negative["cv_cap_0"] = -1.6e-12;
    CHECK_THROWS_AS(pll::read_capacitance(negative), std::runtime_error);
    auto falling = figures;
    falling["cv_vctrl_1"] = 0.35;
    CHECK_THROWS_AS(pll::read_capacitance(falling), std::runtime_error);
    CHECK_THROWS_AS(pll::read_capacitance({}), std::runtime_error);
    CHECK_THROWS_AS(pll::frequency_range({}), std::runtime_error);
    CHECK_THROWS_AS(pll::frequency_at(line_band(0, 3e9, 1e8), 1.5), std::runtime_error);
}

TEST_CASE("least working amplitude in either order, and a need that fails everywhere") {
    CHECK(pll::least_working({0.7, 0.5, 0.3, 0.1}, {true, true, false, false}) == Approx(0.5));
    CHECK(pll::least_working({0.1, 0.3, 0.5, 0.7}, {false, false, true, true}) == Approx(0.5));
    // a pass below a failure does not count
    CHECK(pll::least_working({0.7, 0.5, 0.3, 0.1}, {true, false, true, true}) == Approx(0.7));
    CHECK_THROWS_AS(pll::least_working({0.7, 0.5}, {false, true}), std::runtime_error);
    CHECK_THROWS_AS(pll::least_working({0.7}, {true, true}), std::runtime_error);
}

TEST_CASE("buffer need over the least settled swing, whichever point holds it") {
    CHECK(pll::need_over_least_swing(0.35, {0.47, 0.71, 0.90}) == Approx(0.35 / 0.47));
    CHECK(pll::need_over_least_swing(0.35, {0.90, 0.71, 0.47}) == Approx(0.35 / 0.47));
    CHECK(pll::need_over_least_swing(1.0, {0.55, 0.93}) == Approx(1.0 / 0.55));
    CHECK_THROWS_AS(pll::need_over_least_swing(0.35, {}), std::runtime_error);
    CHECK_THROWS_AS(pll::need_over_least_swing(0.35, {0.47, 0.0}), std::runtime_error);
    CHECK_THROWS_AS(pll::need_over_least_swing(0.35, {0.47, NAN}), std::runtime_error);
    CHECK_THROWS_AS(pll::need_over_least_swing(0.0, {0.47}), std::runtime_error);
}

TEST_CASE("a written tuning table reads back in Hz, band by band") {
    std::vector<pll::BandCurve> table;
    for (int band = 0; band < 8; ++band)
        table.push_back({band, {0.4, 0.9, 1.4}, {2.9e9 + band * 70e6, 3.0e9 + band * 70e6, 3.05e9 + band * 70e6}});
    std::string path = "/tmp/kosi-strobe-tuning-test.txt";
    pll::write_tuning_table(path, "tt", table);
    auto back = pll::read_tuning_table(path);
    REQUIRE(back.size() == 8);
    CHECK(back[5].band == 5);
    CHECK(back[5].vctrl[1] == Approx(0.9));
    CHECK(back[5].frequency[1] == Approx(3.35e9).epsilon(1e-9));
    CHECK(back[0].frequency[2] == Approx(3.05e9).epsilon(1e-9));
    std::remove(path.c_str());
    CHECK_THROWS(pll::read_tuning_table(path));
}
