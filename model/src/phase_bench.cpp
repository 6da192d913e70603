#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "pump_offsets.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"
#include "skew_deck.hpp"
#include "tap_skews.hpp"

namespace pll {
namespace {

constexpr double period = reference_period;
constexpr int taps = line_taps;
const std::vector<double> pump_points{0.4, 0.65, 0.9, 1.15, 1.4};
const std::vector<int> leads_ps{0, 50, 100};

// One ngspice run at a time, because each run of a deck with the randomizer holds about 2 GB
// and the sampled benches are meant to run beside the loop's.
constexpr unsigned parallel_runs = 1;

std::string volts_tag(double volts) {
    std::string text = number(volts);
    for (char& c : text)
        if (c == '.') c = 'p';
    return "v" + text;
}

struct Job {
    std::string folder, deck;
};

// With measure_only the runs already in the folders are measured again and no CPU is known.
std::vector<RunResult> run_jobs(const std::vector<Job>& jobs, bool measure_only) {
    std::vector<RunResult> results(jobs.size());
    if (measure_only) {
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            results[j].log = read_text(jobs[j].folder + "/run.log");
            if (!clean_log(results[j].log)) throw std::runtime_error("an error or failed measurement in " + jobs[j].folder);
            results[j].status = 0;
        }
        return results;
    }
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

// Every (tap, set) at every lead, in one deck so that the operating point is paid once. Each
// lead's taps 0 to 7 are ordered so that every tap falls once on each parity, so both sets serve
// it whatever parity the operating point left.
std::vector<SkewDeck> plan_skew_decks() {
    std::vector<int> all{0, 1, 2, 3, 4, 5, 6, 7};
    std::vector<std::vector<std::pair<int, std::vector<int>>>> groups{{{leads_ps[0], all}, {leads_ps[1], all}, {leads_ps[2], all}}};
    std::vector<SkewDeck> decks;
    for (const auto& deck_groups : groups) {
        std::vector<SkewCycle> sequence;
        for (const auto& [lead, group_taps] : deck_groups)
            for (int tap : both_parity_order(group_taps)) sequence.push_back({lead, tap, true});
        decks.push_back(skew_deck(sequence));
    }
    return decks;
}

}  // namespace

int phase_bench(const std::vector<std::string>& options) {
    double skew_step = 20e-12, pump_step = 20e-12;
    bool measure_only = false;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--measure-only") {
            measure_only = true;
        } else if (options[i] == "--half-step") {
            skew_step /= 2;
            pump_step /= 2;
        } else if (options[i] == "--skew-step" && i + 1 < options.size()) {
            skew_step = std::stod(options[++i]) * 1e-12;
            if (!(skew_step >= 5e-12 && skew_step <= 100e-12)) throw std::runtime_error("--skew-step takes 5 to 100 ps");
        } else {
            throw std::runtime_error("phase: unknown option " + options[i] + " (--half-step, --skew-step PS, --measure-only)");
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
        keys["START"] = skew_start_tries().front().options;
        keys["OPTRAN"] = skew_start_tries().front().optran;
        jobs.push_back({corner.dir + "/skew_" + std::to_string(d), fill_template(skew_template, keys)});
    }
    std::string pump_folder = corner.dir + "/pump_offset";
    jobs.push_back({pump_folder, pump_offset_deck(corner, codes.icp, pump_points, pump_step)});
    std::string current_folder = corner.dir + "/pump_current";
    jobs.push_back({current_folder, pump_current_deck(corner, codes.icp, pump_points)});

