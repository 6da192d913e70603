#include "agreement.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace pll {

std::vector<double> cycle_errors(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                                 std::size_t cycles) {
    if (cycles == 0) throw std::invalid_argument("cycle_errors: no cycles asked for");
    if (reference_edges.size() < cycles + 1)
        throw std::invalid_argument("cycle_errors: " + std::to_string(reference_edges.size()) +
                                    " reference edges bound fewer than " + std::to_string(cycles) + " cycles");
    std::vector<double> errors;
    for (std::size_t k = 0; k < cycles; ++k) {
        double edge = reference_edges[k], next = reference_edges[k + 1];
        if (!(next > edge)) throw std::invalid_argument("cycle_errors: reference edges do not rise");
        double start = k == 0 ? edge - 0.5 * (next - edge) : 0.5 * (reference_edges[k - 1] + edge);
        double stop = 0.5 * (edge + next);
        auto first = std::lower_bound(divider_edges.begin(), divider_edges.end(), start);
        auto last = std::lower_bound(divider_edges.begin(), divider_edges.end(), stop);
        if (last - first != 1)
            throw std::runtime_error("cycle_errors: cycle " + std::to_string(k) + " holds " +
                                     std::to_string(last - first) + " divider edges, not one");
        errors.push_back(*first - edge);
    }
    return errors;
}

std::size_t cycle_at(const std::vector<double>& reference_edges, double time) {
    if (reference_edges.empty() || time < reference_edges.front())
        throw std::invalid_argument("cycle_at: the time lies before the first reference edge");
    auto after = std::upper_bound(reference_edges.begin(), reference_edges.end(), time);
    return static_cast<std::size_t>(after - reference_edges.begin()) - 1;
}

namespace {

void check_errors(const std::vector<double>& errors, std::size_t cycles, const char* name) {
    if (cycles == 0) throw std::invalid_argument("step comparison: no cycles asked for");
    if (errors.size() < cycles)
        throw std::invalid_argument(std::string("step comparison: the ") + name + " record holds " +
                                    std::to_string(errors.size()) + " cycles, fewer than " + std::to_string(cycles));
    for (std::size_t k = 0; k < cycles; ++k)
        if (!std::isfinite(errors[k]))
            throw std::invalid_argument(std::string("step comparison: the ") + name + " record has no error in cycle " +
                                        std::to_string(k));
    if (errors[0] == 0) throw std::invalid_argument(std::string("step comparison: the ") + name + " record starts at zero");
}

StepShape shape_of(const std::vector<double>& errors, std::size_t cycles) {
    double sign = errors[0] > 0 ? 1 : -1;
    StepShape shape;
    for (std::size_t k = 1; k < cycles; ++k) {
        if (shape.zero_crossing < 0 && sign * errors[k] <= 0) {
            shape.zero_crossing = static_cast<long>(k);
            shape.undershoot = errors[k];
        }
        if (shape.zero_crossing >= 0 && sign * errors[k] < sign * shape.undershoot) shape.undershoot = errors[k];
    }
    return shape;
}

}  // namespace

StepShape step_shape(const std::vector<double>& errors, std::size_t cycles) {
    check_errors(errors, cycles, "error");
    return shape_of(errors, cycles);
}

StepAgreement compare_steps(const std::vector<double>& model, const std::vector<double>& transistor,
                            std::size_t cycles) {
    check_errors(model, cycles, "model");
    check_errors(transistor, cycles, "transistor");
    StepAgreement agreement;
    for (std::size_t k = 0; k < cycles; ++k) {
        double difference = model[k] - transistor[k];
        if (std::fabs(difference) > std::fabs(agreement.difference)) {
            agreement.difference = difference;
            agreement.difference_cycle = k;
        }
    }
    agreement.error_pct = 100 * std::fabs(agreement.difference) / std::fabs(transistor[0]);
    agreement.model = shape_of(model, cycles);
    agreement.transistor = shape_of(transistor, cycles);
    return agreement;
}

}  // namespace pll
