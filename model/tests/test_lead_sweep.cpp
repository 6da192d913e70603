#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "lead_sweep.hpp"

using Catch::Approx;

namespace {

constexpr double vdd = 1.8, slot = 1.25e-9, edge = 20e-12, grid = 5e-12;
constexpr double pump = 160e-6, vctrl_cap = 3.2e-12, zero_cap = 80e-12, vctrl_share = 0.6;
// a made-up randomizer: refr this long after the reference edge through tap 0, the pair's first
// pulse at its tap this long before refr, the window end after refr and an ended divr after that
constexpr double tap0 = 2.8e-9, pulse_ahead = 1.65e-9, window_end_after = 1.05e-9, ended_divr_after = 1.15e-9;
constexpr double pulse_width = 0.45e-9;

struct Made {
    std::vector<std::pair<double, double>> high;   // intervals at vdd
};

// What each cycle of the made-up run does
struct Behaviour {
    bool ended = false;        // the pulses merged and the window end sent divr
    bool drop_divr = false;    // no divr at all
    bool extra_refr = false;   // a second refr 0.5 ns after the first
};

double level(const Made& wave, double t) {
    double v = 0;
    for (const auto& [rise, fall] : wave.high) {
        double up = std::clamp((t - rise) / edge, 0.0, 1.0), down = std::clamp((t - fall) / edge, 0.0, 1.0);
        v = std::max(v, up - down);
    }
    return v * vdd;
}

// Waveforms of a deck, every cycle served by set A on even and set B on odd cycles
pll::Waveforms made_run(const pll::SkewDeck& deck, const std::vector<Behaviour>& behaviour) {
    std::size_t n = deck.cycles.size();
    Made ref, div, refr, divr, refr_pb[2], window_open[2], kept_low[2], taps[8];
    struct Pulse {
        double from, to, current;
    };
    std::vector<Pulse> pulses;
    double ended_at[2] = {-1, -1};
    for (std::size_t c = 0; c < n; ++c) {
        double rise = deck.starts[c] + 0.1e-9, lead = deck.cycles[c].lead_ps * 1e-12;
        int tap = deck.cycles[c].tap, set = static_cast<int>(c % 2);
        const auto& does = behaviour[c];
        ref.high.push_back({rise, rise + 5e-9});
        div.high.push_back({rise - lead, rise - lead + 5e-9});
        double x = rise + tap0 + tap * slot, end = x + window_end_after;
        refr.high.push_back({x, x + 0.2e-9});
        if (does.extra_refr) refr.high.push_back({x + 0.5e-9, x + 0.7e-9});
        refr_pb[set].high.push_back({x - 0.4e-9, x - 0.2e-9});
        window_open[set].high.push_back({x - 8e-9, end});
        double d = does.ended ? end + (ended_divr_after - window_end_after) : x - lead;
        if (!does.drop_divr) {
            divr.high.push_back({d, d + 0.2e-9});
            pulses.push_back({std::min(x, d), std::max(x, d), d < x ? -pump : pump});
        }
        // an ended pair's register is set at its window end and cleared at the set's next one
        if (ended_at[set] >= 0) kept_low[set].high.push_back({ended_at[set] + 0.1e-9, end + 0.1e-9});
        ended_at[set] = does.ended ? end : -1;
        for (int k = 0; k < 8; ++k) {
            double first = x - pulse_ahead + (k - tap) * slot, second = first + slot - lead;
            if (does.ended)
                taps[k].high.push_back({first, second + pulse_width});
            else
                taps[k].high.insert(taps[k].high.end(), {{first, first + pulse_width}, {second, second + pulse_width}});
        }
    }
    for (int set = 0; set < 2; ++set)
        if (ended_at[set] >= 0) kept_low[set].high.push_back({ended_at[set] + 0.1e-9, 1});

    pll::Waveforms waves;
    auto& t = waves.vectors["time"];
    for (double at = 0; at <= deck.stop + 1e-15; at += grid) t.push_back(at);
    auto fill = [&](const std::string& name, auto value) {
        auto& v = waves.vectors[name];
        for (double at : t) v.push_back(value(at));
    };
    fill("v(ref)", [&](double at) { return level(ref, at); });
    fill("v(div)", [&](double at) { return level(div, at); });
    fill("v(xcore.refr)", [&](double at) { return level(refr, at); });
    fill("v(xcore.divr)", [&](double at) { return level(divr, at); });
    for (int set = 0; set < 2; ++set) {
        std::string name = set == 0 ? "a" : "b";
        fill("v(xcore.xrandomizer.refr_pb_" + name + ")", [&](double at) { return vdd - level(refr_pb[set], at); });
        fill(pll::window_end_node(set), [&](double at) { return vdd - level(window_open[set], at); });
        fill(pll::kept_node(set), [&](double at) { return vdd - level(kept_low[set], at); });
    }
    fill("v(lost)", [&](double at) { return std::max(level(kept_low[0], at), level(kept_low[1], at)); });
    for (int k = 0; k < 8; ++k) fill(pll::tap_node(k), [&](double at) { return level(taps[k], at); });

    // the pump's charge, held partly on vctrl and partly behind the filter resistor
    auto held = [&](double at) {
        double q = 0;
        for (const auto& p : pulses) q += p.current * std::clamp(at - p.from, 0.0, p.to - p.from);
        return q;
    };
    fill("v(vctrl)", [&](double at) { return 0.9 + vctrl_share * held(at) / vctrl_cap; });
    fill("v(xcore.xlpf.zero)", [&](double at) { return 0.9 + (1 - vctrl_share) * held(at) / zero_cap; });
    return waves;
}

const pll::FilterCharge filter{vctrl_cap, zero_cap};

pll::LeadPair made_pair(int lead, int tap, int set, double charge) {
    pll::LeadPair pair;
    pair.lead_ps = lead;
    pair.tap = tap;
    pair.set = set;
    pair.charge = charge;
    return pair;
}

std::vector<pll::LeadPair> full_lead(int lead, double charge) {
    std::vector<pll::LeadPair> pairs;
    for (int set = 0; set < 2; ++set)
        for (int tap = 0; tap < 8; ++tap) pairs.push_back(made_pair(lead, tap, set, charge));
    return pairs;
}

}  // namespace

