// Agreement of two runs of one phase step, cycle by cycle
#pragma once
#include <cstddef>
#include <vector>

namespace pll {

// Error of each of the first `cycles` reference edges, the first included: the one divider edge
// within half a period of it (the span to its neighbour for the first) less the edge itself.
// Throws when fewer than cycles + 1 reference edges are given, because the last only bounds its
// neighbour, or when one of the cycles holds no divider edge or more than one.
std::vector<double> cycle_errors(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                                 std::size_t cycles);

// Cycle of the last reference edge at or before time, the first edge being cycle 0; throws when
// time lies before the first edge.
std::size_t cycle_at(const std::vector<double>& reference_edges, double time);

struct StepShape {
    long zero_crossing = -1;   // first cycle whose error is zero or of the other sign, -1 if none
    double undershoot = 0;     // the error furthest past zero from that cycle on, with its sign
};

// Over the first `cycles` errors; throws on a short list, a value that is not finite or a zero step.
StepShape step_shape(const std::vector<double>& errors, std::size_t cycles);

struct StepAgreement {
    double difference = 0;   // largest |model - transistor|, with the sign of model - transistor
    std::size_t difference_cycle = 0;
    double error_pct = 0;    // its size over the transistor run's first error
    StepShape model, transistor;
};

// Both lists start at the step's own cycle. Throws when cycles is 0, or when either list is
// shorter than cycles, holds a value that is not finite or starts with a zero error.
StepAgreement compare_steps(const std::vector<double>& model, const std::vector<double>& transistor,
                            std::size_t cycles);

}  // namespace pll
