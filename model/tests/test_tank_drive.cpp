#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>

#include "block_noise.hpp"
#include "pushing.hpp"
#include "vco_runs.hpp"

using Catch::Approx;

namespace {

pll::OscillatorPoint settled(double swing, double common_mode, double frequency) {
    pll::OscillatorPoint point;
    point.tank = {5, 0.9, frequency};
    point.swing = swing;
    point.common_mode = common_mode;
    return point;
}

pll::Waveforms outputs(double low_p, double high_p, double low_n, double high_n) {
    pll::Waveforms waves;
    for (int k = 0; k <= 400; ++k) {
        double t = k * 5e-12, phase = std::sin(2 * M_PI * 3.2e9 * t);
        waves.vectors["time"].push_back(t);
        waves.vectors["v(clk_p)"].push_back(0.5 * (low_p + high_p) + 0.5 * (high_p - low_p) * phase);
        waves.vectors["v(clk_n)"].push_back(0.5 * (low_n + high_n) - 0.5 * (high_n - low_n) * phase);
    }
    return waves;
}

}  // namespace

TEST_CASE("the tank drive keys are the settled swing's half, its common mode and frequency") {
    auto keys = pll::tank_drive_keys(pll::tank_drive(settled(0.71, 0.78, 3.21e9)));
    REQUIRE(keys.size() == 3);
    CHECK(std::stod(keys.at("AMP")) == Approx(0.355));
    CHECK(std::stod(keys.at("CM")) == Approx(0.78));
    CHECK(std::stod(keys.at("FREQ")) == Approx(3.21e9));

    CHECK_THROWS_AS(pll::tank_drive_keys({0, 0.78, 3.2e9}), std::runtime_error);
    CHECK_THROWS_AS(pll::tank_drive_keys({0.71, NAN, 3.2e9}), std::runtime_error);
    CHECK_THROWS_AS(pll::tank_drive_keys({0.71, 0.78, -3.2e9}), std::runtime_error);
}

TEST_CASE("the tank deck's sine sources carry the settled drive") {
    // standard_cells() only names the library here, so any PDK path will do when none is set.
    setenv("PDK_ROOT", "/pdk", 0);
    pll::Corner corner;
    corner.name = "ss";
    corner.vdd = 1.71;
    corner.root = std::string(CASES_DIR) + "/../..";
    corner.header = "header.spice";
    corner.netlist = "cells.spice";
    auto deck = pll::tank_deck(corner, pll::tank_drive(settled(0.47, 0.74, 3.19e9)), 2e-12);
    std::string drive = pll::number(0.74) + " " + pll::number(0.235) + " " + pll::number(3.19e9);
    CHECK(deck.find("Vtank_p tank_p_s 0 SIN(" + drive + " 0 0 0)") != std::string::npos);
    CHECK(deck.find("Vtank_n tank_n_s 0 SIN(" + drive + " 0 0 180)") != std::string::npos);
    CHECK(deck.find("{{") == std::string::npos);
    CHECK_THROWS_AS(pll::tank_deck(corner, {0.47, 0, 3.19e9}, 2e-12), std::runtime_error);
}

TEST_CASE("a swing that the buffer does not follow is refused, on either output and either side") {
    const double vdd = 1.71;
    CHECK_NOTHROW(pll::check_buffer_swing(pll::buffer_swing(outputs(0.05, 1.65, 0.08, 1.62), 0), vdd, 0.47, "deck"));
    CHECK_THROWS_AS(pll::check_buffer_swing(pll::buffer_swing(outputs(0.50, 1.65, 0.08, 1.62), 0), vdd, 0.47, "deck"),
                    std::runtime_error);
    CHECK_THROWS_AS(pll::check_buffer_swing(pll::buffer_swing(outputs(0.05, 1.20, 0.08, 1.62), 0), vdd, 0.47, "deck"),
                    std::runtime_error);
    CHECK_THROWS_AS(pll::check_buffer_swing(pll::buffer_swing(outputs(0.05, 1.65, 0.50, 1.62), 0), vdd, 0.47, "deck"),
                    std::runtime_error);
    CHECK_THROWS_AS(pll::check_buffer_swing(pll::buffer_swing(outputs(0.05, 1.65, 0.08, 1.20), 0), vdd, 0.47, "deck"),
                    std::runtime_error);
    CHECK_THROWS_AS(pll::check_buffer_swing({}, vdd, 0.47, "deck"), std::runtime_error);
}

TEST_CASE("the buffer's swing is read from its start time on, and a missing output throws") {
    auto waves = outputs(0.05, 1.65, 0.08, 1.62);
    auto swing = pll::buffer_swing(waves, 0);
    CHECK(swing.low_p == Approx(0.05).margin(1e-3));
    CHECK(swing.high_p == Approx(1.65).margin(1e-3));
    CHECK(swing.low_n == Approx(0.08).margin(1e-3));
    CHECK(swing.high_n == Approx(1.62).margin(1e-3));
    CHECK_THROWS_AS(pll::buffer_swing(waves, 1e-6), std::runtime_error);
    waves.vectors.erase("v(clk_n)");
    CHECK_THROWS(pll::buffer_swing(waves, 0));
}
