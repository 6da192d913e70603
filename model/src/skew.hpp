// Static phase error: tap skew through the randomizer and the offset of PFD and pump
#pragma once
#include <optional>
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
