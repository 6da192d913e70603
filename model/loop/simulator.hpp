// Event-driven loop model around the Verilated logic or with fixed codes
#pragma once
#include <functional>
#include <vector>

#include "parameters.hpp"
#include "tuning.hpp"

namespace pll::loop {

class Logic;

struct Codes {
    int band = 4;
    int icp = design_icp_code;
    int line = 64;   // {coarse, trim}
};

// One reference cycle. error is the divider edge minus the reference edge, before the randomizer,
// wrapped into half a period, and charge is the net charge of the PFD pulse that the cycle's
// edges started (the pump's offset current excluded).
struct CycleRecord {
    double time = 0, error = 0, vctrl = 0, charge = 0;
    int tap = 0;
    bool randomized = false, lock = false, window = false;
    int band = 0, icp = 0, trim = 0;
    int state = -1;   // sequencer state, -1 without the logic
};

struct StartState {
    Codes codes;
    double vctrl = 0.9;         // on Cp
    double vctrl_zero = 0.9;    // on Cz
    double phase_error = 0;     // first divider edge after the first reference edge at t = 0
};

struct FixedRun {
    StartState start;
    long cycles = 200;
    bool randomize = false;
    std::vector<int> taps;      // repeated; the PRBS from seed when empty
    unsigned seed = 0x5b;
    double pump_current = 0;    // up current in A; codes.icp x icp_per_code when 0
};

// From its cycle on, every reference edge falls later by shift (the steps add up)
struct PhaseStep {
    long cycle = 0;
    double shift = 0;
};

struct StartupRun {
    StartState start;           // codes are the logic's own
    long max_cycles = 20000;
    long cycles_after_lock = 100;
    std::vector<long> lost_cycles, early_cycles;   // reference cycles with the input pulsed high
    std::vector<PhaseStep> reference_steps;

    // Called at every reference edge before the logic takes it, to read and write its registers
    std::function<void(long cycle, Logic& logic)> port;
};

struct StartupResult {
    bool locked = false;        // lock and rnd_en both high
    long lock_cycle = -1;
    Codes codes;                // in use at the last cycle
    bool band_fail = false, trim_fail = false;
    double vctrl = 0;           // mean over the cycles after lock, or the last cycle's
    std::vector<CycleRecord> cycles;
};

// A warm start as the settling run makes it: warm_start high from reset, rst_n low over the first
// reset_cycles reference edges, and the loop on the start's codes from the first cycle.
struct WarmStartRun {
    StartState start;
    long cycles = 200;
    long reset_cycles = 2;
};

struct WarmStartResult {
    std::vector<CycleRecord> cycles;
    long randomizer_on = -1;    // reference edge at which rnd_en rose, -1 when it stayed low
    Codes logic_codes;          // the logic's own codes after the last edge
};

// One tone of supply ripple, v(t) = amplitude sin(2 pi frequency t + phase), and what it moves.
// The oscillator's frequency rises by vco_hz_per_v v(t). A reference edge reaches the PFD
// reference_s_per_v v(t) later and a divider edge divider_s_per_v v(t) later, each with v taken
// at the edge that makes it. On randomized cycles divr also moves skew_amplitude sin(2 pi
// frequency t + phase) against refr, with t the cycle's reference edge.
struct Ripple {
    double amplitude = 0;   // V peak, no ripple when 0
    double frequency = 0;   // Hz
    double phase = 0;       // rad
    double vco_hz_per_v = 0, reference_s_per_v = 0, divider_s_per_v = 0;
    double skew_amplitude = 0;   // s peak
    double value(double t) const;
};

struct RippleRun {
    FixedRun fixed;
    Ripple ripple;
    long edges_from = 0;   // reference cycle from whose edge on the oscillator's edges are kept
};

struct RippleResult {
    std::vector<CycleRecord> cycles;
    std::vector<double> edges;   // oscillator edges from edges_from's reference edge to the run's end
    long evaluations = 0;        // points at which the oscillator's frequency was taken
};

// Every time is counted from the first reference edge, and the reference edges fall at whole
// periods. With rnd_en high both edges of a cycle leave the line after tap x span / n, and the
// divider's edge also after the tap's skew and its set's offset (odd or even cycle), so skews and
// offsets are the divider's delay against the reference's at that tap and set. While trim_mode is
// high the line passes no pair, so the pump is idle. Under force_level vctrl sits at 0.6, 0.9 or
// 1.2 V on both capacitors.
//
// With an empty table the VCO is linear: N fr at lock_vctrl and kvco about it, in every band.
std::vector<CycleRecord> run_fixed(const Parameters& p, const std::vector<BandCurve>& table, const FixedRun& run);
// run_fixed with supply ripple, which also keeps the oscillator's edges
RippleResult run_ripple(const Parameters& p, const std::vector<BandCurve>& table, const RippleRun& run);
StartupResult run_startup(const Parameters& p, const std::vector<BandCurve>& table, const StartupRun& run);

// The table needs only the start's band. The pin's warm start loads the override registers on
// its first edge, before a write can reach them, so the logic is given the codes on the next
// three edges with every override set, and the loop's blocks take them from the first cycle, as
// the settling run's buffers give them.
WarmStartResult run_warm_start(const Parameters& p, const std::vector<BandCurve>& table, const WarmStartRun& run);

// Output frequency of a band at v, linear along a table's end segments beyond its ends
double vco_frequency(const Parameters& p, const std::vector<BandCurve>& table, int band, double v);

// Kvco of a band at v, from the frequencies 5 mV either side
double vco_gain(const Parameters& p, const std::vector<BandCurve>& table, int band, double v);

// The parameters of the linear view at a start-up's lock: Icp of the chosen code and Kvco of the
// chosen band at the lock vctrl. Throws when the run did not lock.
Parameters locked_parameters(const Parameters& p, const std::vector<BandCurve>& table, const StartupResult& result);

}  // namespace pll::loop
