#include "sample_figures.hpp"

#include <cmath>
#include <stdexcept>

#include "linear.hpp"

namespace pll {

PhaseError worst_phase_error(const std::vector<double>& pump_offsets, const std::vector<double>& set_a,
                             const std::vector<double>& set_b) {
    constexpr std::size_t taps = 8;
    if (pump_offsets.empty()) throw std::invalid_argument("worst_phase_error: no pump offset");
    if (set_a.size() != taps || set_b.size() != taps)
        throw std::invalid_argument("worst_phase_error: " + std::to_string(set_a.size()) + " and " + std::to_string(set_b.size()) +
                                    " skews for sets A and B, 8 each expected");
    for (double value : pump_offsets)
        if (!std::isfinite(value)) throw std::invalid_argument("worst_phase_error: a pump offset is not finite");

    PhaseError worst;
    const std::vector<double>* sets[2] = {&set_a, &set_b};
    for (std::size_t v = 0; v < pump_offsets.size(); ++v)
        for (int set = 0; set < 2; ++set)
            for (std::size_t tap = 0; tap < taps; ++tap) {
                double skew = (*sets[set])[tap];
                if (!std::isfinite(skew)) throw std::invalid_argument("worst_phase_error: a skew is not finite");
                double error = std::fabs(pump_offsets[v] + skew);
                if (worst.offset_index < 0 || error > worst.value) {
                    worst.value = error;
                    worst.offset_index = static_cast<int>(v);
                    worst.tap = static_cast<int>(tap);
                    worst.set = set;
                }
            }
    return worst;
}

double set_offset_line_rms(const loop::Parameters& p, double set_offset) {
    if (!std::isfinite(set_offset)) throw std::invalid_argument("set_offset_line_rms: the set offset is not finite");
    double gain = std::abs(loop::closed_loop(p, p.fr / 2, loop::loop_delay(p)));
    return std::sqrt(2.0) * gain * std::fabs(set_offset) / 2;
}

}  // namespace pll
