#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"

namespace pll {
namespace {

constexpr double period = 10e-9;
constexpr int taps = 8;
const std::vector<double> pump_points{0.4, 0.65, 0.9, 1.15, 1.4};
const std::vector<int> leads_ps{0, 50, 100};

// at most two ngspice runs at once
constexpr unsigned parallel_runs = 2;
constexpr int skew_decks = 2;

std::string volts_tag(double volts) {
    std::string text = number(volts);
    for (char& c : text)
        if (c == '.') c = 'p';
    return "v" + text;
}

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    std::string text;
    for (const auto& [time, value] : points) text += (text.empty() ? "" : " ") + number(time) + " " + number(value);
    return text;
}

struct Job {
    std::string folder, deck;
};

std::vector<RunResult> run_jobs(const std::vector<Job>& jobs) {
    std::vector<RunResult> results(jobs.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t i = next++; i < jobs.size(); i = next++) results[i] = checked_run(jobs[i].folder, jobs[i].deck);
    };
    std::vector<std::future<void>> workers;
    for (unsigned w = 0; w < parallel_runs; ++w) workers.push_back(std::async(std::launch::async, worker));
    for (auto& w : workers) w.get();
    return results;
}

// tap skew

struct Cycle {
    int lead_ps = 0, tap = 0;
    bool measured = false;
};

struct SkewDeck {
    std::vector<Cycle> cycles;   // warm-up, measured cycles, trailing edge
    std::vector<double> starts;  // reference source's rising edges
    double stop = 0;
};

constexpr double first_fall = 1e-9, first_rise = 3e-9, edge_time = 100e-12, select_delay = 0.5e-9;
constexpr double output_window = 1.6 * period, divr_window = 0.35e-9;

// Every lead's taps 0 to 7 in order, split into consecutive decks. Each deck starts with a warm-up
// cycle on the tap before its first, so tap 0 always follows tap 7, and ends with one more edge
// on tap 7 so that its last pair is taken as in lock, with a next reference edge.
std::vector<SkewDeck> plan_skew_decks() {
    std::vector<Cycle> sequence;
    for (int lead : leads_ps)
        for (int tap = 0; tap < taps; ++tap) sequence.push_back({lead, tap, true});
    std::vector<SkewDeck> decks;
    std::size_t per_deck = (sequence.size() + skew_decks - 1) / skew_decks;
    for (std::size_t first = 0; first < sequence.size(); first += per_deck) {
        std::size_t last = std::min(sequence.size(), first + per_deck);
        SkewDeck deck;
        deck.cycles.push_back({sequence[first].lead_ps, (sequence[first].tap + taps - 1) % taps, false});
        deck.cycles.insert(deck.cycles.end(), sequence.begin() + static_cast<long>(first), sequence.begin() + static_cast<long>(last));
        deck.cycles.push_back({sequence[last - 1].lead_ps, taps - 1, false});
        for (std::size_t c = 0; c < deck.cycles.size(); ++c) deck.starts.push_back(first_rise + static_cast<double>(c) * period);
        deck.stop = deck.starts[deck.starts.size() - 2] + output_window;
        decks.push_back(deck);
    }
    return decks;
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

struct PairTimes {
    Cycle cycle;
    double ref = 0, div = 0, refr = 0;
    std::optional<double> divr;
};

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to) {
    std::vector<double> kept;
    for (double e : edges)
        if (e > from && e < to) kept.push_back(e);
    return kept;
}

