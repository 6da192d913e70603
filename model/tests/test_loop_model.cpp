#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <random>
#include <cmath>
#include <vector>

#include "made_up_table.hpp"
#include "loop.hpp"
#include "spectrum.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

pll::loop::FixedRun settled_run(const pll::loop::Parameters& p, long cycles) {
    pll::loop::FixedRun run;
    run.start.vctrl = run.start.vctrl_zero = p.lock_vctrl;
    run.cycles = cycles;
    return run;
}

double mean_error(const std::vector<pll::loop::CycleRecord>& records, std::size_t from) {
    double sum = 0;
    for (std::size_t i = from; i < records.size(); ++i) sum += records[i].error;
    return sum / static_cast<double>(records.size() - from);
}


}  // namespace

// The event model samples the error at every divider edge and delivers its charge at once, while
// the linear view is continuous in time and is given no delay here. At the nominal loop wcT is
// about 0.1, so the two may part by a few percent of the step while the fast poles act. We allow
// 5% of the step over the first 300 cycles and 1% from cycle 40, where the slow pole alone is left.
TEST_CASE("phase step of the event model follows the linear loop's closed form") {
    auto p = pll::loop::nominal_parameters();
    const double step = 200e-12;
    auto run = settled_run(p, 300);
    run.start.phase_error = step;
    auto records = pll::loop::run_fixed(p, {}, run);
    REQUIRE(records.size() == 300);

    pll::loop::StepResponse linear(p, step, 0);
    double worst = 0, worst_late = 0;
    for (std::size_t i = 0; i < records.size(); ++i) {
        CHECK(records[i].time == Approx(i * 10e-9).margin(1e-15));
        double difference = std::fabs(records[i].error - linear(records[i].time));
        worst = std::max(worst, difference);
        if (i >= 40) worst_late = std::max(worst_late, difference);
    }
    CHECK(records[0].error == Approx(step).margin(1e-15));
    CHECK(worst < 0.05 * step);
    CHECK(worst_late < 0.01 * step);

    // Twice the pump's current would not pass
    auto stronger = p;
    stronger.icp = 2 * p.icp;
    pll::loop::StepResponse wrong(stronger, step, 0);
    double apart = 0;
    for (const auto& record : records) apart = std::max(apart, std::fabs(record.error - wrong(record.time)));
    CHECK(apart > 0.1 * step);
}

TEST_CASE("a table with the linear gain runs as the linear oscillator") {
    auto p = pll::loop::nominal_parameters();
    std::vector<pll::BandCurve> table;
    for (int band = 0; band < 8; ++band) {
        pll::BandCurve curve;
        curve.band = band;
        curve.vctrl = {0.4, 0.9, 1.4};
        for (double v : curve.vctrl) curve.frequency.push_back(3.2e9 + 150e6 * (v - 0.9));
        table.push_back(curve);
    }
    auto run = settled_run(p, 100);
    run.start.phase_error = -150e-12;
    auto linear = pll::loop::run_fixed(p, {}, run);
    auto tabled = pll::loop::run_fixed(p, table, run);
    for (std::size_t i = 0; i < linear.size(); ++i) CHECK(tabled[i].error == Approx(linear[i].error).margin(1e-15));
}

TEST_CASE("pump mismatch and offset current settle at their known static errors") {
    auto p = pll::loop::nominal_parameters();

    // Down 10% weak: Iup tr = Idn (|e| + tr), so the divider leads by tr (1 / 0.9 - 1) = 11.1 ps
    auto weak_down = p;
    weak_down.down_over_up = 0.9;
    auto records = pll::loop::run_fixed(weak_down, {}, settled_run(p, 1500));
    CHECK(mean_error(records, 1400) == Approx(-11.11e-12).margin(0.2e-12));

    // Down 10% strong: Iup (e + tr) = Idn tr, so the divider lags by tr (1.1 - 1) = 10 ps
    auto strong_down = p;
    strong_down.down_over_up = 1.1;
    records = pll::loop::run_fixed(strong_down, {}, settled_run(p, 1500));
    CHECK(mean_error(records, 1400) == Approx(10e-12).margin(0.2e-12));

    // 1 uA into vctrl needs 10 fC of down charge a cycle, 50 ps at 200 uA, so the divider leads
    auto leaking = p;
    leaking.offset_current = 1e-6;
    records = pll::loop::run_fixed(leaking, {}, settled_run(p, 1500));
    CHECK(mean_error(records, 1400) == Approx(-50e-12).margin(0.5e-12));
    CHECK(records[1450].charge == Approx(-10e-15).epsilon(0.02));
}