TEST_CASE("a pair ahead pumps down by the lead, and an ended pair up by its spacing") {
    // 300 ps at 160 uA is -48 fC; divr 1.15 ns after refr is +184 fC
    auto deck = pll::skew_deck({{300, 4, true}, {300, 5, true}});
    std::vector<Behaviour> behaviour(deck.cycles.size());
    behaviour[2].ended = true;
    auto pairs = pll::read_lead_pairs(deck, made_run(deck, behaviour), filter, vdd, "made-up run");
    REQUIRE(pairs.size() == 2);

    const auto& ahead = pairs[0];
    CHECK(ahead.tap == 4);
    CHECK(ahead.set == 1);
    CHECK(ahead.divr - ahead.refr == Approx(-300e-12).margin(2e-12));
    CHECK(ahead.ref - ahead.div == Approx(300e-12).margin(2e-12));
    CHECK(ahead.charge == Approx(-pump * 300e-12).epsilon(0.01));
    CHECK_FALSE(ahead.ended);
    CHECK_FALSE(ahead.lost);
    CHECK_FALSE(ahead.merged);
    CHECK(ahead.gap == Approx(slot - 300e-12 - pulse_width).margin(2e-12));
    CHECK_FALSE(pll::wrong_sign(ahead));

    const auto& ended = pairs[1];
    CHECK(ended.tap == 5);
    CHECK(ended.set == 0);
    CHECK(ended.divr - ended.refr == Approx(ended_divr_after).margin(2e-12));
    CHECK(ended.window_end - ended.refr == Approx(window_end_after).margin(2e-12));
    CHECK(ended.charge == Approx(pump * ended_divr_after).epsilon(0.01));
    CHECK(ended.ended);
    CHECK(ended.lost);
    CHECK(ended.merged);
    CHECK(ended.gap == 0);
    CHECK(pll::wrong_sign(ended));
}

