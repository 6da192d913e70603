// Figures of the loop model from the schematic runs: lock point, pump per code, filter parts,
// the line's span per code, and the inputs file that the model reads
#pragma once
#include <complex>
#include <limits>
#include <string>
#include <vector>

#include "tuning.hpp"

namespace pll {

// Throws unless every band rises with vctrl and lies above the band below it at every point.
void check_monotonic(const std::vector<BandCurve>& table);

struct LockPoint {
    int band = -1;
    double vctrl = 0, kvco = 0;
};

// The band that the logic's search keeps (the one whose frequency at centre lies nearest the
// target), the vctrl where it reaches the target, and its slope there as a central difference
// over step. Throws when that band does not reach the target inside its curve.
LockPoint lock_point(const std::vector<BandCurve>& table, double target, double centre, double step);

// Linear interpolation over points in rising order; throws outside them.
double window_value(const std::vector<double>& x, const std::vector<double>& y, double at);

// Least-squares current per code through the origin, as the model scales Icp by the code.
// Throws on fewer than two distinct codes or a current that is not positive.
double current_per_code(const std::vector<int>& codes, const std::vector<double>& currents);

struct RatioRange {
    double least = 0, greatest = 0;
};

// Least and greatest of down over up; throws on unequal lengths or a current that is not positive.
RatioRange down_over_up_range(const std::vector<double>& up, const std::vector<double>& down);

struct RangeWorst {
    double worst = 0, least = 0, greatest = 0;
};

// The value with the least margin to either limit of low to high, negative when outside, with the
// least and greatest beside it. low may be -infinity for a figure with an upper limit alone.
// Throws on no values or one that is not finite.
RangeWorst worst_in_range(const std::vector<double>& values, double low, double high);

struct FilterParts {
    double resistance = 0, zero_capacitance = 0, shunt_capacitance = 0;
};

// R, Cz and Cp of a series R-Cz branch beside Cp from the admittance at a low frequency, where
// Cz dominates, and a high one, where R and Cp do. Throws when the parts come out not positive.
FilterParts filter_parts(double low_hz, std::complex<double> low_admittance, double high_hz,
                         std::complex<double> high_admittance);

// Span change per code from the codes either side of the stored one; throws unless the span
// falls as the code rises.
double span_per_code(double span_below, double span, double span_above);

// Every figure of the model's inputs file in SI units. A figure left unset stays NaN, so
// model_inputs_text refuses it.
struct ModelInputs {
    static constexpr double unset = std::numeric_limits<double>::quiet_NaN();
    double fr = unset, divide_ratio = unset, taps = unset;
    double icp_per_code = unset, down_over_up = unset, offset_current = unset;
    double resistance = unset, zero_capacitance = unset, shunt_capacitance = unset;
    double kvco = unset, span = unset, span_code = unset, span_per_code = unset;
};

// The file's "name = value" lines; throws on a figure that is not finite.
std::string model_inputs_text(const ModelInputs& inputs);

}  // namespace pll
