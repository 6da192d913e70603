#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "fit.hpp"
#include "measure.hpp"
#include "run.hpp"

using Catch::Approx;
using pll::Edge;

namespace {

constexpr double pi = 3.141592653589793;

// 100 MHz square-ish wave: tanh of a sine, delayed by shift
void clock(std::vector<double>& t, std::vector<double>& v, double shift, double stop = 200e-9) {
    t.clear();
    v.clear();
    for (double time = 0; time <= stop; time += 5e-12) {
        t.push_back(time);
        v.push_back(0.9 * (1 + std::tanh(10 * std::sin(2 * pi * 100e6 * (time - shift)))));
    }
}

}  // namespace

TEST_CASE("crossings find rising and falling edges of a known clock") {
    std::vector<double> t, v;
    clock(t, v, 1e-9);
    auto rising = pll::crossings(t, v, 0.9, Edge::rising);
    auto falling = pll::crossings(t, v, 0.9, Edge::falling);
    REQUIRE(rising.size() >= 19);
    CHECK(rising[0] == Approx(1e-9).margin(0.2e-12));
    CHECK(rising[1] - rising[0] == Approx(10e-9).margin(0.2e-12));
    // the falling edge sits half a period later, not at the rising one
    CHECK(falling[0] == Approx(6e-9).margin(0.2e-12));
}

TEST_CASE("crossings reject uneven records") {
    CHECK_THROWS_AS(pll::crossings({0, 1}, {0}, 0.5, Edge::rising), std::invalid_argument);
}

TEST_CASE("phase error is positive when the divider is late") {
    std::vector<double> reference, divider;
    for (int k = 0; k < 20; ++k) {
        reference.push_back(10e-9 * k);
        divider.push_back(10e-9 * k + 37e-12);
    }
    auto record = pll::phase_error(reference, divider);
    REQUIRE(record.error.size() == 18);
    CHECK(record.slips == 0);
    CHECK(record.error.front() == Approx(37e-12).margin(1e-15));

    auto early = pll::phase_error(divider, reference);
    CHECK(early.error.front() == Approx(-37e-12).margin(1e-15));
}

TEST_CASE("a missing or extra divider edge counts as a slip") {
    std::vector<double> reference, divider;
    for (int k = 0; k < 20; ++k) reference.push_back(10e-9 * k);
    for (int k = 0; k < 20; ++k)
        if (k != 7) divider.push_back(10e-9 * k + 20e-12);
    divider.push_back(12 * 10e-9 + 3e-9);
    std::sort(divider.begin(), divider.end());
    auto record = pll::phase_error(reference, divider);
    CHECK(record.slips == 2);
    CHECK(record.error.size() == 16);
}

TEST_CASE("phase error needs three reference edges") {
    CHECK_THROWS(pll::phase_error({0, 10e-9}, {1e-12}));
}

TEST_CASE("lock verdict picks the worst cycle whichever its sign and place") {
    pll::PhaseRecord record;
    for (int k = 0; k < 300; ++k) {
        record.reference_edges.push_back(10e-9 * k);
        record.error.push_back(10e-12);
    }
    std::vector<bool> on(300, true);

    SECTION("positive worst first, negative later") {
        record.error[250] = 55e-12;
        record.error[280] = -58e-12;
        auto verdict = pll::judge_lock(record, on, 60e-12, 64, 127);
        CHECK(verdict.worst == Approx(-58e-12));
        CHECK(verdict.locked);
    }
    SECTION("negative worst first, positive later") {
        record.error[250] = -58e-12;
        record.error[280] = 55e-12;
        auto verdict = pll::judge_lock(record, on, 60e-12, 64, 127);
        CHECK(verdict.worst == Approx(-58e-12));
        CHECK(verdict.locked);
    }
    SECTION("one cycle outside the window") {
        record.error[299] = 61e-12;
        CHECK_FALSE(pll::judge_lock(record, on, 60e-12, 64, 127).locked);
        record.error[299] = -61e-12;
        CHECK_FALSE(pll::judge_lock(record, on, 60e-12, 64, 127).locked);
    }
    SECTION("a cycle outside the window before the last 64 does not count") {
        record.error[200] = 500e-12;
        auto verdict = pll::judge_lock(record, on, 60e-12, 64, 127);
        CHECK(verdict.locked);
        CHECK(verdict.lock_time == Approx(2010e-9));
        CHECK(verdict.residual == Approx(10e-12));
    }
    SECTION("too few randomized cycles") {
        std::vector<bool> few(300, false);
        for (int k = 0; k < 126; ++k) few[299 - k] = true;
        auto verdict = pll::judge_lock(record, few, 60e-12, 64, 127);
        CHECK(verdict.randomized == 126);
        CHECK_FALSE(verdict.locked);
    }
    SECTION("randomizer off in one judged cycle") {
        std::vector<bool> gap(on);
        gap[280] = false;
        auto verdict = pll::judge_lock(record, gap, 60e-12, 64, 127);
        CHECK(verdict.randomized == 299);
        CHECK_FALSE(verdict.locked);
        gap[280] = true;
        gap[200] = false;
        CHECK(pll::judge_lock(record, gap, 60e-12, 64, 127).locked);
    }
    SECTION("a slip fails lock") {
        record.slips = 1;
        CHECK_FALSE(pll::judge_lock(record, on, 60e-12, 64, 127).locked);
    }
    SECTION("flags must match the cycles") {
        CHECK_THROWS(pll::judge_lock(record, std::vector<bool>(10, true), 60e-12, 64, 127));
    }
}

