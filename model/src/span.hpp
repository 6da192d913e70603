// Span, trim reach and trim settling of the randomizer's delay line
#pragma once
#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace pll {

// Time from the first rising edge at `from` to the first rising edge at `to` that follows it.
// Throws when either list is empty or `to` has no edge after the first of `from`.
double edge_delay(const std::vector<double>& from, const std::vector<double>& to);

// Offset of the second pulse of a pair behind the first, from the rising edges at one node.
double pair_offset(const std::vector<double>& rises);

struct TrimSpare {
    double long_end = 0;    // (longest span - slow period) / range
    double short_end = 0;   // (fast period - shortest span) / range
};

// How far past one period the trim reaches at each end, as a share of its range (longest less
// shortest span). Negative when the trim does not reach. Throws unless longest > shortest > 0.
TrimSpare trim_spare(double longest, double shortest, double slow_period, double fast_period);

// Span change of one code as a share of the span at the code.
double trim_step(double span_at_code, double span_next_code);

// (span - target) / target
double span_error(double span, double target);

// The error of the two spans that lies further from the target, with its sign.
double worse_span_error(double span_a, double span_b, double target);

// (value - reference) / reference
double relative_change(double value, double reference);

// Code whose span is `target`, from the spans at the trim's two ends. The trim current is
// floor_units + code units and a stage's delay is C*VDD/2I plus a part that the current does not
// set, so span = a / (floor_units + code) + b is fitted through the two ends and solved for the
// target. The result is rounded and held inside the trim.
int interpolated_code(double span_low_code, double span_high_code, int low_code, int high_code, double floor_units,
                      double target);

struct TrimSettling {
    int code = -1;          // code where the sampler's answer changed sign, or the trim's end
    int other = -1;         // code the trim dithers against, or the end's inner neighbour
    bool at_end = false;    // the answer kept its sign up to the trim's end
    std::vector<int> visited;
};

// Steps one code at a time from `start`, in the direction the sampler asks, until its answer
// changes sign, as the trim loop does. too_long(code) is the sampler's answer at a code: true
// when the line is longer than the period and asks for a higher code.
TrimSettling settle_trim(int start, int lowest, int highest, const std::function<bool(int)>& too_long);

// The trim code that the bit levels at the block's pins spell, bit 0 first. Throws when a level
// lies between 0.3 and 0.7 of vdd.
int code_from_levels(const std::vector<double>& levels, double vdd);

// The sampler's answer read at one instant: true when the line is long. A sampler whose clock
// (end_first) has not risen yet has not seen the line's end, which counts as long. Throws on a
// level between 0.3 and 0.7 of vdd.
bool sampler_long(double end_first, double bb, double vdd);

// One pulse through the line: the n-th rising edge at tap 0 and at the line's end. The line is
// idle before its first pulse and keeps them in order, so the n-th edges belong together.
// Throws when an edge is missing or the end's edge is not after tap 0's.
struct LinePulse {
    double launch = 0, arrival = 0;
    double span() const { return arrival - launch; }
};
LinePulse nth_pulse(const std::vector<double>& tap0_rises, const std::vector<double>& end_rises, std::size_t n);

// False when a pulse's edges at tap 0, tap 7 and the line's end cannot be one pulse: tap 7 must
// lie 7/8 of the span along, within 0.85 to 0.90. Pairing the n-th edges of a line that lost a
// pulse on the way shifts both later edges by a period, which moves the share out of that range
// for spans up to about 35 ns.
bool whole_pulse(double launch, double at_tap7, double arrival);

// The pulse that reached the line's end at `arrival`: the latest edge at tap 0 before it that, with
// an edge at tap 7 between them, makes a whole pulse. Works where the line lost pulses on the way,
// which the n-th edges do not. Throws when no edge at tap 0 fits.
LinePulse arrived_pulse(const std::vector<double>& tap0_rises, const std::vector<double>& tap7_rises, double arrival);

// Span at which the sampler turns over, from one pulse's span and the times its clock (end_first)
// and its data (ref_late, from the next reference edge) rose: the span plus the data's lead.
double sampler_threshold(double span, double clock_rise, double data_rise);

// .nodeset lines for every node voltage of the "Initial Transient Solution" listing in an ngspice
// log, to start a later run's operating point from this one. Throws when the log has no listing.
std::string operating_point_nodeset(const std::string& log);

// .ic lines for the same listing, every node but those in `free`, to hold a later run's operating
// point at this one. Throws when the log has no listing.
std::string operating_point_ic(const std::string& log, const std::vector<std::string>& free);

}  // namespace pll
