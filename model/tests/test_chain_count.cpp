#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <stdexcept>

#include "benches.hpp"
#include "measure.hpp"

using Catch::Approx;

namespace {

constexpr double pi = 3.141592653589793;
constexpr double tank_hz = 3.2e9;
constexpr double vdd = 1.71;

// A 100 ns chain record: the tank at 3.2 GHz and 0.5 V differential peak, div rising once every
// `ratio` tank cycles, and each spine side swinging from low to high at the tank's rate.
pll::Waveforms chain(int ratio, double p_low, double p_high, double n_low, double n_high) {
    pll::Waveforms w;
    auto& t = w.vectors["time"];
    auto& tp = w.vectors["v(tank_p)"];
    auto& tn = w.vectors["v(tank_n)"];
    auto& div = w.vectors["v(div)"];
    auto& sp = w.vectors["v(xspine.p10)"];
    auto& sn = w.vectors["v(xspine.n10)"];
    for (double time = 0; time <= 100e-9; time += 2e-12) {
        double phase = tank_hz * time;   // tank cycles so far
        double s = std::sin(2 * pi * phase);
        t.push_back(time);
        tp.push_back(0.7 + 0.25 * s);
        tn.push_back(0.7 - 0.25 * s);
        double divided = std::fmod(phase, ratio) / ratio;
        div.push_back(divided > 0.02 && divided < 0.52 ? vdd : 0);
        double high = s > 0 ? 1 : 0;
        sp.push_back(p_low + (p_high - p_low) * high);
        sn.push_back(n_low + (n_high - n_low) * (1 - high));
    }
    return w;
}

}  // namespace

TEST_CASE("cycles per period counts the tank edges inside each divider period") {
    std::vector<double> tank, divider;
    for (int k = 0; k < 200; ++k) tank.push_back(k * 1e-9 / 3.2);
    for (double at : {0.1e-9, 10.1e-9, 20.1e-9, 29.8e-9, 40.1e-9}) divider.push_back(at);
    auto cycles = pll::cycles_per_period(tank, divider, 0);
    REQUIRE(cycles.size() == 4);
    CHECK(cycles[0] == 32);
    CHECK(cycles[1] == 32);
    CHECK(cycles[2] == 31);
    CHECK(cycles[3] == 33);
    // a period that starts before the settling time is left out
    CHECK(pll::cycles_per_period(tank, divider, 5e-9).size() == 3);
}

TEST_CASE("a chain that divides by 32 and swings the spine passes") {
    auto f = pll::chain_figures(chain(32, 0.02, 1.6, 0.02, 1.6), vdd);
    CHECK(f.tank_amplitude == Approx(0.5).epsilon(0.01));
    CHECK(f.tank_hz == Approx(tank_hz).epsilon(1e-3));
    REQUIRE(f.cycles.size() >= 4);
    for (int c : f.cycles) CHECK(c == 32);
    CHECK(f.counts_32);
    CHECK(f.spine_follows);
    CHECK(f.spine_low == Approx(0.02).margin(1e-9));
    CHECK(f.spine_high == Approx(1.6).margin(1e-9));
}

TEST_CASE("a divider that divides by 64 or 31 does not count 32") {
    auto slow = pll::chain_figures(chain(64, 0.02, 1.6, 0.02, 1.6), vdd);
    REQUIRE(!slow.cycles.empty());
    CHECK(slow.cycles.front() == 64);
    CHECK(!slow.counts_32);
    auto short_count = pll::chain_figures(chain(31, 0.02, 1.6, 0.02, 1.6), vdd);
    CHECK(short_count.cycles.front() == 31);
    CHECK(!short_count.counts_32);
}

TEST_CASE("a spine side short of a quarter of the supply fails, either side") {
    auto p_short = pll::chain_figures(chain(32, 0.02, 1.2, 0.02, 1.6), vdd);
    CHECK(!p_short.spine_follows);
    CHECK(p_short.spine_high == Approx(1.2).margin(1e-9));
    auto n_short = pll::chain_figures(chain(32, 0.02, 1.6, 0.5, 1.6), vdd);
    CHECK(!n_short.spine_follows);
    CHECK(n_short.spine_low == Approx(0.5).margin(1e-9));
    // a spine held at a rail
    CHECK(!pll::chain_figures(chain(32, 1.7, 1.7, 0, 0), vdd).spine_follows);
}

TEST_CASE("a chain record with no divider, no oscillation or no spine fails") {
    auto no_div = chain(32, 0.02, 1.6, 0.02, 1.6);
    no_div.vectors.erase("v(div)");
    CHECK_THROWS(pll::chain_figures(no_div, vdd));
    auto no_spine = chain(32, 0.02, 1.6, 0.02, 1.6);
    no_spine.vectors.erase("v(xspine.n10)");
    CHECK_THROWS(pll::chain_figures(no_spine, vdd));
    auto dead = chain(32, 0.02, 1.6, 0.02, 1.6);
    for (auto& v : dead.vectors["v(tank_p)"]) v = 0.7;
    for (auto& v : dead.vectors["v(tank_n)"]) v = 0.7;
    CHECK_THROWS_AS(pll::chain_figures(dead, vdd), std::runtime_error);
    // a divider that never toggles gives no period, and no count of 32
    auto stopped = chain(32, 0.02, 1.6, 0.02, 1.6);
    for (auto& v : stopped.vectors["v(div)"]) v = 0;
    auto f = pll::chain_figures(stopped, vdd);
    CHECK(f.cycles.empty());
    CHECK(!f.counts_32);
}