TEST_CASE("worst index in both orders") {
    CHECK(pll::worst_index({1, -5, 3}) == 1);
    CHECK(pll::worst_index({-3, 5, 1}) == 1);
    CHECK(pll::worst_index({5, -3}) == 0);
    CHECK_THROWS(pll::worst_index({}));
}

TEST_CASE("average power of a known supply current") {
    std::vector<double> t, v, i;
    for (int k = 0; k <= 1000; ++k) {
        t.push_back(k * 1e-11);
        v.push_back(1.8);
        // 10 mA drawn from the source: ngspice reports it as -10 mA
        i.push_back(k < 500 ? -10e-3 : -20e-3);
    }
    CHECK(pll::average_power(t, v, i, 0, 4.99e-9) == Approx(18e-3).epsilon(1e-6));
    CHECK(pll::average_power(t, v, i, 0, 1e-8) == Approx(27e-3).epsilon(2e-3));
    CHECK_THROWS(pll::average_power(t, v, i, 0, 2e-8));
    CHECK_THROWS(pll::average_power(t, v, i, 5e-9, 5e-9));
}

TEST_CASE("value at interpolates and refuses times outside") {
    std::vector<double> t{0, 1, 2}, v{0, 10, 30};
    CHECK(pll::value_at(t, v, 1.5) == Approx(20));
    CHECK_THROWS(pll::value_at(t, v, 2.5));
}

TEST_CASE("cubic fit recovers a known tuning curve and solves it") {
    std::vector<double> v{0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4}, f;
    for (double x : v) {
        double d = x - 0.9;
        f.push_back(3.2e9 + 150e6 * d - 20e6 * d * d + 8e6 * d * d * d);
    }
    auto curve = pll::fit_cubic(v, f, 0.9);
    CHECK(curve.c[0] == Approx(3.2e9).epsilon(1e-9));
    CHECK(curve.c[1] == Approx(150e6).epsilon(1e-6));
    CHECK(curve.slope(0.9) == Approx(150e6).epsilon(1e-6));
    CHECK(pll::solve_for(curve, 3.2e9, 0.4, 1.4) == Approx(0.9).margin(1e-9));
    CHECK(pll::solve_for(curve, 3.2e9 + 50e6, 0.4, 1.4) > 0.9);
    CHECK_THROWS(pll::solve_for(curve, 5e9, 0.4, 1.4));
    CHECK_THROWS(pll::fit_cubic({0.4, 0.4, 0.9, 0.9}, {1, 2, 3, 4}, 0.9));
}

TEST_CASE("templates fill every key and refuse unknown or unclosed ones") {
    CHECK(pll::fill_template("a {{X}} b {{Y}}", {{"X", "1"}, {"Y", "2"}}) == "a 1 b 2");
    CHECK_THROWS(pll::fill_template("a {{Z}}", {{"X", "1"}}));
    CHECK_THROWS(pll::fill_template("a {{X", {{"X", "1"}}));
}