// Pins in every cycle, refr in every cycle but the trailing one, whose pair is still on the line.
// A divr edge belongs to the refr edge beside it; consecutive cycles' outputs lie over a
// nanosecond apart, and a pair whose divr is lost is kept to be reported.
std::vector<PairTimes> read_pairs(const SkewDeck& deck, const std::string& raw, double vdd) {
    auto waves = read_raw(raw);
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

    // The switch from bypass at start-up may leave a stray output edge just after the first reference edge.
    std::vector<double> output_starts(ref.begin(), ref.end() - 1);
    from = ref.front() + 1.5e-9;
    auto refr_edges = edges_between(crossings(t, waves.get("v(xcore.refr)"), half, Edge::rising), from, t.back());
    std::vector<double> refr;
    try {
        refr = edges_by_cycle(output_starts, refr_edges, output_window);
    } catch (const std::exception&) {
        std::cout << raw << ": " << refr_edges.size() << " refr edges for " << output_starts.size()
                  << " cycles, at (cycle, ns after its reference edge):";
        for (double e : refr_edges) {
            std::size_t c = 0;
            while (c + 1 < ref.size() && ref[c + 1] < e) ++c;
            std::cout << " (" << c << ", " << (e - ref[c]) * 1e9 << ")";
        }
        std::cout << "\n";
        throw;
    }
    auto divr = edges_near(refr, edges_between(crossings(t, waves.get("v(xcore.divr)"), half, Edge::rising), from, t.back()), divr_window);

    std::vector<PairTimes> pairs;
    for (std::size_t c = 0; c < output_starts.size(); ++c)
        if (deck.cycles[c].measured) pairs.push_back({deck.cycles[c], ref[c], div[c], refr[c], divr[c]});
    return pairs;
}

// pump offset

constexpr double pump_first_edge = 1e-9, pump_edge_time = 50e-12;
constexpr int pump_cycles = 3;

double pump_edge(int k) { return pump_first_edge + k * period; }
double pump_stop() { return pump_edge(pump_cycles - 1) + period / 2 + 0.2e-9; }

std::string pump_runs(double step) {
    std::string text;
    for (std::size_t p = 0; p < pump_points.size(); ++p) {
        text += "alterparam vstart = " + number(pump_points[p]) + "\nreset\n";
        text += "tran 5p " + number(pump_stop()) + " 0 " + number(step) + "\n";
        text += "write pump_" + std::to_string(p) + ".raw\n";
    }
    return text;
}

std::string pump_edges(double vdd) {
    std::vector<std::pair<double, double>> points{{0, vdd}};
    for (int k = 0; k < pump_cycles; ++k) {
        double fall = pump_edge(k);
        points.insert(points.end(), {{fall, vdd}, {fall + pump_edge_time, 0}, {fall + period / 2, 0},
                                     {fall + period / 2 + pump_edge_time, vdd}});
    }
    return pwl(points);
}

std::string current_points(double vdd) {
    std::string text, v = number(vdd);
    for (std::size_t p = 0; p < pump_points.size(); ++p) {
        std::string k = std::to_string(p);
        text += "alter vc dc = " + number(pump_points[p]) + "\n";
        text += "alter vup dc = 0\nalter vupb dc = " + v + "\nalter vdn dc = 0\nalter vdnb dc = " + v + "\n";
        text += "op\nset idle = $&vc#branch\n";
        text += "alter vup dc = " + v + "\nalter vupb dc = 0\n";
        text += "op\nset up_on = $&vc#branch\n";
        text += "alter vup dc = 0\nalter vupb dc = " + v + "\nalter vdn dc = " + v + "\nalter vdnb dc = 0\n";
        text += "op\nlet up_ua = ($up_on - $idle) * 1e6\nlet dn_ua = ($idle - vc#branch) * 1e6\n";
        text += "echo \"icp_up_ua_" + k + " = $&up_ua\"\necho \"icp_dn_ua_" + k + " = $&dn_ua\"\n";
    }
    return text;
}

struct PumpPoint {
    double charge = 0, current = 0, pin_skew = 0, drift = 0, offset = 0;
};

// Mean net charge into the filter over every cycle but the first, with refr and divr as they reach the PFD.
PumpPoint read_pump(const std::string& raw, double vctrl, double vdd) {
    auto waves = read_raw(raw);
    const auto& t = waves.get("time");
    const auto& vc = waves.get("v(vctrl)");
    const auto& current = waves.get("i(vsense)");
    double half = 0.5 * vdd;
    std::vector<double> starts;
    for (int k = 0; k < pump_cycles; ++k) starts.push_back(pump_edge(k) - 0.5e-9);
    auto refr = edges_by_cycle(starts, crossings(t, waves.get("v(refr)"), half, Edge::rising), period / 2);
    auto divr = edges_by_cycle(starts, crossings(t, waves.get("v(divr)"), half, Edge::rising), period / 2);

    PumpPoint point;
    for (int k = 1; k < pump_cycles; ++k) {
        double from = pump_edge(k) - period / 2, to = pump_edge(k) + period / 2;
        point.charge += net_charge(t, current, from, to) / (pump_cycles - 1);
        point.pin_skew += (divr[k] - refr[k]) / (pump_cycles - 1);
        for (double at : {from, to}) point.drift = std::max(point.drift, std::fabs(value_at(t, vc, at) - vctrl));
    }
    return point;
}

}  // namespace

