#include "lead_sweep.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <utility>

#include "bench.hpp"
#include "measure.hpp"
#include "skew.hpp"

namespace pll {
namespace {

constexpr double period = reference_period;
constexpr double slot = period / line_taps;
constexpr int largest_lead_ps = 1000;
// a set's refr pulse starts within this of refr at the randomizer's output
constexpr double set_pulse_window = 1.0e-9;
// The window end follows refr by about one slot. Its flip-flops have settled this long after it.
constexpr double window_end_before = 1.0e-9, window_end_after = 3.0e-9, register_settle = 0.5e-9;
// The pair's first pulse leaves its tap about Ts' and the decoder ahead of refr, and its second
// starts within this of the first.
constexpr double tap_search = 3.0e-9, second_pulse_within = 2.0e-9;

std::vector<double> rising_after(const Waveforms& waves, const std::string& name, double half, double from) {
    const auto& t = waves.get("time");
    std::vector<double> kept;
    for (double e : crossings(t, waves.get(name), half, Edge::rising))
        if (e > from) kept.push_back(e);
    return kept;
}

void require_finite(const Waveforms& waves, const std::string& name) {
    for (double v : waves.get(name))
        if (!std::isfinite(v)) throw std::runtime_error("a value of " + name + " is not finite");
}

std::string picoseconds(double seconds) { return number(std::round(seconds * 1e13) / 10); }

}  // namespace

std::vector<std::vector<SkewCycle>> plan_lead_sweep(const std::vector<int>& leads, int runs) {
    if (leads.empty()) throw std::invalid_argument("plan_lead_sweep: no leads");
    std::set<int> seen;
    for (int lead : leads) {
        if (lead < 0 || lead > largest_lead_ps) throw std::invalid_argument("plan_lead_sweep: a lead of 0 to 1000 ps");
        if (!seen.insert(lead).second) throw std::invalid_argument("plan_lead_sweep: lead " + std::to_string(lead) + " given twice");
    }
    if (runs < 1 || runs > static_cast<int>(leads.size()))
        throw std::invalid_argument("plan_lead_sweep: 1 to " + std::to_string(leads.size()) + " runs");

    std::vector<std::vector<SkewCycle>> plans(static_cast<std::size_t>(runs));
    for (std::size_t i = 0; i < leads.size(); ++i) {
        auto& cycles = plans[i % static_cast<std::size_t>(runs)];
        for (int tap = line_taps - 1; tap >= 0; --tap) cycles.push_back({leads[i], tap, true});
        for (int tap = 0; tap < line_taps; ++tap) cycles.push_back({leads[i], tap, true});
    }
    return plans;
}

std::string window_end_node(int set) { return "v(xcore.xrandomizer.xset_" + set_name(set) + ".window_end)"; }
std::string kept_node(int set) { return "v(xcore.xrandomizer.kept_" + set_name(set) + ")"; }
std::string tap_node(int tap) { return "v(xcore.xrandomizer.tap" + std::to_string(tap) + ")"; }

bool wrong_sign(const LeadPair& pair) { return pair.lead_ps > 0 && pair.charge > 0; }

std::vector<LeadPair> read_lead_pairs(const SkewDeck& deck, const Waveforms& waves, const FilterCharge& filter, double vdd,
                                      const std::string& deck_name) {
    if (deck.cycles.size() < 3 || deck.starts.size() != deck.cycles.size())
        throw std::invalid_argument("read_lead_pairs: a deck needs a warm-up, measured cycles and a trailing edge");
    if (!(filter.vctrl_capacitance > 0) || !(filter.zero_capacitance > 0))
        throw std::invalid_argument("read_lead_pairs: the filter's capacitances must be positive");
    const auto& t = waves.get("time");
    for (const auto& name : {std::string("time"), std::string("v(vctrl)"), std::string("v(xcore.xlpf.zero)")}) require_finite(waves, name);
    const auto& vctrl = waves.get("v(vctrl)");
    const auto& zero = waves.get("v(xcore.xlpf.zero)");
    double half = 0.5 * vdd;
    std::size_t n = deck.cycles.size();

    // reference and divider edges at the pins, one a cycle
    double from = deck.starts.front() - 1e-9;
    std::vector<double> ref_windows, div_windows;
    for (std::size_t c = 0; c < n; ++c) {
        ref_windows.push_back(deck.starts[c] - 0.5e-9);
        div_windows.push_back(deck.starts[c] - deck.cycles[c].lead_ps * 1e-12 - 0.5e-9);
    }
    auto ref = edges_by_cycle(ref_windows, rising_after(waves, "v(ref)", half, from), period / 2);
    auto div = edges_by_cycle(div_windows, rising_after(waves, "v(div)", half, from), period / 2);

    // expected refr of every cycle, and the outputs each cycle owns
    auto refr_edges = crossings(t, waves.get("v(xcore.refr)"), half, Edge::rising);
    auto divr_edges = crossings(t, waves.get("v(xcore.divr)"), half, Edge::rising);
    std::vector<double> measured_refs(ref.begin() + 1, ref.end() - 1);
    std::vector<int> measured_taps;
    for (std::size_t c = 1; c + 1 < n; ++c) measured_taps.push_back(deck.cycles[c].tap);
    double delay = tap0_delay(measured_refs, measured_taps, refr_edges, slot);
    std::vector<double> expected;
    for (std::size_t c = 0; c < n; ++c) expected.push_back(ref[c] + delay + deck.cycles[c].tap * slot);
    std::vector<double> bounds{expected.front() - period / 2};
    for (std::size_t c = 1; c < n; ++c) bounds.push_back(0.5 * (expected[c - 1] + expected[c]));
    bounds.push_back(std::max(t.back(), bounds.back()) + 1e-12);
    auto refr = edges_in_windows(bounds, refr_edges);
    auto divr = edges_in_windows(bounds, divr_edges);

    auto falls_a = crossings(t, waves.get("v(xcore.xrandomizer.refr_pb_a)"), half, Edge::falling);
    auto falls_b = crossings(t, waves.get("v(xcore.xrandomizer.refr_pb_b)"), half, Edge::falling);
    std::vector<double> window_ends[2];
    for (int set = 0; set < 2; ++set) window_ends[set] = crossings(t, waves.get(window_end_node(set)), half, Edge::rising);

    // first and last output edge of each cycle, for the neighbours' charge windows
    auto earliest = [&](std::size_t c) {
        std::vector<double> all(refr[c]);
        all.insert(all.end(), divr[c].begin(), divr[c].end());
        return all.empty() ? std::make_pair(0.0, false) : std::make_pair(*std::min_element(all.begin(), all.end()), true);
    };
    auto latest = [&](std::size_t c) {
        std::vector<double> all(refr[c]);
        all.insert(all.end(), divr[c].begin(), divr[c].end());
        return all.empty() ? std::make_pair(0.0, false) : std::make_pair(*std::max_element(all.begin(), all.end()), true);
    };

    std::vector<LeadPair> pairs;
    std::vector<std::string> faults;
    for (std::size_t c = 1; c + 1 < n; ++c) {
        const auto& cycle = deck.cycles[c];
        if (!cycle.measured) continue;
        std::string name = deck_name + " cycle " + std::to_string(c) + " (reference edge at " + number(ref[c] * 1e9) +
                           " ns, lead " + std::to_string(cycle.lead_ps) + " ps, tap " + std::to_string(cycle.tap) + ")";
        const auto& r = refr[c];
        const auto& d = divr[c];
        if (r.size() != 1 || d.size() != 1) {
            std::string edges = ": refr at";
            for (double e : r) edges += " " + number((e - ref[c]) * 1e9);
            edges += ", divr at";
            for (double e : d) edges += " " + number((e - ref[c]) * 1e9);
            faults.push_back(name + edges + " ns after its reference edge, one of each expected");
            continue;
        }

        LeadPair pair;
        pair.lead_ps = cycle.lead_ps;
        pair.tap = cycle.tap;
        pair.ref = ref[c];
        pair.div = div[c];
        pair.refr = r.front();
        pair.divr = d.front();
        try {
            pair.set = serving_set(falls_a, falls_b, pair.refr, set_pulse_window);
        } catch (const std::exception& error) {
            faults.push_back(name + ": " + error.what());
            continue;
        }

        // the serving set's window end, and its lost-pulse register just after it
        std::vector<double> ends;
        for (double e : window_ends[pair.set])
            if (e > pair.refr - window_end_before && e < pair.refr + window_end_after) ends.push_back(e);
        if (ends.size() != 1) {
            faults.push_back(name + ": " + std::to_string(ends.size()) + " window ends of set " + set_name(pair.set) +
                             " near refr, one expected");
            continue;
        }
        pair.window_end = ends.front();
        pair.ended = pair.divr > pair.window_end;
        double settled = pair.window_end + register_settle;
        if (settled > t.back()) {
            faults.push_back(name + ": the run ends before the lost-pulse register settles");
            continue;
        }
        pair.lost = value_at(t, waves.get(kept_node(pair.set)), settled) < half;
        bool status = value_at(t, waves.get("v(lost)"), settled) > half;
        if (pair.lost && !status) {
            faults.push_back(name + ": set " + set_name(pair.set) + "'s lost-pulse register is set but lost is low");
            continue;
        }

        // the pair's pulses where its tap leaves the line
        const auto& tap_wave = waves.get(tap_node(pair.tap));
        auto tap_rises = crossings(t, tap_wave, half, Edge::rising);
        auto tap_falls = crossings(t, tap_wave, half, Edge::falling);
        auto rise = std::find_if(tap_rises.begin(), tap_rises.end(), [&](double e) { return e > pair.refr - tap_search; });
        double first_rise = rise != tap_rises.end() && *rise < pair.refr ? *rise : -1;
        auto fall = std::find_if(tap_falls.begin(), tap_falls.end(), [&](double e) { return e > first_rise; });
        if (first_rise < 0 || fall == tap_falls.end()) {
            faults.push_back(name + ": no pulse at tap " + std::to_string(pair.tap) + " ahead of refr");
            continue;
        }
        auto second = std::find_if(tap_rises.begin(), tap_rises.end(), [&](double e) { return e > *fall; });
        pair.merged = second == tap_rises.end() || *second > first_rise + second_pulse_within;
        pair.gap = pair.merged ? 0 : *second - *fall;

        // charge window, clear of the neighbouring cycles' edges
        double low = std::min(pair.refr, pair.divr), high = std::max(pair.refr, pair.divr);
        pair.from = std::max(low - pair_reach, t.front());
        pair.to = std::min(high + pair_reach, t.back());
        if (auto before = latest(c - 1); before.second) pair.from = std::max(pair.from, 0.5 * (before.first + low));
        if (auto after = earliest(c + 1); after.second) pair.to = std::min(pair.to, 0.5 * (high + after.first));
        if (low - pair.from < pair_clearance || pair.to - high < pair_clearance) {
            faults.push_back(name + ": no charge window clear of the next pairs (refr and divr at " + picoseconds(pair.refr - ref[c]) +
                             " and " + picoseconds(pair.divr - ref[c]) + " ps, window " + picoseconds(pair.from - ref[c]) + " to " +
                             picoseconds(pair.to - ref[c]) + " ps after its reference edge)");
            continue;
        }
        pair.charge = filter_charge(t, vctrl, zero, filter.vctrl_capacitance, filter.zero_capacitance, pair.from, pair.to);
        if (!std::isfinite(pair.charge)) {
            faults.push_back(name + ": no finite charge");
            continue;
        }
        pairs.push_back(pair);
    }
    if (!faults.empty()) {
        for (const auto& fault : faults) std::cout << "unread pair in " << fault << "\n";
        throw std::runtime_error(std::to_string(faults.size()) + " measured cycles of " + deck_name +
                                 " without a pair that can be read, so the sweep is not measured");
    }
    return pairs;
}

LeadSummary summarize_lead_sweep(const std::vector<LeadPair>& pairs, const std::vector<int>& leads) {
    if (leads.empty()) throw std::invalid_argument("summarize_lead_sweep: no leads");
    std::map<int, std::vector<std::pair<int, int>>> served;
    for (int lead : leads) served[lead];
    for (const auto& pair : pairs) {
        auto found = served.find(pair.lead_ps);
        if (found == served.end())
            throw std::runtime_error("summarize_lead_sweep: a pair at lead " + std::to_string(pair.lead_ps) + " ps, which was not swept");
        if (!std::isfinite(pair.charge)) throw std::runtime_error("summarize_lead_sweep: a charge is not finite");
        found->second.push_back({pair.tap, pair.set});
    }
    for (const auto& [lead, list] : served) {
        auto gap = pair_coverage(list, line_taps);
        if (!gap.empty()) throw std::runtime_error("lead " + std::to_string(lead) + " ps: " + gap + ", so the sweep is not measured");
    }

    LeadSummary summary;
    summary.pairs = static_cast<int>(pairs.size());
    bool any_right = false;
    for (const auto& pair : pairs) {
        if (pair.ended) {
            summary.least_ended_lead = summary.ended == 0 ? pair.lead_ps : std::min(summary.least_ended_lead, pair.lead_ps);
            ++summary.ended;
        }
        if (pair.lost) ++summary.lost;
        if (pair.lead_ps == 0) continue;
        ++summary.judged;
        if (wrong_sign(pair)) {
            summary.least_wrong_lead = summary.wrong == 0 ? pair.lead_ps : std::min(summary.least_wrong_lead, pair.lead_ps);
            summary.wrong_low = summary.wrong == 0 ? pair.charge : std::min(summary.wrong_low, pair.charge);
            summary.wrong_high = summary.wrong == 0 ? pair.charge : std::max(summary.wrong_high, pair.charge);
            ++summary.wrong;
        } else {
            summary.right_low = any_right ? std::min(summary.right_low, pair.charge) : pair.charge;
            summary.right_high = any_right ? std::max(summary.right_high, pair.charge) : pair.charge;
            any_right = true;
        }
    }
    return summary;
}

}  // namespace pll
