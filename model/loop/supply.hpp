// Supply-induced jitter: the event model under supply ripple, from block sensitivities
#pragma once
#include <istream>
#include <string>
#include <vector>

#include "parameters.hpp"
#include "simulator.hpp"
#include "tuning.hpp"

namespace pll::loop {

struct RipplePoint {
    double frequency = 0, skew_pp = 0;   // Hz, s pp of tap skew at the PFD for the ripple
};

struct SupplySensitivities {
    double ripple_pp = 0.02;          // V pp on the 1.8 V supply
    double vco_hz_per_v = 0;          // oscillator pushing at the lock point
    double reference_s_per_v = 0;     // reference path edge delay to the PFD
    double divider_s_per_v = 0;       // clock buffer, spine and div32 edge delay to the PFD
    double buffer_s_per_v = 0;        // clock buffer and spine delay to the output
    std::vector<RipplePoint> randomizer;   // measured at 10 MHz and fr - 1 MHz, worst of taps 3 and 7
};

// Linear in frequency between the measured points and held beyond them, 0 without points
double randomizer_skew_pp(const std::vector<RipplePoint>& points, double frequency);

// A loop at its lock point. The parameters are those of its linear view there (Icp of the code,
// Kvco of the band at the lock vctrl), and the start is the lock itself.
struct LockPoint {
    Parameters parameters;
    std::vector<BandCurve> table;   // empty for the linear oscillator
    StartState start;
    double pump_current = 0;        // codes.icp x icp_per_code when 0
};

// The linear oscillator at reference fr: vctrl at lock_vctrl, no phase error, the pump at icp
LockPoint linear_lock(const Parameters& p, double fr);

// Counts of one ripple run. The loop settles over 12 time constants of its slowest closed-loop
// pole, and the TIE is read over whole PRBS periods (127 cycles) that hold at least two periods
// of the ripple's alias at fr (one PRBS period when the alias is at DC).
long settle_cycles(const Parameters& p);
long read_cycles(const Parameters& p, double frequency);

struct SupplyPoint {
    double reference = 0, frequency = 0;   // Hz
    double jitter_pp = 0;                  // s, output TIE pp, the larger of the two ripple phases
    double phase = 0;                      // rad, ripple phase of the larger
    long cycles = 0, evaluations = 0;      // both phases together
    bool peak_alias = false;               // the point placed by peak_alias_frequency
};

// Output TIE pp for one ripple tone at one phase, randomized with the PRBS taps from the
// logic's seed. The randomizer's skew moves divr against refr in the sense that adds to
// reference_s_per_v - divider_s_per_v. Each output edge is the oscillator's edge delayed by buffer_s_per_v v(t), and it
// is held against an ideal clock at N fr. Throws when the window does not hold N edges a cycle.
SupplyPoint supply_tie(const LockPoint& lock, const SupplySensitivities& s, double frequency, double phase);

// The larger of the ripple at 0 and at 90 degrees
SupplyPoint supply_point(const LockPoint& lock, const SupplySensitivities& s, double frequency);

// The first point of the largest jitter. Throws when there is none or a figure is not finite.
SupplyPoint worst_point(const std::vector<SupplyPoint>& points);

// the ripple range of the supply row
constexpr double ripple_lowest = 10e6, ripple_highest = 100e6;

// 10 to 100 MHz in 10 MHz steps, and 99 MHz
std::vector<double> sweep_frequencies();

// fr less the loop's peak frequency, or 1 MHz below fr where the loop has no peaking, and never
// above 100 MHz
double peak_alias_frequency(const Parameters& p);

struct SupplySweep {
    std::vector<SupplyPoint> points;
    SupplyPoint worst;
    long cycles = 0, evaluations = 0;
};

// The sweep at the 100 MHz lock, the peak alias at the 97.5 and 102.5 MHz locks, and 100 MHz at
// the 102.5 MHz lock
SupplySweep supply_sweep(const LockPoint& at_100, const LockPoint& at_97p5, const LockPoint& at_102p5,
                         const SupplySensitivities& s);
SupplySweep supply_sweep(const Parameters& p, const SupplySensitivities& s);

// A generous ceiling on the CPU time of one frequency evaluation, for bounding a sweep's cost by count
constexpr double evaluation_cpu_ceiling = 1e-6;

// Reads `name = value` lines, `#` starting a comment. Every field is required, and randomizer is
// a list of `frequency skew_pp` pairs in ascending frequency. Throws, naming the source and the
// line, on a missing, unknown or repeated name, a garbled number, an odd count or a bad value.
SupplySensitivities parse_sensitivities(std::istream& input, const std::string& source);
SupplySensitivities read_sensitivities(const std::string& path);

void check_sensitivities(const SupplySensitivities& s);

}  // namespace pll::loop
