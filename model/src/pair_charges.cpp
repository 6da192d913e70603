#include "pair_charges.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

#include "bench.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "skew_deck.hpp"

namespace pll {
namespace {

constexpr double two_pi = 6.283185307179586;

// Integral of g exp(a s) over [s0, s1] with g linear from g0 to g1
std::complex<double> linear_segment(double s0, double s1, double g0, double g1, std::complex<double> a) {
    double h = s1 - s0;
    std::complex<double> e0 = std::exp(a * s0), e1 = std::exp(a * s1);
    if (std::abs(a) * h < 1e-4) return 0.5 * h * (g0 * e0 + g1 * e1);
    std::complex<double> whole = (e1 - e0) / a;
    std::complex<double> ramp = h * e1 / a - (e1 - e0) / (a * a);
    return g0 * whole + (g1 - g0) / h * ramp;
}

bool finite(std::complex<double> value) { return std::isfinite(value.real()) && std::isfinite(value.imag()); }

}  // namespace

PairLine pair_line(const std::vector<double>& t, const std::vector<double>& charge, double from, double to, double origin,
                   double frequency) {
    if (t.size() < 2 || t.size() != charge.size()) throw std::invalid_argument("pair_line: empty or uneven record");
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (!std::isfinite(t[i]) || !std::isfinite(charge[i])) throw std::invalid_argument("pair_line: a sample is not finite");
        if (i > 0 && !(t[i] > t[i - 1])) throw std::invalid_argument("pair_line: time does not increase");
    }
    if (!(frequency > 0) || !std::isfinite(frequency) || !std::isfinite(origin))
        throw std::invalid_argument("pair_line: no positive frequency or no finite origin");
    if (!(to > from) || from < t.front() || to > t.back())
        throw std::out_of_range("pair_line: window " + number(from) + " to " + number(to) + " s outside the record");

    double start = value_at(t, charge, from);
    std::complex<double> a(0, -two_pi * frequency);
    std::complex<double> integral = 0;
    double s0 = from, g0 = 0;
    auto first = std::upper_bound(t.begin(), t.end(), from);
    for (auto it = first; it != t.end() && *it < to; ++it) {
        std::size_t i = static_cast<std::size_t>(it - t.begin());
        double g1 = charge[i] - start;
        integral += linear_segment(s0 - origin, *it - origin, g0, g1, a);
        s0 = *it;
        g0 = g1;
    }
    double end = value_at(t, charge, to) - start;
    integral += linear_segment(s0 - origin, to - origin, g0, end, a);

    PairLine line;
    line.charge = end;
    line.coefficient = end * std::exp(a * (to - origin)) - a * integral;
    return line;
}

std::vector<PairCharge> pair_charges(const TapSkews& skews, const TapSkewOptions& options, double vdd,
                                     const FilterCharge& filter, double reference_hz) {
    if (!(filter.vctrl_capacitance > 0) || !(filter.zero_capacitance > 0))
        throw std::invalid_argument("pair_charges: the filter's capacitances must be positive");
    auto plans = plan_tap_skew_runs(options.runs, options.lead_ps);
    if (skews.folders.size() != plans.size() || skews.bias.size() != plans.size())
        throw std::runtime_error("pair_charges: " + std::to_string(skews.folders.size()) + " tap-skew runs for " +
                                 std::to_string(plans.size()) + " planned");

    std::vector<PairCharge> charges;
    for (std::size_t d = 0; d < plans.size(); ++d) {
        const std::string& folder = skews.folders[d];
        auto deck = skew_deck(plans[d]);
        auto waves = read_raw(folder + "/tap_skew.raw");
        auto pairs = read_pairs(deck, waves, folder, vdd);
        const auto& t = waves.get("time");
        const auto& vctrl = waves.get("v(vctrl)");
        const auto& zero = waves.get("v(xcore.xlpf.zero)");
        if (vctrl.size() != t.size() || zero.size() != t.size()) throw std::runtime_error(folder + ": uneven filter record");
        std::vector<double> held(t.size());
        for (std::size_t i = 0; i < t.size(); ++i)
            held[i] = filter.vctrl_capacitance * vctrl[i] + filter.zero_capacitance * zero[i];
        auto refr_edges = crossings(t, waves.get("v(xcore.refr)"), 0.5 * vdd, Edge::rising);

        for (const auto& pair : pairs) {
            double from = std::max(pair.refr - pair_reach, t.front());
            double to = std::min(pair.refr + pair_reach, t.back());
            for (double edge : refr_edges) {
                if (edge < pair.refr - 1e-12) from = std::max(from, 0.5 * (edge + pair.refr));
                if (edge > pair.refr + 1e-12) to = std::min(to, 0.5 * (edge + pair.refr));
            }
            std::string name = folder + " tap " + std::to_string(pair.cycle.tap) + " set " + set_name(pair.set);
            if (!(std::min(pair.refr, pair.divr) > from && std::max(pair.refr, pair.divr) < to))
                throw std::runtime_error(name + ": refr and divr do not both fall inside the pair's window");
            auto line = pair_line(t, held, from, to, pair.ref, reference_hz);
            if (!std::isfinite(line.charge) || !finite(line.coefficient)) throw std::runtime_error(name + ": no finite charge");

            PairCharge charge;
            charge.tap = pair.cycle.tap;
            charge.set = pair.set;
            charge.charge = line.charge;
            charge.coefficient = line.coefficient;
            charge.refr_delay = pair.refr - pair.ref;
            charge.divr_delay = pair.divr - pair.ref;
            charge.span = skews.bias[d].span;
            charges.push_back(charge);
        }
    }
    return charges;
}

