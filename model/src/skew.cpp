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

std::vector<std::vector<double>> edges_in_windows(const std::vector<double>& bounds, const std::vector<double>& edges) {
    if (bounds.size() < 2) throw std::invalid_argument("edges_in_windows: fewer than two bounds");
    for (std::size_t k = 1; k < bounds.size(); ++k)
        if (!(bounds[k] > bounds[k - 1])) throw std::invalid_argument("edges_in_windows: bounds out of order");
    std::vector<std::vector<double>> found(bounds.size() - 1);
    for (double e : edges) {
        auto after = std::upper_bound(bounds.begin(), bounds.end(), e);
        if (after == bounds.begin() || after == bounds.end()) continue;
        found[static_cast<std::size_t>(after - bounds.begin() - 1)].push_back(e);
    }
    return found;
}

double tap0_delay(const std::vector<double>& refs, const std::vector<int>& taps, const std::vector<double>& edges, double slot) {
    if (refs.size() != taps.size()) throw std::invalid_argument("tap0_delay: one tap a reference edge");
    if (!(slot > 0)) throw std::invalid_argument("tap0_delay: the slot must be positive");
    std::vector<double> delays;
    for (std::size_t c = 1; c < refs.size(); ++c) {
        if (taps[c] <= taps[c - 1]) continue;
        double from = refs[c] + taps[c] * slot;
        auto first = std::find_if(edges.begin(), edges.end(), [&](double e) { return e > from; });
        if (first != edges.end()) delays.push_back(*first - from);
    }
    if (delays.empty()) throw std::runtime_error("tap0_delay: no cycle after an earlier tap has an edge");
    std::sort(delays.begin(), delays.end());
    std::size_t middle = delays.size() / 2;
    return delays.size() % 2 ? delays[middle] : 0.5 * (delays[middle - 1] + delays[middle]);
}

std::vector<int> both_parity_order(const std::vector<int>& taps) {
    if (taps.size() < 2 || taps.size() % 2 != 0) throw std::invalid_argument("both_parity_order: needs an even number of taps");
    std::vector<int> order(taps);
    order.push_back(taps.back());
    order.insert(order.end(), taps.begin(), taps.end() - 1);
    return order;
}

int serving_set(const std::vector<double>& falls_a, const std::vector<double>& falls_b, double refr, double before) {
    if (!(before > 0)) throw std::invalid_argument("serving_set: the window must be positive");
    auto fell = [&](const std::vector<double>& falls) {
        return std::count_if(falls.begin(), falls.end(), [&](double f) { return f >= refr - before && f <= refr; });
    };
    auto a = fell(falls_a), b = fell(falls_b);
    if (a + b != 1)
        throw std::runtime_error("serving_set: " + std::to_string(a) + " pulses from set A and " + std::to_string(b) +
                                 " from set B before refr");
    return a == 1 ? 0 : 1;
}

std::string pair_coverage(const std::vector<std::pair<int, int>>& pairs, int taps) {
    if (taps < 1) throw std::invalid_argument("pair_coverage: no taps");
    std::vector<int> count(static_cast<std::size_t>(2 * taps), 0);
    for (const auto& [tap, set] : pairs) {
        if (tap < 0 || tap >= taps || set < 0 || set > 1) throw std::invalid_argument("pair_coverage: tap or set out of range");
        ++count[static_cast<std::size_t>(2 * tap + set)];
    }
    for (int tap = 0; tap < taps; ++tap)
        for (int set = 0; set < 2; ++set) {
            int n = count[static_cast<std::size_t>(2 * tap + set)];
            if (n == 1) continue;
            return "tap " + std::to_string(tap) + " in set " + (set == 0 ? "A" : "B") + (n == 0 ? " missing" : " measured twice");
        }
    return "";
}

void check_line_span(double span, double period) {
    if (!(period > 0)) throw std::invalid_argument("check_line_span: the period must be positive");
    if (!std::isfinite(span) || std::fabs(span / period - 1) > 0.15)
        throw std::runtime_error("line span " + std::to_string(span * 1e9) + " ns against a period of " +
                                 std::to_string(period * 1e9) + " ns: the line's bias is not in its running state");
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
