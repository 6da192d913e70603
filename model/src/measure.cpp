#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge) {
    if (t.size() != v.size()) throw std::invalid_argument("crossings: time and value differ in length");
    std::vector<double> times;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double before = v[i - 1] - level, after = v[i] - level;
        bool up = before < 0 && after >= 0;
        bool down = before > 0 && after <= 0;
        if ((edge == Edge::rising && up) || (edge == Edge::falling && down))
            times.push_back(t[i - 1] + (t[i] - t[i - 1]) * before / (before - after));
    }
    return times;
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double at) {
    if (t.empty() || t.size() != v.size()) throw std::invalid_argument("value_at: empty or uneven record");
    if (at < t.front() || at > t.back()) throw std::out_of_range("value_at: time outside the record");
    auto upper = std::lower_bound(t.begin(), t.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - t.begin());
    if (i == 0) return v[0];
    double span = t[i] - t[i - 1];
    if (span <= 0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / span;
}

PhaseRecord phase_error(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges) {
    if (reference_edges.size() < 3) throw std::invalid_argument("phase_error: fewer than three reference edges");
    PhaseRecord record;
    // first and last edges only bound their neighbours' cycles
    for (std::size_t k = 1; k + 1 < reference_edges.size(); ++k) {
        double start = 0.5 * (reference_edges[k - 1] + reference_edges[k]);
        double stop = 0.5 * (reference_edges[k] + reference_edges[k + 1]);
        auto first = std::lower_bound(divider_edges.begin(), divider_edges.end(), start);
        auto last = std::lower_bound(divider_edges.begin(), divider_edges.end(), stop);
        auto count = last - first;
        if (count != 1) {
            ++record.slips;
            continue;
        }
        record.reference_edges.push_back(reference_edges[k]);
        record.error.push_back(*first - reference_edges[k]);
    }
    return record;
}

double high_time(const std::vector<double>& t, const std::vector<double>& v, double level, double from, double to) {
    if (t.size() != v.size() || t.size() < 2) throw std::invalid_argument("high_time: uneven or empty record");
    if (!(to > from) || from < t.front() || to > t.back()) throw std::out_of_range("high_time: window outside the record");
    double total = 0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b <= a) continue;
        double va = value_at(t, v, a) - level, vb = value_at(t, v, b) - level;
        if (va >= 0 && vb >= 0) {
            total += b - a;
        } else if (va > 0 || vb > 0) {
            double cross = a + (b - a) * va / (va - vb);
            total += va > 0 ? cross - a : b - cross;
        }
    }
    return total;
}

double filter_charge(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<double>& zero,
                     double vctrl_capacitance, double zero_capacitance, double from, double to) {
    if (t.size() != vctrl.size() || t.size() != zero.size() || t.size() < 2)
        throw std::invalid_argument("filter_charge: uneven or empty record");
    if (!(vctrl_capacitance > 0) || !(zero_capacitance > 0))
        throw std::invalid_argument("filter_charge: capacitances must be positive");
    if (!(to > from)) throw std::out_of_range("filter_charge: empty window");

    // i_pump = C dv/dt + (v - v_zero)/R and Cz dv_zero/dt = (v - v_zero)/R
    double node = vctrl_capacitance * (value_at(t, vctrl, to) - value_at(t, vctrl, from));
    double behind = zero_capacitance * (value_at(t, zero, to) - value_at(t, zero, from));
    return node + behind;
}

std::size_t worst_index(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("worst_index: no values");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i]) > std::fabs(values[worst])) worst = i;
    return worst;
}

LockVerdict judge_lock(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                       std::size_t last, std::size_t min_randomized) {
    if (randomized.size() != record.error.size())
        throw std::invalid_argument("judge_lock: randomizer flags and cycles differ in number");
    LockVerdict verdict;
    verdict.slips = record.slips;
    verdict.randomized = static_cast<std::size_t>(std::count(randomized.begin(), randomized.end(), true));
    if (record.error.size() < last) return verdict;

    std::vector<double> tail(record.error.end() - static_cast<long>(last), record.error.end());
    verdict.judged = tail.size();
    double sum = 0;
    for (double e : tail) sum += e;
    verdict.residual = sum / static_cast<double>(tail.size());
    verdict.worst = tail[worst_index(tail)];

    // start of the final run of cycles inside the window
    std::size_t start = record.error.size();
    while (start > 0 && std::fabs(record.error[start - 1]) <= window) --start;
    if (record.error.size() - start >= last) verdict.lock_time = record.reference_edges[start];

    bool randomized_tail = std::all_of(randomized.end() - static_cast<long>(last), randomized.end(), [](bool on) { return on; });
    verdict.locked = std::fabs(verdict.worst) <= window && verdict.slips == 0 && verdict.randomized >= min_randomized &&
                     randomized_tail;
    return verdict;
}

double average_power(const std::vector<double>& t, const std::vector<double>& supply_voltage,
                     const std::vector<double>& source_current, double from, double to) {
    if (t.size() != supply_voltage.size() || t.size() != source_current.size())
        throw std::invalid_argument("average_power: uneven record");
    if (!(to > from) || from < t.front() || to > t.back())
        throw std::out_of_range("average_power: window outside the record");
    double energy = 0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b <= a) continue;
        double pa = -value_at(t, supply_voltage, a) * value_at(t, source_current, a);
        double pb = -value_at(t, supply_voltage, b) * value_at(t, source_current, b);
        energy += 0.5 * (pa + pb) * (b - a);
    }
    return energy / (to - from);
}

}  // namespace pll

namespace pll {

std::vector<int> cycles_per_period(const std::vector<double>& tank_edges, const std::vector<double>& divider_edges, double from) {
    std::vector<int> cycles;
    for (std::size_t k = 0; k + 1 < divider_edges.size(); ++k) {
        double begin = divider_edges[k], end = divider_edges[k + 1];
        if (begin < from) continue;
        auto first = std::upper_bound(tank_edges.begin(), tank_edges.end(), begin);
        auto last = std::upper_bound(tank_edges.begin(), tank_edges.end(), end);
        cycles.push_back(static_cast<int>(last - first));
    }
    return cycles;
}

std::pair<double, double> extremes_after(const std::vector<double>& t, const std::vector<double>& v, double from) {
    if (t.size() != v.size()) throw std::runtime_error("extremes_after: time and value differ in length");
    double low = INFINITY, high = -INFINITY;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= from) low = std::min(low, v[k]), high = std::max(high, v[k]);
    if (!std::isfinite(low) || !std::isfinite(high)) throw std::runtime_error("extremes_after: no point after the start");
    return {low, high};
}

}  // namespace pll
