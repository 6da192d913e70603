// Tap skew of the randomizer at the PFD with ripple on the randomizer's supply
#pragma once
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "raw.hpp"

namespace pll {

// Cycle 0 is a warm-up whose pair hangs on the operating point's register states.
struct RippleCycles {
    std::vector<int> taps;
    std::vector<double> starts;   // rising edges of the reference source
    double stop = 0;
};

RippleCycles ripple_cycles();

struct RipplePair {
    int tap = 0;
    double ref = 0, div = 0, refr = 0, divr = 0;
};

// One refr and one divr edge from each measured cycle, at most 0.35 ns apart, inside a window
// 1 to 5 ns after the cycle's reference edge plus its tap's slots. Throws on a missing vector,
// a missing or extra edge, or a pair that has come apart.
std::vector<RipplePair> read_ripple_pairs(const RippleCycles& cycles, const Waveforms& waves, double vdd);

// The line's span from tap 0 to tap 8 in the first measured cycle
double ripple_line_span(const RippleCycles& cycles, const Waveforms& waves, double vdd);

// Amplitude of a sin(phase + psi) response from its values at phase 0 and 90 degrees
double quadrature_amplitude(double in_phase, double quadrature);

// pp skew at target_ripple from the deviations at 0 and 90 degrees measured with run_ripple, both
// ripples pp, on a linear response. Throws on a ripple that is not a positive number.
double scaled_peak_to_peak(double in_phase, double quadrature, double run_ripple, double target_ripple);

// Largest less smallest; throws on fewer than two values or one that is not finite.
double peak_to_peak(const std::vector<double>& values);

// Series resistor and shunt capacitor between the rippled node and the randomizer's pin. The
// default has neither, and the randomizer sits on the rippled node as in the product.
struct SupplyFilter {
    double resistance = 0, capacitance = 0;
    bool present() const { return resistance > 0; }
};

// "OHMS,PF", 0.5 to 1000 ohm and 1 to 5000 pF. Throws on a missing or garbled value.
SupplyFilter parse_supply_filter(const std::string& text);

// Kit devices for the filter: a 48 ohm/sq poly resistor 10 um wide and 30 um MIM tiles
struct FilterLayout {
    double resistor_length_um = 0;
    int capacitor_tiles = 0;
    double capacitor_area_mm2 = 0;
};

FilterLayout filter_layout(const SupplyFilter& filter);

// Template keys for the deck; with no filter the randomizer's pin is vddr itself.
std::map<std::string, std::string> supply_filter_keys(const SupplyFilter& filter);

struct RippleRun {
    std::string name;
    double frequency = 0, phase_degrees = 0, amplitude = 0;
    double head_current = 0, foot_current = 0;   // bias diodes at the run's first point
    double nbias = 0, pbias = 0, span = 0;
    double filter_drop = 0;   // time average of v(vddr) - v(vddr_f)
    double cpu_seconds = 0;
    bool held = false, shunt = true, transient = false;
    std::vector<RipplePair> pairs;
};

struct TapRipple {
    int tap = 0;
    double frequency = 0;
    double static_skew = 0, in_phase = 0, quadrature = 0;   // deviations at the run's ripple
    double peak_to_peak = 0;                                // skew at the PFD scaled to 20 mV pp
};

struct RandomizerRipple {
    double step = 0, ripple = 0;   // ripple pp of the runs
    SupplyFilter filter;
    std::vector<RippleRun> runs;
    std::vector<TapRipple> taps;
};

constexpr double default_step = 20e-12, default_ripple = 100e-3;

// ngspice's own operating point sequence with its 10 us transient start, as an optran line for a
// deck of the randomizer with the PFD and pump. At ff its gmin stepping fails every time and
// source stepping then fails as well, so it is skipped there and the transient start follows
// source stepping at once. Throws on an unknown corner.
std::string full_start_optran(const std::string& corner);

// The static run, then the four ripple runs from its operating point. The ripple is run at
// `ripple` pp and the skew scaled linearly to 20 mV pp, because at 20 mV the step error of the
// separate runs outweighs the skew. Throws when a run fails or any run's bias started in its
// slow state.
RandomizerRipple randomizer_ripple(const Corner& corner, double step = default_step, double ripple = default_ripple,
                                   const SupplyFilter& filter = {});

int randomizer_ripple_bench(const std::vector<std::string>& options);

}  // namespace pll