int phase_bench(const std::vector<std::string>& options) {
    double skew_step = 10e-12, pump_step = 20e-12;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--half-step") {
            skew_step /= 2;
            pump_step /= 2;
        } else if (options[i] == "--skew-step" && i + 1 < options.size()) {
            skew_step = std::stod(options[++i]) * 1e-12;
            if (!(skew_step >= 5e-12 && skew_step <= 100e-12)) throw std::runtime_error("--skew-step takes 5 to 100 ps");
        } else {
            throw std::runtime_error("phase: unknown option " + options[i] + " (--half-step, --skew-step PS)");
        }
    }

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "phase bench at " << corner.name << ", seed " << corner.seed << ": icp code " << codes.icp
              << ", trim code " << codes.trim;
    if (codes.corner == corner.name)
        std::cout << " (stored codes)\n";
    else
        std::cout << " (no codes stored for " << corner.name << ", the " << codes.corner << " codes are used)\n";
    std::cout << "figures from the schematic: randomizer, PFD, pump and loop filter on transistors, kit cells as drivers and loads\n";

    std::map<std::string, std::string> common{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root}};
    code_bits(common, "ICP", codes.icp, 5);
    trim_bits(common, codes.trim);

    // skew decks first, as they take longest
    std::vector<Job> jobs;
    auto decks = plan_skew_decks();
    std::string skew_template = read_text(corner.root + "/benches/phase/tap_skew.sp");
    for (std::size_t d = 0; d < decks.size(); ++d) {
        auto keys = common;
        for (auto& [key, value] : skew_keys(decks[d], corner.vdd)) keys[key] = value;
        keys["TMAX"] = number(skew_step);
        jobs.push_back({corner.dir + "/skew_" + std::to_string(d), fill_template(skew_template, keys)});
    }
    auto keys = common;
    keys["EDGE_PWL"] = pump_edges(corner.vdd);
    keys["RUNS"] = pump_runs(pump_step);
    std::string pump_folder = corner.dir + "/pump_offset";
    jobs.push_back({pump_folder, fill_template(read_text(corner.root + "/benches/phase/pump_offset.sp"), keys)});
    keys = common;
    keys["POINTS"] = current_points(corner.vdd);
    std::string current_folder = corner.dir + "/pump_current";
    jobs.push_back({current_folder, fill_template(read_text(corner.root + "/benches/phase/pump_current.sp"), keys)});

    auto results = run_jobs(jobs);
    double cpu = 0;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        cpu += results[j].cpu_seconds;
        std::cout << "cpu_minutes_" << jobs[j].folder.substr(corner.dir.size() + 1) << " = " << results[j].cpu_seconds / 60 << "\n";
    }
    std::cout << "cpu_minutes = " << cpu / 60 << "\n";

    // pump offset at each point
    auto currents = printed_figures(results.back().log);
    std::vector<double> offsets;
    std::cout << "skew_step_ps = " << skew_step * 1e12 << "\n";
    std::cout << "pump_step_ps = " << pump_step * 1e12 << "\n";
    for (std::size_t p = 0; p < pump_points.size(); ++p) {
        std::string k = std::to_string(p), tag = volts_tag(pump_points[p]);
        double up = figure(currents, "icp_up_ua_" + k, current_folder) * 1e-6;
        double down = figure(currents, "icp_dn_ua_" + k, current_folder) * 1e-6;
        auto point = read_pump(pump_folder + "/pump_" + k + ".raw", pump_points[p], corner.vdd);
        // A tenth of the points' spacing: the charge of one cycle stays mostly on Cp until it
        // leaks through R into Cz (35 ns), so a large offset moves vctrl by several mV a cycle.
        if (point.drift > 25e-3)
            throw std::runtime_error("vctrl moved " + number(point.drift * 1e3) + " mV from " + number(pump_points[p]) +
                                     " V in the measured cycles");
        point.current = 0.5 * (up + down);
        point.offset = pump_offset(point.charge, point.current) - point.pin_skew;
        offsets.push_back(point.offset);
        std::cout << "icp_up_ua_" << tag << " = " << up * 1e6 << "\n";
        std::cout << "icp_dn_ua_" << tag << " = " << down * 1e6 << "\n";
        std::cout << "pump_charge_fc_" << tag << " = " << point.charge * 1e15 << "\n";
        std::cout << "pfd_pin_skew_ps_" << tag << " = " << point.pin_skew * 1e12 << "\n";
        std::cout << "vctrl_drift_mv_" << tag << " = " << point.drift * 1e3 << "\n";
        std::cout << "pump_offset_ps_" << tag << " = " << point.offset * 1e12 << "\n";
    }
    double pump_worst = signed_worst(offsets);
    std::cout << "pump_offset_ps = " << pump_worst * 1e12 << "\n";

    // tap skew at each lead
    std::map<int, std::vector<PairTimes>> by_lead;
    for (std::size_t d = 0; d < decks.size(); ++d)
        for (const auto& pair : read_pairs(decks[d], jobs[d].folder + "/tap_skew.raw", corner.vdd))
            by_lead[pair.cycle.lead_ps].push_back(pair);
    std::vector<double> all_skews, spreads;
    int lost = 0, faults = 0;
    for (int lead : leads_ps) {
        const auto& pairs = by_lead[lead];
        if (pairs.size() != static_cast<std::size_t>(taps))
            throw std::runtime_error("lead " + std::to_string(lead) + " ps has " + std::to_string(pairs.size()) + " taps measured");
        std::vector<double> skews, delays;
        double pin_lead = 0;
        std::string tag = "lead" + std::to_string(lead);
        for (int tap = 0; tap < taps; ++tap) {
            const auto& pair = pairs[static_cast<std::size_t>(tap)];
            if (pair.cycle.tap != tap) throw std::runtime_error("taps out of order in the skew decks");
            delays.push_back(pair.refr - pair.ref);
            pin_lead += (pair.ref - pair.div) / taps;
            if (pair.divr) {
                skews.push_back(tap_skew(pair.ref, pair.div, pair.refr, *pair.divr));
                std::cout << "tap_skew_ps_" << tag << "_tap" << tap << " = " << skews.back() * 1e12 << "\n";
            } else {
                ++lost;
                std::cout << "no divr edge for tap " << tap << " at a lead of " << lead << " ps (refr at "
                          << (pair.refr - pair.ref) * 1e9 << " ns after ref)\n";
            }
        }
        bool in_step = true;
        try {
            check_tap_order(delays);
        } catch (const std::exception& error) {
            in_step = false;
            ++faults;
            std::cout << "at a lead of " << lead << " ps: " << error.what() << "\n";
        }
        std::cout << "pin_lead_ps_" << tag << " = " << pin_lead * 1e12 << "\n";
        std::cout << "refr_delay_ns_" << tag << "_tap0 = " << delays.front() * 1e9 << "\n";
        std::cout << "refr_delay_ns_" << tag << "_tap7 = " << delays.back() * 1e9 << "\n";
        if (skews.size() != static_cast<std::size_t>(taps) || !in_step) continue;
        spreads.push_back(rms_spread(skews));
        std::cout << "tap_skew_spread_ps_rms_" << tag << " = " << spreads.back() * 1e12 << "\n";
        all_skews.insert(all_skews.end(), skews.begin(), skews.end());
    }
    if (lost > 0 || faults > 0) {
        throw std::runtime_error(std::to_string(lost) + " of the " + std::to_string(taps * leads_ps.size()) +
                                 " pairs gave no divr edge and " + std::to_string(faults) +
                                 " leads had taps out of step, so the worst tap skew, the spread and error_ps are not measured");
    }
    double skew_worst = signed_worst(all_skews);
    std::cout << "worst_tap_skew_ps = " << skew_worst * 1e12 << "\n";
    std::cout << "tap_skew_spread_ps_rms = " << signed_worst(spreads) * 1e12 << "\n";
    std::cout << "error_ps = " << (std::fabs(pump_worst) + std::fabs(skew_worst)) * 1e12 << "\n";
    return 0;
}

}  // namespace pll