TEST_CASE("an ended pair whose lost-pulse register stays clear is ended but not flagged") {
    auto deck = pll::skew_deck({{400, 2, true}, {400, 6, true}});
    std::vector<Behaviour> behaviour(deck.cycles.size());
    behaviour[2].ended = true;
    auto waves = made_run(deck, behaviour);
    for (int set = 0; set < 2; ++set) std::fill(waves.vectors[pll::kept_node(set)].begin(), waves.vectors[pll::kept_node(set)].end(), vdd);
    std::fill(waves.vectors["v(lost)"].begin(), waves.vectors["v(lost)"].end(), 0.0);
    auto pairs = pll::read_lead_pairs(deck, waves, filter, vdd, "made-up run");
    REQUIRE(pairs.size() == 2);
    CHECK(pairs[1].ended);
    CHECK_FALSE(pairs[1].lost);
    CHECK(pairs[0].charge == Approx(-pump * 400e-12).epsilon(0.01));
}

TEST_CASE("a missing or doubled edge, a missing vector or a garbled value makes the reading throw") {
    auto deck = pll::skew_deck({{300, 4, true}, {300, 5, true}});
    std::vector<Behaviour> clean(deck.cycles.size());
    REQUIRE_NOTHROW(pll::read_lead_pairs(deck, made_run(deck, clean), filter, vdd, "clean"));

    auto dropped = clean;
    dropped[1].drop_divr = true;
    CHECK_THROWS(pll::read_lead_pairs(deck, made_run(deck, dropped), filter, vdd, "no divr"));

    auto doubled = clean;
    doubled[2].extra_refr = true;
    CHECK_THROWS(pll::read_lead_pairs(deck, made_run(deck, doubled), filter, vdd, "two refr"));

    for (const std::string& name : {pll::kept_node(1), pll::window_end_node(0), std::string("v(xcore.xlpf.zero)"), pll::tap_node(4)}) {
        auto waves = made_run(deck, clean);
        waves.vectors.erase(name);
        CHECK_THROWS(pll::read_lead_pairs(deck, waves, filter, vdd, "no " + name));
    }

    auto holed = made_run(deck, clean);
    holed.vectors["v(vctrl)"][3000] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(pll::read_lead_pairs(deck, holed, filter, vdd, "NaN on vctrl"));

    auto no_end = made_run(deck, clean);
    std::fill(no_end.vectors[pll::window_end_node(1)].begin(), no_end.vectors[pll::window_end_node(1)].end(), 0.0);
    CHECK_THROWS(pll::read_lead_pairs(deck, no_end, filter, vdd, "no window end"));

    auto cut = made_run(deck, clean);
    for (auto& [name, values] : cut.vectors) values.resize(values.size() / 2);
    CHECK_THROWS(pll::read_lead_pairs(deck, cut, filter, vdd, "cut short"));

    CHECK_THROWS(pll::read_lead_pairs(deck, made_run(deck, clean), {0, zero_cap}, vdd, "no capacitance"));
}

TEST_CASE("an ended tap-7 pair followed by tap 0 shares the next cycle's time and throws") {
    auto deck = pll::skew_deck({{300, 6, true}, {300, 7, true}, {300, 0, true}});
    std::vector<Behaviour> behaviour(deck.cycles.size());
    REQUIRE_NOTHROW(pll::read_lead_pairs(deck, made_run(deck, behaviour), filter, vdd, "in step"));
    behaviour[2].ended = true;
    CHECK_THROWS(pll::read_lead_pairs(deck, made_run(deck, behaviour), filter, vdd, "tap 7 ended"));
}

