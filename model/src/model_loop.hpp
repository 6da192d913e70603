// The loop model on one corner's measured figures: the logic's start-up and the reference spur in lock
#pragma once
#include <vector>

#include "parameters.hpp"
#include "simulator.hpp"
#include "tuning.hpp"

namespace pll {

struct ModelLock {
    double fr = 0;
    loop::Codes codes;
    long lock_cycle = -1;
    double vctrl = 0;                 // mean over the cycles after lock
    double kvco = 0, icp = 0;         // Hz/V and A at lock
    double bandwidth = 0, peaking_db = 0;
    loop::Parameters locked;          // the linear view's parameters at lock
};

// The logic's start-up from reset at fr with vctrl at 0 V, and the linear view at its lock. The
// view's sampling delay is half a reference period and its randomizer delay the mean tap delay of
// the line at the chosen trim code. Throws when the loop does not lock or a flag is raised.
ModelLock model_lock(const loop::Parameters& measured, const std::vector<BandCurve>& table, double fr);

// Both spur runs settle over 16 periods of the PRBS and are read over the next 16
constexpr long prbs_period = 127;
constexpr long spur_settle_cycles = 16 * prbs_period;
constexpr long spur_read_cycles = 16 * prbs_period;

struct ModelSpurs {
    double vctrl = 0;                  // where the chosen band runs at N fr
    double static_error = 0;           // start error that balances mismatch and offset current
    double current_off = 0, current_on = 0;   // the pump current's line at fr, A
    double spur_off_dbc = 0, spur_on_dbc = 0, rejection_db = 0;
};

// Two runs at the lock's codes, started at the band's own lock vctrl, one in bypass and one with
// the PRBS taps from the logic's seed. Each spur is read from the run's per-cycle charges and taps.
ModelSpurs model_spurs(const ModelLock& lock, const std::vector<BandCurve>& table);

}  // namespace pll