TEST_CASE("randomized taps: skew and set offsets shift the divider, the ramp jitters it") {
    auto p = pll::loop::nominal_parameters();
    for (int k = 0; k < 8; ++k) p.skews[k] = 15e-12 * k / 7;
    p.odd_offset = 4e-12;
    p.even_offset = -2e-12;

    auto run = settled_run(p, 6000);
    run.randomize = true;
    std::mt19937 generator(3);
    std::uniform_int_distribution<int> tap(0, 7);
    for (int i = 0; i < 6000; ++i) run.taps.push_back(tap(generator));
    auto records = pll::loop::run_fixed(p, {}, run);
    REQUIRE(records[100].randomized);

    // divr = div + skew + offset, so the divider settles ahead by their mean, 7.5 + 1 ps
    double mean = mean_error(records, 1000);
    CHECK(mean == Approx(-8.5e-12).margin(0.3e-12));

    double square = 0;
    for (std::size_t i = 1000; i < records.size(); ++i) square += std::pow(records[i].error - mean, 2);
    double jitter = std::sqrt(square / static_cast<double>(records.size() - 1000));

    // White taps, as the closed form assumes. The set offsets add a tone at fr / 2 that the loop
    // passes as about 0.01 ps.
    CHECK(jitter == Approx(pll::loop::output_jitter(p, 4.910e-12)).epsilon(0.15));
    CHECK(jitter == Approx(1.24e-12).epsilon(0.15));

    for (std::size_t i = 0; i < 50; ++i) CHECK(records[i].tap == run.taps[i]);
}

TEST_CASE("without a tap list the taps are the logic's PRBS from the seed") {
    auto p = pll::loop::nominal_parameters();
    auto run = settled_run(p, 40);
    run.randomize = true;
    run.seed = 0x2c;
    auto records = pll::loop::run_fixed(p, {}, run);
    auto taps = pll::prbs_taps(0x2c, 40);
    for (std::size_t i = 0; i < taps.size(); ++i) {
        CHECK(records[i].tap == taps[i]);
        CHECK(records[i].randomized);
    }
}

// Over one period of the PRBS every tap comes 16 times except tap 0, which comes 15 times, so
// the line at fr keeps 1/127 of its charge: 42.08 dB of rejection.
TEST_CASE("a leaking pump's spur, with the PRBS spreading it and without") {
    auto p = pll::loop::nominal_parameters();
    p.offset_current = 1e-6;
    auto run = settled_run(p, 1016 + 127 * 8);
    run.randomize = true;
    run.start.phase_error = -50e-12;
    auto records = pll::loop::run_fixed(p, {}, run);

    std::vector<double> charges;
    std::vector<int> taps;
    for (std::size_t i = 1016; i < records.size(); ++i) {
        charges.push_back(records[i].charge);
        taps.push_back(records[i].tap);
    }
    std::vector<int> still(taps.size(), 0);
    double tap_step = p.span / p.n;

    // 10 fC a cycle is 2 uA at fr, 6.02 dB over the 1 uA spur of -68.575 dBc
    double current = pll::loop::current_at_reference(charges, still, p.period(), tap_step);
    CHECK(current == Approx(2e-6).epsilon(0.01));
    CHECK(pll::loop::reference_spur_dbc(p, current) == Approx(-62.554).margin(0.1));
    CHECK(pll::loop::spur_rejection_db(charges, taps, p.period(), tap_step) == Approx(20 * std::log10(127.0)).margin(0.5));
}

