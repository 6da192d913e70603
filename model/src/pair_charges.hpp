// Pump charge of each randomizer pair and the reference line that the PRBS composes from them
#pragma once
#include <complex>
#include <string>
#include <utility>
#include <vector>

#include "tap_skews.hpp"

namespace pll {

constexpr unsigned prbs_seed = 0x5b;   // LFSR_SEED of pll_ctrl
constexpr std::size_t prbs_length = 127;

// Cvco of benches/phase/tap_skew.sp, the varactors' stand-in on vctrl
constexpr double tap_skew_vco_load = 1.2e-12;

// Net charge into the filter over a window and the window's component at a frequency about an
// origin, the integral of i(t) exp(-j 2 pi f (t - origin)) dt.
struct PairLine {
    double charge = 0;
    std::complex<double> coefficient;
};

// From the charge that the filter holds, q(t) with any offset, linear between samples. The
// current is never differentiated, because q enters by parts. Throws on a garbled record, a
// window outside it or a frequency that is not positive.
PairLine pair_line(const std::vector<double>& t, const std::vector<double>& charge, double from, double to, double origin,
                   double frequency);

struct PairCharge {
    int tap = -1, set = -1;
    double charge = 0;
    std::complex<double> coefficient;       // at fr about the pair's reference edge
    double refr_delay = 0, divr_delay = 0;  // after the reference edge
    double span = 0;                        // the line's span in the run that measured the pair
};

// The shunt capacitance on vctrl (the filter's Cp, the varactors' stand-in and the wire) and the
// zero capacitor, which together hold the charge that the pump has put into the filter
struct FilterCharge {
    double vctrl_capacitance = 0, zero_capacitance = 0;
};

// Each pair's window runs from halfway to the previous refr edge to halfway to the next, at most
// this far either side of its own refr edge.
constexpr double pair_reach = 2e-9;

// Pairs of the tap-skew runs already measured by tap_skews() with the same options, read again
// from their raw files. Throws when a run's file, a node or a pair is missing.
std::vector<PairCharge> pair_charges(const TapSkews& skews, const TapSkewOptions& options, double vdd,
                                     const FilterCharge& filter, double reference_hz);

// The pump's currents, both positive, with which the loop nulls the mean net charge
struct PumpCurrents {
    double up = 0, down = 0;
};

struct ComposedLine {
    double amplitude = 0;     // peak of the pump current's component at fr, A
    double mean_charge = 0;   // net charge a cycle before the loop's correction
    double shift = 0;         // the common shift of the leading edge that nulls it, s
};

// Every cycle of `cycles` (tap, set) takes its pair's measured charge, moved by tap x (span -
// the pair's span) / 8. With null_mean each cycle also gets the pulse that a common phase shift
// adds, a down pulse before divr for a net up charge and an up pulse before refr for a net down
// charge, each of the mean's charge at the pump's current. Throws on a missing pair, a tap out of
// range, an empty list or a span or current that is not positive.
ComposedLine compose_line(const std::vector<PairCharge>& pairs, const std::vector<std::pair<int, int>>& cycles, double span,
                          const PumpCurrents& pump, double reference_hz, bool null_mean);

// Cycles of a tap sequence with the sets alternating from set A, over two periods when its
// length is odd, so every position is served by both sets.
std::vector<std::pair<int, int>> alternating_cycles(const std::vector<int>& taps);

}  // namespace pll
