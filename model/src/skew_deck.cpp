#include "skew_deck.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>

#include "bench.hpp"
#include "measure.hpp"
#include "skew.hpp"

namespace pll {
namespace {

constexpr double period = reference_period;
constexpr int taps = line_taps;
constexpr double first_fall = 1e-9, first_rise = 3e-9, edge_time = 100e-12, select_delay = 0.5e-9;
constexpr double output_window = 1.6 * period, divr_window = 0.35e-9;
// a set's refr pulse starts within this of refr at the randomizer's output
constexpr double set_pulse_window = 1.0e-9;

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to) {
    std::vector<double> kept;
    for (double e : edges)
        if (e > from && e < to) kept.push_back(e);
    return kept;
}

double mean_between(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    double sum = 0, span = 0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b <= a) continue;
        sum += 0.5 * (value_at(t, v, a) + value_at(t, v, b)) * (b - a);
        span += b - a;
    }
    if (!(span > 0)) throw std::runtime_error("no record between " + number(from) + " and " + number(to) + " s");
    return sum / span;
}

}  // namespace

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    std::string text;
    for (const auto& [time, value] : points) text += (text.empty() ? "" : " ") + number(time) + " " + number(value);
    return text;
}

SkewDeck skew_deck(const std::vector<SkewCycle>& measured) {
    if (measured.empty()) throw std::invalid_argument("skew_deck: no measured cycles");
    SkewDeck deck;
    deck.cycles.push_back({measured.front().lead_ps, taps - 1, false});
    deck.cycles.insert(deck.cycles.end(), measured.begin(), measured.end());
    deck.cycles.push_back({measured.back().lead_ps, taps - 1, false});
    for (std::size_t c = 0; c < deck.cycles.size(); ++c)
        deck.starts.push_back(first_rise + static_cast<double>(c) * period);
    deck.stop = deck.starts[deck.starts.size() - 2] + output_window;
    return deck;
}

std::map<std::string, std::string> skew_keys(const SkewDeck& deck, double vdd) {
    std::vector<std::pair<double, double>> ref{{0, vdd}, {first_fall, vdd}, {first_fall + edge_time, 0}};
    std::vector<std::pair<double, double>> div = ref;
    for (std::size_t c = 0; c < deck.cycles.size(); ++c) {
        double rise = deck.starts[c], lead = deck.cycles[c].lead_ps * 1e-12;
        ref.insert(ref.end(), {{rise, 0}, {rise + edge_time, vdd}, {rise + period / 2, vdd}, {rise + period / 2 + edge_time, 0}});
        div.insert(div.end(), {{rise - lead, 0}, {rise - lead + edge_time, vdd}, {rise - lead + period / 2, vdd},
                               {rise - lead + period / 2 + edge_time, 0}});
    }
    std::map<std::string, std::string> keys{{"REF_PWL", pwl(ref)}, {"DIV_PWL", pwl(div)}};

    // the select of cycle c + 1 is set just after cycle c's reference edge
    for (int bit = 0; bit < 3; ++bit) {
        auto level = [&](std::size_t c) { return (deck.cycles[c].tap >> bit) & 1 ? vdd : 0.0; };
        std::vector<std::pair<double, double>> select{{0, level(0)}};
        for (std::size_t c = 0; c + 1 < deck.cycles.size(); ++c) {
            double change = deck.starts[c] + select_delay;
            select.insert(select.end(), {{change, level(c)}, {change + edge_time, level(c + 1)}});
        }
        keys["SEL" + std::to_string(bit) + "_PWL"] = pwl(select);
    }
    keys["TSTOP"] = number(deck.stop);
    return keys;
}

// The bias at the operating point and over the measured cycles, and the line's span in the first
// measured cycle: tap 0's first rise after the reference edge to tap 8's first rise half a period
// or more later. The bias's slow state shows as a span of several periods.
DeckBias read_bias(const SkewDeck& deck, const Waveforms& waves, double vdd) {
    const auto& t = waves.get("time");
    const auto& nbias = waves.get("v(xcore.xrandomizer.nbias)");
    const auto& pbias = waves.get("v(xcore.xrandomizer.pbias)");
    DeckBias bias;
    bias.nbias_start = nbias.front();
    bias.pbias_start = pbias.front();
    double from = deck.starts[1], to = deck.starts[deck.starts.size() - 2] + period;
    bias.nbias_mean = mean_between(t, nbias, from, to);
    bias.pbias_mean = mean_between(t, pbias, from, to);
    auto tap0 = edges_between(crossings(t, waves.get("v(xcore.xrandomizer.tap0)"), 0.5 * vdd, Edge::rising), from, t.back());
    if (tap0.empty()) throw std::runtime_error("no pulse at tap 0 after the first measured reference edge");
    auto tap8 = edges_between(crossings(t, waves.get("v(xcore.xrandomizer.tap8)"), 0.5 * vdd, Edge::rising),
                              tap0.front() + period / 2, t.back());
    bias.span = tap8.empty() ? t.back() - tap0.front() : tap8.front() - tap0.front();
    return bias;
}