TEST_CASE("the logic starts the loop from reset to lock on a made-up tuning table") {
    auto p = pll::loop::nominal_parameters();
    pll::loop::StartupRun run;
    run.start.vctrl = run.start.vctrl_zero = 0;
    run.start.phase_error = 3e-9;
    auto result = pll::loop::run_startup(p, made_up_table(), run);

    REQUIRE(result.locked);
    CHECK(result.cycles.back().randomized);
    CHECK_FALSE(result.band_fail);
    CHECK_FALSE(result.trim_fail);

    // 3.2 GHz lies in band 4 at 0.767 V and in band 3 at 1.233 V; the nearer count is band 4
    CHECK(result.codes.band == 4);
    CHECK(result.codes.icp == 20);
    CHECK(result.codes.line >= 63);
    CHECK(result.codes.line <= 64);
    CHECK(result.vctrl > 0.45);
    CHECK(result.vctrl < 1.35);
    CHECK(result.vctrl == Approx(0.9 - 20.0 / 150).margin(0.01));

    auto locked = pll::loop::locked_parameters(p, made_up_table(), result);
    CHECK(locked.icp == Approx(200e-6));
    CHECK(locked.kvco == Approx(150e6).epsilon(1e-6));

    // Calibration runs forced, 256 + 4096 + 4096 cycles at least, before the lock
    CHECK(result.lock_cycle > 8448);
    for (std::size_t i = result.lock_cycle + 20; i < result.cycles.size(); ++i) CHECK(std::fabs(result.cycles[i].error) < 60e-12);
}

TEST_CASE("at a 97.5 MHz reference the logic picks band 3 and a longer line") {
    auto p = pll::loop::nominal_parameters();
    p.fr = 97.5e6;
    pll::loop::StartupRun run;
    auto result = pll::loop::run_startup(p, made_up_table(), run);
    REQUIRE(result.locked);

    // 3.12 GHz: band 3 is 30 MHz off at 0.9 V and band 2 40 MHz, so band 3 at 0.700 V. The line
    // is a period long at code 64 - 256 / 75 = 60.6, and D = 118.2 counts gives Icp code 19.5.
    CHECK(result.codes.band == 3);
    CHECK(result.vctrl == Approx(0.700).margin(0.01));
    CHECK(result.codes.line >= 60);
    CHECK(result.codes.line <= 61);
    CHECK(result.codes.icp >= 19);
    CHECK(result.codes.icp <= 20);
}

TEST_CASE("an early cycle drops rnd_en and keeps the lock") {
    auto p = pll::loop::nominal_parameters();
    pll::loop::StartupRun first;
    first.start.vctrl = first.start.vctrl_zero = 0.9;
    auto reference = pll::loop::run_startup(p, made_up_table(), first);
    REQUIRE(reference.locked);

    pll::loop::StartupRun run = first;
    run.early_cycles.push_back(reference.lock_cycle + 30);
    run.max_cycles = reference.lock_cycle + 80;
    auto result = pll::loop::run_startup(p, made_up_table(), run);
    CHECK_FALSE(result.locked);
    CHECK(result.cycles.back().lock);
    CHECK_FALSE(result.cycles.back().randomized);
}

TEST_CASE("the model refuses what it cannot run") {
    auto p = pll::loop::nominal_parameters();
    auto run = settled_run(p, 10);
    run.taps = {0, 8};
    CHECK_THROWS_WITH(pll::loop::run_fixed(p, {}, run), ContainsSubstring("tap outside"));

    run = settled_run(p, 10);
    run.start.phase_error = 6e-9;
    CHECK_THROWS_WITH(pll::loop::run_fixed(p, {}, run), ContainsSubstring("half a period"));

    auto table = made_up_table();
    table.pop_back();
    CHECK_THROWS_WITH(pll::loop::run_fixed(p, table, settled_run(p, 10)), ContainsSubstring("no band 7"));
    CHECK_THROWS_WITH(pll::loop::run_startup(p, {}, pll::loop::StartupRun{}), ContainsSubstring("tuning table"));

    run = settled_run(p, 0);
    CHECK_THROWS(pll::loop::run_fixed(p, {}, run));
}