    auto results = run_jobs(jobs, measure_only);
    if (measure_only) {
        std::cout << "runs of an earlier bench measured again, so their CPU is not known here\n";
    } else {
        double cpu = 0;
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            cpu += results[j].cpu_seconds;
            std::cout << "cpu_minutes_" << jobs[j].folder.substr(corner.dir.size() + 1) << " = " << results[j].cpu_seconds / 60 << "\n";
        }
        std::cout << "cpu_minutes = " << cpu / 60 << "\n";
    }

    // pump offset at each point
    auto pump = read_pump_offsets(pump_folder, results.back().log, current_folder, pump_points, corner.vdd);
    std::cout << "skew_step_ps = " << skew_step * 1e12 << "\n";
    std::cout << "pump_step_ps = " << pump_step * 1e12 << "\n";
    for (std::size_t p = 0; p < pump_points.size(); ++p) {
        std::string tag = volts_tag(pump_points[p]);
        std::cout << "icp_up_ua_" << tag << " = " << pump.up[p] * 1e6 << "\n";
        std::cout << "icp_dn_ua_" << tag << " = " << pump.down[p] * 1e6 << "\n";
        std::cout << "pump_charge_fc_" << tag << " = " << pump.charge[p] * 1e15 << "\n";
        std::cout << "charge_slope_ua_" << tag << " = " << pump.slope[p] * 1e6 << "\n";
        std::cout << "vctrl_drift_mv_" << tag << " = " << pump.drift[p] * 1e3 << "\n";
        std::cout << "pump_offset_ps_" << tag << " = " << pump.offset[p] * 1e12 << "\n";
    }
    double pump_worst = pump.worst;
    std::cout << "pump_offset_ps = " << pump_worst * 1e12 << "\n";

    // bias and line span of each skew deck, read before any edge
    std::vector<Waveforms> skew_waves;
    bool slow = false;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        skew_waves.push_back(read_raw(jobs[d].folder + "/tap_skew.raw"));
        auto bias = read_bias(decks[d], skew_waves.back(), corner.vdd);
        std::string tag = "_skew" + std::to_string(d);
        std::cout << "nbias_start_v" << tag << " = " << bias.nbias_start << "\n";
        std::cout << "pbias_start_v" << tag << " = " << bias.pbias_start << "\n";
        std::cout << "nbias_v" << tag << " = " << bias.nbias_mean << "\n";
        std::cout << "pbias_v" << tag << " = " << bias.pbias_mean << "\n";
        std::cout << "line_span_ns" << tag << " = " << bias.span * 1e9 << "\n";
        try {
            check_line_span(bias.span, period);
        } catch (const std::exception& error) {
            slow = true;
            std::cout << "skew deck " << d << ": " << error.what() << "\n";
        }
    }
    if (slow) throw std::runtime_error("the line's bias started in its slow state, so the tap skews are not measured");

    // tap skew of every (tap, set) at each lead
    std::map<int, std::vector<PairTimes>> by_lead;
    for (std::size_t d = 0; d < decks.size(); ++d)
        for (const auto& pair : read_pairs(decks[d], skew_waves[d], "skew deck " + std::to_string(d), corner.vdd))
            by_lead[pair.cycle.lead_ps].push_back(pair);
    std::vector<double> all_skews, spreads;
    int faults = 0;
    for (int lead : leads_ps) {
        auto pairs = by_lead[lead];
        std::string tag = "lead" + std::to_string(lead);
        std::vector<std::pair<int, int>> served;
        for (const auto& pair : pairs) served.push_back({pair.cycle.tap, pair.set});
        auto gap = pair_coverage(served, taps);
        if (!gap.empty()) {
            ++faults;
            std::cout << "at a lead of " << lead << " ps: " << gap << "\n";
            continue;
        }
        std::sort(pairs.begin(), pairs.end(), [](const PairTimes& a, const PairTimes& b) {
            return std::make_pair(a.set, a.cycle.tap) < std::make_pair(b.set, b.cycle.tap);
        });

        std::vector<double> skews;
        double pin_lead = 0;
        for (const auto& pair : pairs) {
            skews.push_back(tap_skew(pair.ref, pair.div, pair.refr, pair.divr));
            pin_lead += (pair.ref - pair.div) / static_cast<double>(pairs.size());
            std::cout << "tap_skew_ps_" << tag << "_tap" << pair.cycle.tap << "_set" << set_name(pair.set) << " = "
                      << skews.back() * 1e12 << "\n";
        }
        bool in_step = true;
        for (int set = 0; set < 2; ++set) {
            std::vector<double> delays, set_skews;
            for (std::size_t p = 0; p < pairs.size(); ++p)
                if (pairs[p].set == set) {
                    delays.push_back(pairs[p].refr - pairs[p].ref);
                    set_skews.push_back(skews[p]);
                }
            double set_mean = 0;
            for (double skew : set_skews) set_mean += skew / static_cast<double>(set_skews.size());
            std::cout << "tap_skew_mean_ps_" << tag << "_set" << set_name(set) << " = " << set_mean * 1e12 << "\n";
            std::cout << "tap_skew_spread_ps_rms_" << tag << "_set" << set_name(set) << " = " << rms_spread(set_skews) * 1e12 << "\n";
            try {
                check_tap_order(delays);
            } catch (const std::exception& error) {
                in_step = false;
                std::cout << "at a lead of " << lead << " ps, set " << set_name(set) << ": " << error.what() << "\n";
            }
            std::cout << "refr_delay_ns_" << tag << "_set" << set_name(set) << "_tap0 = " << delays.front() * 1e9 << "\n";
            std::cout << "refr_delay_ns_" << tag << "_set" << set_name(set) << "_tap7 = " << delays.back() * 1e9 << "\n";
        }
        std::cout << "pin_lead_ps_" << tag << " = " << pin_lead * 1e12 << "\n";
        if (!in_step) {
            ++faults;
            continue;
        }
        double mean = 0;
        for (double skew : skews) mean += skew / static_cast<double>(skews.size());
        spreads.push_back(rms_spread(skews));
        std::cout << "tap_skew_mean_ps_" << tag << " = " << mean * 1e12 << "\n";
        std::cout << "tap_skew_spread_ps_rms_" << tag << " = " << spreads.back() * 1e12 << "\n";
        all_skews.insert(all_skews.end(), skews.begin(), skews.end());
    }
    if (faults > 0)
        throw std::runtime_error(std::to_string(faults) + " of the " + std::to_string(leads_ps.size()) +
                                 " leads lack a (tap, set) pair or have taps out of step, so the worst tap skew, the "
                                 "spread and error_ps are not measured");
    double skew_worst = signed_worst(all_skews);
    std::cout << "tap_skew_pairs_measured = " << all_skews.size() << "\n";
    std::cout << "worst_tap_skew_ps = " << skew_worst * 1e12 << "\n";
    std::cout << "tap_skew_spread_ps_rms = " << signed_worst(spreads) * 1e12 << "\n";
    std::cout << "error_ps = " << (std::fabs(pump_worst) + std::fabs(skew_worst)) * 1e12 << "\n";
    return 0;
}

}  // namespace pll