TEST_CASE("printed figures are read and conflicts refused") {
    auto figures = pll::printed_figures("title\nfreq_hz = 3.2e9\n  vctrl_cap_f=1.5e-12\nnot = a number\n");
    CHECK(figures.at("freq_hz") == Approx(3.2e9));
    CHECK(figures.at("vctrl_cap_f") == Approx(1.5e-12));
    CHECK(figures.count("not") == 0);
    CHECK_THROWS(pll::printed_figures("x = 1\nx = 2\n"));
}

TEST_CASE("an ngspice log is clean only without errors, failed measures or aborts") {
    CHECK(pll::clean_log("Circuit: x\nfreq_hz = 3.2e9\n"));
    CHECK(pll::clean_log("Error: 2039.25 out of range for cosh\nfreq_hz = 3.2e9\n"));
    CHECK_FALSE(pll::clean_log("Error: measure  t1  when(WHEN) : out of interval\n"));
    CHECK_FALSE(pll::clean_log(" meas tran t1 when v(n5)=0.9 rise=1 failed!\n"));
    CHECK_FALSE(pll::clean_log("tran simulation(s) aborted\n"));
    CHECK_FALSE(pll::clean_log("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"));
    CHECK_FALSE(pll::clean_log("Error: incomplete or empty netlist\n"));
}

TEST_CASE("high time of known pulses, and not of their complement") {
    std::vector<double> t, up, down;
    for (int k = 0; k <= 4000; ++k) {
        double time = k * 5e-12;
        t.push_back(time);
        double phase = std::fmod(time, 10e-9);
        up.push_back(phase < 300e-12 ? 1.8 : 0.0);
        down.push_back(phase < 200e-12 ? 1.8 : 0.0);
    }
    // two whole cycles of 0.3 ns and 0.2 ns pulses, edges one step wide
    double up_time = pll::high_time(t, up, 0.9, 0, 20e-9 - 1e-12);
    double down_time = pll::high_time(t, down, 0.9, 0, 20e-9 - 1e-12);
    CHECK(up_time == Approx(0.6e-9).margin(12e-12));
    CHECK(down_time == Approx(0.4e-9).margin(12e-12));
    CHECK(up_time - down_time > 0);
    CHECK_THROWS(pll::high_time(t, up, 0.9, 0, 30e-9));
}

TEST_CASE("filter charge of a known pump pulse train, either way round") {
    // 200 uA for 0.5 ns in each of 4 cycles into 3 pF on vctrl, 11k and 80 pF behind it,
    // stepped by hand with 1 ps steps: 0.4 pC in all
    const double current = 200e-6, c_node = 3e-12, c_zero = 80e-12, r = 11e3, dt = 1e-12;
    for (double sign : {1.0, -1.0}) {
        std::vector<double> t, vctrl, zero;
        double v = 0.9, vz = 0.9;
        for (int k = 0; k <= 40000; ++k) {
            double time = k * dt;
            t.push_back(time);
            vctrl.push_back(v);
            zero.push_back(vz);
            double pump = std::fmod(time, 10e-9) < 0.5e-9 ? sign * current : 0.0;
            double through = (v - vz) / r;
            v += dt * (pump - through) / c_node;
            vz += dt * through / c_zero;
        }
        double charge = pll::filter_charge(t, vctrl, zero, c_node, c_zero, 0, 40e-9);
        CHECK(charge == Approx(sign * 0.4e-12).epsilon(0.01));
        // vctrl's own capacitance holds only about half of it 10 ns after the last pulse
        double node_only = c_node * (vctrl.back() - vctrl.front());
        CHECK(std::fabs(node_only) < 0.6 * std::fabs(charge));
    }
}

TEST_CASE("filter charge refuses uneven records, a bad window or a missing capacitance") {
    std::vector<double> t{0, 1e-9, 2e-9}, v{0.9, 0.91, 0.92}, short_zero{0.9, 0.9};
    CHECK_THROWS(pll::filter_charge(t, v, short_zero, 3e-12, 80e-12, 0, 2e-9));
    CHECK_THROWS(pll::filter_charge(t, v, v, 3e-12, 80e-12, 2e-9, 1e-9));
    CHECK_THROWS(pll::filter_charge(t, v, v, 3e-12, 80e-12, 0, 3e-9));
    CHECK_THROWS(pll::filter_charge(t, v, v, 0, 80e-12, 0, 2e-9));
}
