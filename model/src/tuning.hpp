// Oscillator tuning tables: range, band overlap, slope against the calibrated chord, and the
// tank model that spreads a few settled points over every band
#pragma once
#include <map>
#include <string>
#include <vector>

namespace pll {

// Output frequency of one band at vctrl points in rising order
struct BandCurve {
    int band = 0;
    std::vector<double> vctrl, frequency;
};

// Frequency at v by linear interpolation; throws outside the curve or on a malformed curve.
double frequency_at(const BandCurve& curve, double v);

struct Range {
    double low = 0, high = 0;
    int low_band = -1, high_band = -1;
};

// Lowest and highest frequency over every band of the table; throws on an empty table.
Range frequency_range(const std::vector<BandCurve>& table);

struct Overlap {
    double fraction = 0;   // least over the adjacent pairs
    int lower_band = -1;   // lower band of that pair
};

// Overlap of bands k and k+1: (top of band k at high minus bottom of band k+1 at low) over
// (band k+1 minus band k at centre). The table must hold adjacent bands in rising order.
Overlap least_overlap(const std::vector<BandCurve>& table, double low, double high, double centre);

struct SlopeRatio {
    double least = 0, greatest = 0;
};

// Local slope between neighbouring points over the chord from chord_low to chord_high.
SlopeRatio slope_to_chord(const BandCurve& curve, double chord_low, double chord_high);

// Largest-signal differential tank capacitance against vctrl from the drive run
struct CapacitanceCurve {
    std::vector<double> vctrl, capacitance;
    double gate_max = 0;
};

// Reads cv_points and cv_vctrl_i, cv_cap_i, cv_gate_max_i from a run's figures; throws when one
// is missing, a capacitance is not positive or vctrl does not rise.
CapacitanceCurve read_capacitance(const std::map<std::string, double>& figures);

// A settled transistor point
struct TankPoint {
    int band = 0;
    double vctrl = 0, frequency = 0;
};

// 1/f^2 = 4 pi^2 L (c(v) + extra - (k - centre_band) step), with L the coil's and c(v) the drive
// run's. extra comes from the centre point, step from the two end points by least squares, and
// end_error is each end point's model error in Hz before the table is pinned to it.
struct TankModel {
    double inductance = 0, extra = 0, step = 0;
    int centre_band = 0, low_band = 0, high_band = 0;
    double low_end_error = 0, high_end_error = 0;
    double low_shift = 0, high_shift = 0;   // capacitance that pins the table to each end point
};

TankModel fit_tank(const CapacitanceCurve& curve, double inductance, const TankPoint& centre, const TankPoint& low_end,
                   const TankPoint& high_end);

// Every band on the grid from first to last in steps of step. Each band's 1/f^2 is shifted by
// a share of the end points' model errors that falls linearly to zero at the centre band, so
// the table passes through all three transistor points.
std::vector<BandCurve> tuning_table(const TankModel& model, const CapacitanceCurve& curve, int bands, double first,
                                    double last, double step);

// The smallest amplitude from which every larger one works, with amplitudes in any order; throws
// when the largest one fails or the lists differ in length.
double least_working(const std::vector<double>& amplitudes, const std::vector<bool>& works);

// A need over the least of the settled swings; throws on no swings or a need or swing that is
// not a positive number.
double need_over_least_swing(double need, const std::vector<double>& swings);

// Tuning table file: `band vctrl_v frequency_ghz` lines, `#` comments, a blank line after each band
void write_tuning_table(const std::string& path, const std::string& heading, const std::vector<BandCurve>& table);

// Reads such a file. Throws, naming the file and line, on a missing file, a garbled line, a
// frequency outside 1 to 10 GHz, a band other than 0 to 7, a missing band, fewer than two points
// or a vctrl that does not rise.
std::vector<BandCurve> read_tuning_table(const std::string& path);

}  // namespace pll
