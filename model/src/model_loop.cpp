#include "model_loop.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "linear.hpp"
#include "spurs.hpp"

namespace pll {

namespace {

// LFSR_SEED of pll_ctrl
constexpr unsigned logic_seed = 0x5b;

std::string megahertz(double hz) {
    char text[32];
    std::snprintf(text, sizeof text, "%g MHz", hz * 1e-6);
    return text;
}

// vctrl at which a band runs at N fr, by bisection over the supply
double band_lock_vctrl(const loop::Parameters& p, const std::vector<BandCurve>& table, int band) {
    double target = p.N * p.fr, low = 0, high = p.vdd;
    if (!(loop::vco_frequency(p, table, band, low) < target && loop::vco_frequency(p, table, band, high) > target))
        throw std::runtime_error("model spurs: band " + std::to_string(band) + " does not reach N fr between 0 V and vdd");
    for (int iteration = 0; iteration < 60; ++iteration) {
        double middle = 0.5 * (low + high);
        (loop::vco_frequency(p, table, band, middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

struct Train {
    std::vector<double> charges;
    std::vector<int> taps;
};

Train spur_run(const ModelLock& lock, const std::vector<BandCurve>& table, double vctrl, double error, bool randomize) {
    loop::FixedRun run;
    run.start.codes = lock.codes;
    run.start.vctrl = run.start.vctrl_zero = vctrl;
    run.start.phase_error = error;
    run.cycles = spur_settle_cycles + spur_read_cycles;
    run.randomize = randomize;
    run.seed = logic_seed;
    if (!randomize) run.taps = {0};
    auto records = loop::run_fixed(lock.locked, table, run);

    Train train;
    for (std::size_t i = spur_settle_cycles; i < records.size(); ++i) {
        if (records[i].randomized != randomize) throw std::runtime_error("model spurs: a cycle ran in the other mode");
        train.charges.push_back(records[i].charge);
        train.taps.push_back(randomize ? records[i].tap : 0);
    }
    if (train.charges.size() != static_cast<std::size_t>(spur_read_cycles)) throw std::runtime_error("model spurs: a run ended early");
    return train;
}

}  // namespace

ModelLock model_lock(const loop::Parameters& measured, const std::vector<BandCurve>& table, double fr) {
    auto p = measured;
    p.fr = fr;
    loop::StartupRun run;
    run.start.vctrl = run.start.vctrl_zero = 0;
    run.start.phase_error = 3e-9;
    // A lock comes after about 12000 cycles, and a band failure on the third acquisition timeout
    // after about 60000, so the run is long enough for either.
    run.max_cycles = 80000;
    auto result = loop::run_startup(p, table, run);

    std::string at = "model start-up at " + megahertz(fr);
    if (result.band_fail) throw std::runtime_error(at + ": the logic raised band_fail");
    if (result.trim_fail) throw std::runtime_error(at + ": the logic raised trim_fail");
    if (!result.locked) throw std::runtime_error(at + ": no lock with the randomizer on within " + std::to_string(run.max_cycles) + " cycles");

    ModelLock lock;
    lock.fr = fr;
    lock.codes = result.codes;
    lock.lock_cycle = result.lock_cycle;
    lock.vctrl = result.vctrl;
    lock.locked = loop::locked_parameters(p, table, result);
    lock.locked.sampling_delay = 0.5 * p.period();
    lock.locked.randomizer_delay = 0.5 * (p.n - 1) * p.span_at(result.codes.line) / p.n;
    lock.kvco = lock.locked.kvco;
    lock.icp = lock.locked.icp;
    auto figures = loop::linear_figures(lock.locked);
    lock.bandwidth = figures.bandwidth;
    lock.peaking_db = figures.peaking_db;
    return lock;
}

ModelSpurs model_spurs(const ModelLock& lock, const std::vector<BandCurve>& table) {
    const auto& p = lock.locked;
    ModelSpurs spurs;
    spurs.vctrl = band_lock_vctrl(p, table, lock.codes.band);

    // The net charge a cycle must cancel the offset current. With the divider late by e the up
    // pulse is longer by e, with it early the down pulse is.
    double up = p.icp_per_code * lock.codes.icp, down = up * p.down_over_up;
    double needed = -p.offset_current * p.period() - p.reset_delay * (up - down);
    spurs.static_error = needed / (needed > 0 ? up : down);

    double tap_step = p.span_at(lock.codes.line) / p.n;
    auto off = spur_run(lock, table, spurs.vctrl, spurs.static_error, false);
    auto on = spur_run(lock, table, spurs.vctrl, spurs.static_error, true);
    spurs.current_off = loop::current_at_reference(off.charges, off.taps, p.period(), tap_step);
    spurs.current_on = loop::current_at_reference(on.charges, on.taps, p.period(), tap_step);
    spurs.spur_off_dbc = loop::reference_spur_dbc(p, spurs.current_off);
    spurs.spur_on_dbc = loop::reference_spur_dbc(p, spurs.current_on);
    spurs.rejection_db = spurs.spur_off_dbc - spurs.spur_on_dbc;
    return spurs;
}

}  // namespace pll