TEST_CASE("the sweep's runs take every tap on both parities at every lead, never tap 0 after tap 7") {
    std::vector<int> leads{0, 50, 100, 150, 200, 250, 300, 350, 400, 450, 500};
    auto plans = pll::plan_lead_sweep(leads, 4);
    REQUIRE(plans.size() == 4);
    CHECK(plans[0].size() == 48);
    CHECK(plans[3].size() == 32);
    std::set<int> seen;
    for (const auto& plan : plans) {
        auto deck = pll::skew_deck(plan);
        for (std::size_t c = 1; c < deck.cycles.size(); ++c)
            CHECK_FALSE((deck.cycles[c - 1].tap == 7 && deck.cycles[c].tap == 0));
        for (std::size_t c = 2; c + 1 < deck.cycles.size(); ++c) CHECK(deck.cycles[c].lead_ps >= deck.cycles[c - 1].lead_ps);
        std::set<int> run_leads;
        for (const auto& cycle : plan) run_leads.insert(cycle.lead_ps);
        for (int lead : run_leads) {
            CHECK(seen.insert(lead).second);
            std::set<std::pair<int, int>> parity;
            for (std::size_t c = 1; c + 1 < deck.cycles.size(); ++c)
                if (deck.cycles[c].lead_ps == lead) parity.insert({deck.cycles[c].tap, static_cast<int>(c % 2)});
            CHECK(parity.size() == 16);
        }
    }
    CHECK(seen.size() == leads.size());

    CHECK_THROWS_AS(pll::plan_lead_sweep({}, 1), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_lead_sweep({0, 50, 50}, 1), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_lead_sweep({-50, 0}, 1), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_lead_sweep({0, 1050}, 1), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_lead_sweep({0, 50}, 0), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_lead_sweep({0, 50}, 3), std::invalid_argument);
}

TEST_CASE("the summary counts pairs of positive charge with the divider ahead, and the least such lead in either order") {
    auto zero = full_lead(0, 12e-15);       // no sign is due at lead 0
    auto low = full_lead(150, -30e-15);
    auto high = full_lead(300, -60e-15);
    low[3].charge = 20e-15;
    high[12].charge = 210e-15;
    high[12].ended = true;
    high[12].lost = true;
    high[13].charge = 180e-15;
    high[13].ended = true;
    std::vector<pll::LeadPair> pairs(zero);
    pairs.insert(pairs.end(), low.begin(), low.end());
    pairs.insert(pairs.end(), high.begin(), high.end());

    for (bool reversed : {false, true}) {
        auto given = pairs;
        if (reversed) std::reverse(given.begin(), given.end());
        auto summary = pll::summarize_lead_sweep(given, {0, 150, 300});
        CHECK(summary.pairs == 48);
        CHECK(summary.judged == 32);
        CHECK(summary.wrong == 3);
        CHECK(summary.least_wrong_lead == 150);
        CHECK(summary.wrong_low == Approx(20e-15));
        CHECK(summary.wrong_high == Approx(210e-15));
        CHECK(summary.right_low == Approx(-60e-15));
        CHECK(summary.right_high == Approx(-30e-15));
        CHECK(summary.ended == 2);
        CHECK(summary.least_ended_lead == 300);
        CHECK(summary.lost == 1);
    }

    CHECK_FALSE(pll::wrong_sign(made_pair(0, 0, 0, 12e-15)));
    CHECK(pll::wrong_sign(made_pair(50, 0, 0, 1e-18)));
    CHECK_FALSE(pll::wrong_sign(made_pair(50, 0, 0, -1e-18)));
}

TEST_CASE("a sweep with a pair missing, doubled, off the plan or not finite throws") {
    auto pairs = full_lead(100, -20e-15);
    REQUIRE_NOTHROW(pll::summarize_lead_sweep(pairs, {100}));
    auto missing = pairs;
    missing.pop_back();
    CHECK_THROWS(pll::summarize_lead_sweep(missing, {100}));
    auto doubled = pairs;
    doubled.push_back(pairs.front());
    CHECK_THROWS(pll::summarize_lead_sweep(doubled, {100}));
    CHECK_THROWS(pll::summarize_lead_sweep(pairs, {100, 150}));
    CHECK_THROWS(pll::summarize_lead_sweep(pairs, {50}));
    auto garbled = pairs;
    garbled[5].charge = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(pll::summarize_lead_sweep(garbled, {100}));
    CHECK_THROWS(pll::summarize_lead_sweep(pairs, {}));
}
