// Figures of a mismatch sample built from its tap skews: the static phase error and the sets' line
#pragma once
#include <vector>

#include "parameters.hpp"

namespace pll {

struct PhaseError {
    double value = 0;   // |offset + skew| of the worst combination, s
    int offset_index = -1, tap = -1, set = -1;
};

// The largest |offset + skew| over every pump offset and every (tap, set) pair. An offset and a
// skew are both positive when they give the pump a net up charge. Throws on an empty list, sets
// of other than 8 skews or a value that is not finite.
PhaseError worst_phase_error(const std::vector<double>& pump_offsets, const std::vector<double>& set_a,
                             const std::vector<double>& set_b);

// The two sets' offset a (mean of set A less mean of set B) makes the reference edge alternate by
// +a/2 and -a/2. Sampled once a cycle, that line at fr/2 reaches the output at twice |H(fr/2)|,
// so its rms there is sqrt(2) |H(fr/2)| |a| / 2.
double set_offset_line_rms(const loop::Parameters& p, double set_offset);

}  // namespace pll