// Every measured cycle must give one refr and one divr within 0.35 ns of it, and its refr must
// come from one set. The trailing cycle's pair is still on the line when the run stops.
std::vector<PairTimes> read_pairs(const SkewDeck& deck, const Waveforms& waves, const std::string& deck_name, double vdd) {
    const auto& t = waves.get("time");
    double half = 0.5 * vdd;
    std::vector<double> ref_windows, div_windows;
    for (std::size_t c = 0; c < deck.cycles.size(); ++c) {
        ref_windows.push_back(deck.starts[c] - 0.5e-9);
        div_windows.push_back(deck.starts[c] - deck.cycles[c].lead_ps * 1e-12 - 0.5e-9);
    }
    double from = first_rise - 1e-9;
    auto ref = edges_by_cycle(ref_windows, edges_between(crossings(t, waves.get("v(ref)"), half, Edge::rising), from, t.back()), period / 2);
    auto div = edges_by_cycle(div_windows, edges_between(crossings(t, waves.get("v(div)"), half, Edge::rising), from, t.back()), period / 2);

    // SkewCycle c owns the outputs from half a slot before its tap 0 would send refr to the same point
    // of the next cycle. Tap 0's refr comes 2.4 to 3.5 ns after the reference edge (ff to ss), and
    // the previous cycle's tap 7 about a slot before that.
    auto refr_edges = crossings(t, waves.get("v(xcore.refr)"), half, Edge::rising);
    std::vector<double> measured_refs(ref.begin() + 1, ref.end() - 1);
    std::vector<int> measured_taps;
    for (std::size_t c = 1; c + 1 < deck.cycles.size(); ++c) measured_taps.push_back(deck.cycles[c].tap);
    double slot = period / taps;
    double offset = tap0_delay(measured_refs, measured_taps, refr_edges, slot) - slot / 2;
    std::vector<double> bounds;
    for (std::size_t c = 1; c < deck.cycles.size(); ++c) bounds.push_back(ref[c] + offset);
    bounds.push_back(t.back() + 1e-12);
    auto refr = edges_in_windows(bounds, refr_edges);
    auto divr = edges_in_windows(bounds, crossings(t, waves.get("v(xcore.divr)"), half, Edge::rising));
    auto falls_a = crossings(t, waves.get("v(xcore.xrandomizer.refr_pb_a)"), half, Edge::falling);
    auto falls_b = crossings(t, waves.get("v(xcore.xrandomizer.refr_pb_b)"), half, Edge::falling);

    std::vector<PairTimes> pairs;
    std::vector<std::string> faults;
    for (std::size_t c = 1; c + 1 < deck.cycles.size(); ++c) {
        const auto& cycle = deck.cycles[c];
        std::string name = deck_name + " cycle " + std::to_string(c) + " (reference edge at " + number(ref[c] * 1e9) +
                           " ns, lead " + std::to_string(cycle.lead_ps) + " ps, tap " + std::to_string(cycle.tap) + ")";
        const auto& r = refr[c - 1];
        const auto& d = divr[c - 1];
        std::string edges = ": refr at";
        for (double e : r) edges += " " + number((e - ref[c]) * 1e9);
        edges += ", divr at";
        for (double e : d) edges += " " + number((e - ref[c]) * 1e9);
        edges += " ns after its reference edge";
        if (r.size() != 1 || d.size() != 1 || std::fabs(d.front() - r.front()) > divr_window) {
            faults.push_back(name + edges);
            continue;
        }
        int set = -1;
        try {
            set = serving_set(falls_a, falls_b, r.front(), set_pulse_window);
        } catch (const std::exception& error) {
            faults.push_back(name + ": " + error.what());
            continue;
        }
        pairs.push_back({cycle, ref[c], div[c], r.front(), d.front(), set});
    }
    if (!faults.empty()) {
        for (const auto& fault : faults) std::cout << "no single refr and divr pair in " << fault << "\n";
        throw std::runtime_error(std::to_string(faults.size()) + " measured cycles of " + deck_name +
                                 " without one refr and one divr, so the tap skews are not measured");
    }
    return pairs;
}

std::string set_name(int set) { return set == 0 ? "a" : "b"; }

}  // namespace pll