// Band 4 alone, 3.2 GHz at 0.9 V and 150 MHz/V, as the loop bench builds it from its fit
std::vector<pll::BandCurve> one_band_table() {
    pll::BandCurve curve;
    curve.band = 4;
    for (int i = 0; i <= 100; ++i) {
        double v = 0.4 + 0.01 * i;
        curve.vctrl.push_back(v);
        curve.frequency.push_back(3.2e9 + 150e6 * (v - 0.9));
    }
    return {curve};
}

pll::loop::WarmStartRun warm_run(double phase_error, long reset_cycles) {
    pll::loop::WarmStartRun run;
    run.start.codes = {4, 16, 46};
    run.start.vctrl = run.start.vctrl_zero = 0.9;
    run.start.phase_error = phase_error;
    run.cycles = 60;
    run.reset_cycles = reset_cycles;
    return run;
}

// Inside the window from the start, win reaches the logic one edge after the first pulse. The
// logic leaves idle on the first edge out of reset, its synchroniser takes two more, and the
// 16th hit raises rnd_en: edge 2 + 17 with two edges in reset.
TEST_CASE("a warm start holds the stored codes and turns the randomizer on after 16 hits") {
    auto p = pll::loop::nominal_parameters();
    auto result = pll::loop::run_warm_start(p, one_band_table(), warm_run(20e-12, 2));
    REQUIRE(result.cycles.size() == 60);
    CHECK(result.randomizer_on == 19);
    CHECK_FALSE(result.cycles[19].randomized);
    CHECK(result.cycles[20].randomized);
    CHECK(result.cycles.back().lock);

    for (const auto& cycle : result.cycles) {
        CHECK(cycle.band == 4);
        CHECK(cycle.icp == 16);
        CHECK(cycle.trim == 46);
    }
    CHECK(result.logic_codes.band == 4);
    CHECK(result.logic_codes.icp == 16);
    CHECK(result.logic_codes.line == 46);

    // the first pulse at code 16, not at the reset code 20
    CHECK(result.cycles[0].charge == Approx(16 * p.icp_per_code * 20e-12).epsilon(0.02));

    // Out of reset at once, the first edge comes before any PFD pulse and sees win low
    auto unheld = pll::loop::run_warm_start(p, one_band_table(), warm_run(20e-12, 0));
    CHECK(unheld.randomizer_on == 18);
}

TEST_CASE("a warm start outside the window follows the step in bypass") {
    auto p = pll::loop::nominal_parameters();
    auto result = pll::loop::run_warm_start(p, one_band_table(), warm_run(300e-12, 2));
    CHECK(result.cycles[0].error == Approx(300e-12).margin(1e-15));
    CHECK(result.cycles[1].error < 300e-12);
    CHECK(result.randomizer_on > 19);
    for (long k = 0; k <= result.randomizer_on; ++k) CHECK_FALSE(result.cycles[k].randomized);
}

TEST_CASE("a warm start refuses codes and tables it cannot run") {
    auto p = pll::loop::nominal_parameters();
    auto run = warm_run(20e-12, 2);
    run.start.codes.band = 3;
    CHECK_THROWS_WITH(pll::loop::run_warm_start(p, one_band_table(), run), ContainsSubstring("no band 3"));
    run = warm_run(20e-12, 2);
    run.start.codes.icp = 32;
    CHECK_THROWS(pll::loop::run_warm_start(p, one_band_table(), run));
    CHECK_THROWS(pll::loop::run_warm_start(p, {}, warm_run(20e-12, 2)));
}
