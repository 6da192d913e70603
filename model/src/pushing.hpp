// Supply sensitivities of the oscillator and of the timing paths at a corner's lock point
#pragma once
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "raw.hpp"
#include "vco_runs.hpp"

namespace pll {

// Response to a sinusoidal ripple per volt of it, with the rms of what the fit leaves. The
// response is fitted on the supply and on its quadrature, because a self-biased stage follows
// its supply with a lag, and the slope is the magnitude with the sign of the in-phase part.
struct Sensitivity {
    double slope = 0;      // s/V for a delay, Hz/V for a frequency
    double in_phase = 0;   // the part in phase with the supply, same unit
    double lag = 0;        // degrees behind the supply, negative where it leads
    double residual = 0;   // s for a delay, Hz for a frequency
    double delay = 0;      // mean of the paired delays within one input period, s, 0 for a frequency
    std::size_t edges = 0;
    double supply_pp = 0;  // supply swing over the regressed edges, V
};

// Delay from each output edge back to its input edge, regressed on the supply at the middle of
// the delay and on its quadrature at ripple_hz. The input is periodic, so each output edge is paired with the input edge that
// gives the delay nearest the circular mean over one input period. Throws on fewer than
// min_edges pairs, a pairing that falls apart, or a supply that did not ripple.
Sensitivity delay_regression(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                             double input_period, const std::vector<double>& t, const std::vector<double>& supply,
                             double ripple_hz, std::size_t min_edges);

// Frequency of each cycle between successive crossings, regressed on the supply at the middle
// of the cycle, on its quadrature and on time, which takes up a slow drift of the settled point.
Sensitivity frequency_regression(const std::vector<double>& crossings, const std::vector<double>& t,
                                 const std::vector<double>& supply, double ripple_hz, std::size_t min_cycles);

// The regressions on the raw files that the decks of benches/supply write, from `from` on
struct SampledPaths {
    Sensitivity reference, divider;
};
Sensitivity buffer_sensitivity(const Waveforms& waves, double period, double ripple_hz, double from);
SampledPaths sampled_sensitivity(const Waveforms& waves, double period, double reference_period, double vdd,
                                 double ripple_hz, double from);
Sensitivity vco_sensitivity(const Waveforms& waves, double ripple_hz, double from);

// The least and greatest of clk_p and clk_n from `from` on; throws when either is missing or no
// point lies there
BufferSwing buffer_swing(const Waveforms& waves, double from);

// Extra copies of the bypass's slow inverter between the reference buffer and the randomizer's
// reference input in benches/supply/sampled.sp, on the rippled supply. Only an even count keeps
// the reference's polarity, so an odd or negative one, or one over max_reference_stages, throws.
struct ReferenceChain {
    std::string lines;   // deck lines, empty for none
    std::string input;   // the node that feeds the randomizer's reference input
};
constexpr int max_reference_stages = 16;
ReferenceChain reference_chain(int stages);

struct PushingOptions {
    double step = 4e-12;
    int reference_stages = 0;
    bool chain_given = false;   // print the chain's figures
};
// Throws on an unknown option, a missing or garbled value, or one out of range
PushingOptions pushing_options(const std::vector<std::string>& options);

struct Pushing {
    Sensitivity vco, buffer, reference, divider;
    int reference_stages = 0;
    double vctrl = 0, frequency = 0, swing = 0;                  // the settled oscillator point
    double point_cpu = 0, vco_cpu = 0, buffer_cpu = 0, sampled_cpu = 0;
    bool point_warm = false;
    int point_attempts = 0;
    double step = 0, ripple_pp = 0;
    double vco_ripple_hz = 0, buffer_ripple_hz = 0, sampled_ripple_hz = 0;
};

// Settles the oscillator at the corner's stored band and vctrl (20 mV off it when that point
// fails), then runs the three ripple decks in parallel. step is the tank decks' maximum step.
// Whether the oscillator point at the stored codes starts with gmin raised. At ff its plain start
// runs into a varactor's cosh out of range after gmin and source stepping fail, at about 100 CPU s,
// and the retry at gmin 1e-11 is the point the decks take. Throws on an unknown corner.
bool lock_point_gmin_first(const std::string& corner);

// warm holds WARM_START lines of benches/loop/vco_point.sp for the oscillator point, empty for a
// start from the operating point.
Pushing pushing(const Corner& corner, double step = 4e-12, int reference_stages = 0, const std::string& warm = "");

// A settled oscillator point as the tank deck starts from it: its .ic terms from the printed
// start_ values and its start option
struct PushingStart {
    double vctrl = 0, frequency = 0, swing = 0, common_mode = 0, cpu = 0;
    std::string start_ic, start_option;
    int attempts = 0;
    bool warm = false;
};

// From the figures of a run of benches/loop/vco_point.sp at vctrl. Throws when the point did not
// settle, a figure is missing, a start value names no known node or there is none.
PushingStart pushing_start(const std::map<std::string, double>& figures, double vctrl, bool gmin, double cpu,
                           const std::string& folder);

int pushing_bench(const std::vector<std::string>& options);

}  // namespace pll