ComposedLine compose_line(const std::vector<PairCharge>& pairs, const std::vector<std::pair<int, int>>& cycles, double span,
                          const PumpCurrents& pump, double reference_hz, bool null_mean) {
    if (pairs.empty() || cycles.empty()) throw std::invalid_argument("compose_line: no pairs or no cycles");
    if (!(span > 0) || !std::isfinite(span) || !(reference_hz > 0) || !std::isfinite(reference_hz))
        throw std::invalid_argument("compose_line: the span and the reference frequency must be positive");
    if (!(pump.up > 0) || !(pump.down > 0) || !std::isfinite(pump.up) || !std::isfinite(pump.down))
        throw std::invalid_argument("compose_line: the pump's currents must be positive");

    std::map<std::pair<int, int>, const PairCharge*> by_pair;
    for (const auto& pair : pairs) {
        std::string name = "compose_line: tap " + std::to_string(pair.tap) + " set " + std::to_string(pair.set);
        if (pair.tap < 0 || pair.tap >= line_taps || pair.set < 0 || pair.set > 1) throw std::invalid_argument(name + " out of range");
        if (!std::isfinite(pair.charge) || !finite(pair.coefficient) || !std::isfinite(pair.refr_delay) ||
            !std::isfinite(pair.divr_delay) || !(pair.span > 0))
            throw std::invalid_argument(name + " has a figure that is not finite or no span");
        if (!by_pair.emplace(std::make_pair(pair.tap, pair.set), &pair).second) throw std::invalid_argument(name + " given twice");
    }

    double omega = two_pi * reference_hz;
    struct Placed {
        const PairCharge* pair;
        double shift;
    };
    std::vector<Placed> placed;
    std::complex<double> sum = 0;
    double total = 0;
    for (const auto& cycle : cycles) {
        auto found = by_pair.find(cycle);
        if (found == by_pair.end())
            throw std::invalid_argument("compose_line: no pair for tap " + std::to_string(cycle.first) + " set " +
                                        std::to_string(cycle.second));
        const PairCharge* pair = found->second;
        double shift = pair->tap * (span - pair->span) / line_taps;
        sum += pair->coefficient * std::polar(1.0, -omega * shift);
        total += pair->charge;
        placed.push_back({pair, shift});
    }

    ComposedLine line;
    auto count = static_cast<double>(cycles.size());
    line.mean_charge = total / count;
    if (null_mean && line.mean_charge != 0) {
        bool down = line.mean_charge > 0;
        double current = down ? -pump.down : pump.up;
        double width = std::fabs(line.mean_charge / current);
        line.shift = down ? width : -width;
        for (const auto& cycle : placed) {
            double edge = (down ? cycle.pair->divr_delay : cycle.pair->refr_delay) + cycle.shift;
            sum += current * (std::polar(1.0, -omega * (edge - width)) - std::polar(1.0, -omega * edge)) /
                   std::complex<double>(0, omega);
        }
    }
    line.amplitude = 2 * std::abs(sum) * reference_hz / count;
    return line;
}

std::vector<std::pair<int, int>> alternating_cycles(const std::vector<int>& taps) {
    if (taps.empty()) throw std::invalid_argument("alternating_cycles: no taps");
    std::size_t count = taps.size() % 2 == 1 ? 2 * taps.size() : taps.size();
    std::vector<std::pair<int, int>> cycles;
    for (std::size_t m = 0; m < count; ++m) cycles.push_back({taps[m % taps.size()], static_cast<int>(m % 2)});
    return cycles;
}

}  // namespace pll
