// Offset of the PFD and pump at the stored Icp code, read at given control voltages
#pragma once
#include <string>
#include <vector>

#include "bench.hpp"

namespace pll {

// The output frequencies at which the loop is held in lock, and the control window
const std::vector<double> lock_frequencies{3.12e9, 3.2e9, 3.28e9};
constexpr double vctrl_lowest = 0.4, vctrl_highest = 1.4;

// The offset is t(refr) - t(divr) at which the pump's net charge per correction is zero. It
// has the sign of the tap skew, so an offset and a skew of one sign add at the PFD.
struct PumpOffsets {
    std::vector<double> vctrl, offset;        // V, s
    std::vector<double> up, down;             // A, the pump's static currents at each vctrl
    std::vector<double> charge;               // C, net charge of the first measured cycle (no spacing)
    std::vector<double> slope;                // A, charge per spacing about the zero
    std::vector<double> drift;                // V, vctrl's largest move in the measured cycles
    double worst = 0, cpu = 0;                // offset of largest magnitude with its sign, CPU s
    double step = 0;                          // maximum step of the transient
};

// The zero of the charge against t(divr) - t(refr), interpolated between the two measured
// spacings that bracket it. Throws on uneven or non-finite lists, a charge that does not rise
// with the spacing, or a charge of one sign throughout.
struct ChargeZero {
    double spacing = 0, slope = 0;   // s, A
};
ChargeZero zero_charge(const std::vector<double>& spacing, const std::vector<double>& charge);

// Checks that the lists match and hold finite values, and picks the worst
PumpOffsets summarize_pump_offsets(const std::vector<double>& vctrl, const std::vector<double>& offset);

struct LockVctrl {
    double hz = 0, wanted = 0, vctrl = 0;   // wanted is the straight line's vctrl before clamping
    bool clamped = false;
};

// Each lock frequency on a straight line through a settled point of the sample's own oscillator
// with the slope kvco, clamped to the 0.4 to 1.4 V window. Throws on a non-finite input, a
// frequency that is not positive or a Kvco that is not positive.
std::vector<LockVctrl> lock_points(double point_vctrl, double point_hz, double kvco);
std::vector<double> lock_vctrls(double point_vctrl, double point_hz, double kvco);

// 3.12e9 as 3p12ghz
std::string frequency_tag(double hz);

// The decks of benches/phase at the stored Icp code, one transient and one set of operating
// points for all of vctrl
std::string pump_offset_deck(const Corner& corner, int icp_code, const std::vector<double>& vctrl, double step);
std::string pump_current_deck(const Corner& corner, int icp_code, const std::vector<double>& vctrl);

// Offsets from the two runs' results: pump_<k>.raw in offset_folder and the printed currents
PumpOffsets read_pump_offsets(const std::string& offset_folder, const std::string& current_log, const std::string& current_folder,
                              const std::vector<double>& vctrl, double vdd);

// Both decks at the corner, in folders pump_offsets (or with a suffix) under the run folder
PumpOffsets pump_offsets(const Corner& corner, const StoredCodes& codes, const std::vector<double>& vctrl, double step = 20e-12,
                         const std::string& suffix = "");

int pump_offsets_bench(const std::vector<std::string>& options);

}  // namespace pll
