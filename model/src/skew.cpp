#include "skew.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "measure.hpp"

namespace pll {

double tap_skew(double ref, double div, double refr, double divr) {
    return (divr - refr) - (div - ref);
}

std::vector<double> edges_by_cycle(const std::vector<double>& starts, const std::vector<double>& edges, double latest) {
    if (starts.empty()) throw std::invalid_argument("edges_by_cycle: no cycles");
    if (!(latest > 0)) throw std::invalid_argument("edges_by_cycle: the window must be positive");
    if (edges.size() != starts.size())
        throw std::runtime_error("edges_by_cycle: " + std::to_string(edges.size()) + " edges for " +
                                 std::to_string(starts.size()) + " cycles");
    for (std::size_t k = 0; k < starts.size(); ++k) {
        if (edges[k] < starts[k] || edges[k] >= starts[k] + latest)
            throw std::runtime_error("edges_by_cycle: cycle " + std::to_string(k) + " has no edge in its window");
        if (k > 0 && edges[k] <= edges[k - 1]) throw std::runtime_error("edges_by_cycle: edges out of order");
    }
    return edges;
}

std::vector<std::optional<double>> edges_near(const std::vector<double>& anchors, const std::vector<double>& edges,
                                              double window) {
    if (anchors.empty()) throw std::invalid_argument("edges_near: no anchors");
    if (!(window > 0)) throw std::invalid_argument("edges_near: the window must be positive");
    std::vector<std::optional<double>> found(anchors.size());
    for (std::size_t k = 0; k < anchors.size(); ++k) {
        for (double e : edges) {
            if (std::fabs(e - anchors[k]) > window) continue;
            if (found[k]) throw std::runtime_error("edges_near: two edges near anchor " + std::to_string(k));
            found[k] = e;
        }
    }
    return found;
}

void check_tap_order(const std::vector<double>& delays) {
    if (delays.size() < 2) throw std::invalid_argument("check_tap_order: fewer than two taps");
    double step = (delays.back() - delays.front()) / static_cast<double>(delays.size() - 1);
    if (!(step > 0)) throw std::runtime_error("check_tap_order: the taps do not move later");
    for (std::size_t k = 1; k < delays.size(); ++k) {
        double rise = delays[k] - delays[k - 1];
        if (rise < 0.5 * step || rise > 1.5 * step)
            throw std::runtime_error("check_tap_order: tap " + std::to_string(k) + " is not one step after tap " +
                                     std::to_string(k - 1));
    }
}

namespace {

void require_finite(const std::vector<double>& values, const char* what) {
    if (values.empty()) throw std::invalid_argument(std::string(what) + ": no values");
    for (double v : values)
        if (!std::isfinite(v)) throw std::invalid_argument(std::string(what) + ": a value is not finite");
}

}  // namespace

double signed_worst(const std::vector<double>& values) {
    require_finite(values, "signed_worst");
    return values[worst_index(values)];
}

double rms_spread(const std::vector<double>& values) {
    require_finite(values, "rms_spread");
    double n = static_cast<double>(values.size());
    double mean = 0;
    for (double v : values) mean += v / n;
    double sum = 0;
    for (double v : values) sum += (v - mean) * (v - mean);
    return std::sqrt(sum / n);
}

double net_charge(const std::vector<double>& t, const std::vector<double>& current, double from, double to) {
    if (t.size() < 2 || t.size() != current.size()) throw std::invalid_argument("net_charge: empty or uneven record");
    if (!(to > from) || from < t.front() || to > t.back())
        throw std::out_of_range("net_charge: window outside the record");
    double charge = 0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b <= a) continue;
        charge += 0.5 * (value_at(t, current, a) + value_at(t, current, b)) * (b - a);
    }
    return charge;
}

double pump_offset(double charge, double current) {
    if (!std::isfinite(charge) || !std::isfinite(current) || !(current > 0))
        throw std::invalid_argument("pump_offset: the charge must be finite and the current positive");
    return charge / current;
}

}  // namespace pll
