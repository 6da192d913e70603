#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "made_up_table.hpp"
#include "loop.hpp"
#include "model_loop.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {


// A lock at 100 MHz in band 4 with the design codes, as model_lock would leave it
pll::ModelLock nominal_lock(const pll::loop::Parameters& p) {
    pll::ModelLock lock;
    lock.fr = p.fr;
    lock.codes = {4, 20, 64};
    lock.locked = p;
    return lock;
}

}  // namespace

// Kvco is 150 MHz/V and the pump 200 uA, as in the nominal loop, whose view gives 2.583 MHz and
// 0.909 dB with 9.4 ns of delay. Here the delay is 5 ns plus 3.5/8 of the line at the trim code.
TEST_CASE("model lock at 100 MHz: the logic's codes and the linear view at them") {
    auto lock = pll::model_lock(pll::loop::nominal_parameters(), made_up_table(), 100e6);
    CHECK(lock.codes.band == 4);
    CHECK(lock.codes.icp == 20);
    CHECK(lock.codes.line >= 63);
    CHECK(lock.codes.line <= 64);
    CHECK(lock.vctrl == Approx(0.9 - 20.0 / 150).margin(0.01));
    CHECK(lock.kvco == Approx(150e6).epsilon(1e-6));
    CHECK(lock.icp == Approx(200e-6));
    CHECK(lock.locked.sampling_delay == Approx(5e-9));
    CHECK(lock.locked.randomizer_delay == Approx(4.375e-9).epsilon(0.01));
    CHECK(lock.bandwidth == Approx(2.583e6).epsilon(0.005));
    CHECK(lock.peaking_db == Approx(0.909).margin(0.02));
}

TEST_CASE("model lock at 97.5 MHz takes band 3 and a delay of half the longer period") {
    auto lock = pll::model_lock(pll::loop::nominal_parameters(), made_up_table(), 97.5e6);
    CHECK(lock.fr == 97.5e6);
    CHECK(lock.codes.band == 3);
    CHECK(lock.vctrl == Approx(0.700).margin(0.01));
    CHECK(lock.locked.sampling_delay == Approx(0.5 / 97.5e6));
    CHECK(lock.locked.fr == 97.5e6);
}

TEST_CASE("a start-up that raises band_fail makes the model lock fail") {
    // every band 20% fast, so band 0 at 0 V is above 3.2 GHz
    CHECK_THROWS_WITH(pll::model_lock(pll::loop::nominal_parameters(), made_up_table(1.2), 100e6),
                      ContainsSubstring("band_fail"));
}

// A 1 nA leak needs 10 aC of net pump charge a cycle, which is a line of 2 nA at fr, 54 dB under
// the 1 uA spur of -68.575 dBc. Over a whole period of the PRBS tap 0 comes 15 times and the
// others 16, so with a line exactly a period long the spread line keeps 1/127 of it.
TEST_CASE("model spurs of a leaking pump, in bypass and randomized") {
    auto p = pll::loop::nominal_parameters();
    p.offset_current = 1e-9;
    auto spurs = pll::model_spurs(nominal_lock(p), made_up_table());
    CHECK(spurs.vctrl == Approx(0.9 - 20.0 / 150).margin(1e-9));
    CHECK(spurs.static_error == Approx(-0.05e-12).epsilon(1e-6));
    CHECK(spurs.current_off == Approx(2e-9).epsilon(0.01));
    CHECK(spurs.spur_off_dbc == Approx(-68.575 + 20 * std::log10(2e-3)).margin(0.1));
    CHECK(spurs.rejection_db == Approx(20 * std::log10(127.0)).margin(0.5));
    CHECK(spurs.spur_on_dbc == Approx(spurs.spur_off_dbc - spurs.rejection_db));
}

// The runs give the pump's charge a cycle as one number, so a mismatch that the static error
// balances leaves only the leak's line
TEST_CASE("a pump mismatch starts at its static error and leaves the leak's line") {
    auto p = pll::loop::nominal_parameters();
    p.offset_current = 1e-9;
    p.down_over_up = 1.1;
    auto spurs = pll::model_spurs(nominal_lock(p), made_up_table());
    // Iup e = -10 aC + 100 ps x 20 uA, so e = +9.95 ps
    CHECK(spurs.static_error == Approx(9.95e-12).epsilon(1e-6));
    CHECK(spurs.current_off == Approx(2e-9).epsilon(0.02));
    CHECK(spurs.rejection_db > 30);

    p.down_over_up = 0.9;
    spurs = pll::model_spurs(nominal_lock(p), made_up_table());
    // Idn e = -10 aC - 100 ps x 20 uA at 180 uA down
    CHECK(spurs.static_error == Approx(-2.01e-15 / 180e-6).epsilon(1e-6));
}

TEST_CASE("model spurs refuse a band that cannot reach N fr") {
    auto lock = nominal_lock(pll::loop::nominal_parameters());
    lock.codes.band = 0;   // 2.94 GHz at 0.9 V, 3.075 GHz at vdd
    CHECK_THROWS_WITH(pll::model_spurs(lock, made_up_table()), ContainsSubstring("does not reach"));
}
