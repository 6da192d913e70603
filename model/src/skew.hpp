// Static phase error: tap skew through the randomizer and the offset of PFD and pump
#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace pll {

// (t(divr) - t(refr)) - (t(div) - t(ref)) of one pair, rising edges at the randomizer's pins
double tap_skew(double ref, double div, double refr, double divr);

// The k-th edge belongs to cycle k. Each must lie in [starts[k], starts[k] + latest) and the
// counts must agree, so a missing or extra edge throws.
std::vector<double> edges_by_cycle(const std::vector<double>& starts, const std::vector<double>& edges, double latest);

// The one edge within window of each anchor, or none; two edges near one anchor throw.
std::vector<std::optional<double>> edges_near(const std::vector<double>& anchors, const std::vector<double>& edges,
                                              double window);

// Edges split by windows: window k is [bounds[k], bounds[k + 1]), so there is one window fewer
// than bounds. Edges outside every window are left out.
std::vector<std::vector<double>> edges_in_windows(const std::vector<double>& bounds, const std::vector<double>& edges);

// Delay from a reference edge to its refr edge through tap 0, with taps[c] slots of the line
// added for cycle c. Read from the cycles that take a later tap than the cycle before, where
// the first refr edge after refs[c] + taps[c] * slot can only be cycle c's; the median over them.
double tap0_delay(const std::vector<double>& refs, const std::vector<int>& taps, const std::vector<double>& edges, double slot);

// The taps in order, the last one again, then the taps in order without the last. Each tap then
// sits once on an even and once on an odd cycle, so both ping-pong sets serve it whatever the
// parity of the first cycle. Needs an even number of taps.
std::vector<int> both_parity_order(const std::vector<int>& taps);

// The set (0 for A, 1 for B) whose refr pulse fell within [refr - before, refr]; throws unless
// exactly one did.
int serving_set(const std::vector<double>& falls_a, const std::vector<double>& falls_b, double refr, double before);

// The first (tap, set) of taps x 2 sets that is missing or measured twice, as "tap 3 in set B
// missing"; empty when every pair is there once. Throws on a tap or set out of range.
std::string pair_coverage(const std::vector<std::pair<int, int>>& pairs, int taps);

// Throws, naming the span, unless the line's span lies within 15% of the period. The bias's slow
// state gives about three periods.
void check_line_span(double span, double period);

// Throws unless the delays rise from one tap to the next by 0.5 to 1.5 times their mean step.
void check_tap_order(const std::vector<double>& delays);

// Entry of largest magnitude, with its sign
double signed_worst(const std::vector<double>& values);

// rms of the values about their own mean
double rms_spread(const std::vector<double>& values);

// Integral of a current over [from, to], trapezoidal between the record's points
double net_charge(const std::vector<double>& t, const std::vector<double>& current, double from, double to);

// Net charge per cycle over the pump's current, as a time offset
double pump_offset(double charge, double current);

}  // namespace pll
