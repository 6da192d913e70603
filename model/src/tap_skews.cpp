#include "tap_skews.hpp"

#include <algorithm>
#include <cmath>
#include <future>
#include <stdexcept>
#include <utility>

#include "measure.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"

namespace pll {
namespace {

double mean_of(const std::vector<double>& values) {
    double sum = 0;
    for (double v : values) sum += v;
    return sum / static_cast<double>(values.size());
}

}  // namespace

TapSkews summarize_tap_skews(const std::vector<double>& set_a, const std::vector<double>& set_b) {
    if (set_a.size() != line_taps || set_b.size() != line_taps)
        throw std::invalid_argument("summarize_tap_skews: " + std::to_string(set_a.size()) + " and " +
                                    std::to_string(set_b.size()) + " skews for sets A and B, " + std::to_string(line_taps) +
                                    " each expected");
    std::vector<double> all(set_a);
    all.insert(all.end(), set_b.begin(), set_b.end());
    for (double v : all)
        if (!std::isfinite(v)) throw std::invalid_argument("summarize_tap_skews: a skew is not finite");

    TapSkews skews;
    skews.set_a = set_a;
    skews.set_b = set_b;
    skews.mean = mean_of(all);
    skews.spread = rms_spread(all);
    skews.set_difference = mean_of(set_a) - mean_of(set_b);
    std::size_t worst = worst_index(all);
    skews.worst = all[worst];
    skews.worst_tap = static_cast<int>(worst) % line_taps;
    skews.worst_set = static_cast<int>(worst) / line_taps;
    return skews;
}

TapSkews skews_from_pairs(const std::vector<PairTimes>& pairs) {
    std::vector<std::pair<int, int>> served;
    for (const auto& pair : pairs) served.push_back({pair.cycle.tap, pair.set});
    auto gap = pair_coverage(served, line_taps);
    if (!gap.empty()) throw std::runtime_error(gap + ", so the tap skews are not measured");

    std::vector<PairTimes> sorted(pairs);
    std::sort(sorted.begin(), sorted.end(), [](const PairTimes& a, const PairTimes& b) {
        return std::make_pair(a.set, a.cycle.tap) < std::make_pair(b.set, b.cycle.tap);
    });
    std::vector<double> skews[2], delays[2];
    for (const auto& pair : sorted) {
        skews[pair.set].push_back(tap_skew(pair.ref, pair.div, pair.refr, pair.divr));
        delays[pair.set].push_back(pair.refr - pair.ref);
    }
    for (int set = 0; set < 2; ++set) {
        try {
            check_tap_order(delays[set]);
        } catch (const std::exception& error) {
            throw std::runtime_error("set " + set_name(set) + ": " + error.what() + ", so the tap skews are not measured");
        }
    }
    return summarize_tap_skews(skews[0], skews[1]);
}

std::vector<std::vector<SkewCycle>> plan_tap_skew_runs(int runs, int lead_ps) {
    if (runs != 1 && runs != 2 && runs != 4) throw std::invalid_argument("plan_tap_skew_runs: 1, 2 or 4 runs");
    if (lead_ps < 0 || lead_ps > 100) throw std::invalid_argument("plan_tap_skew_runs: a lead of 0 to 100 ps");
    int share = line_taps / runs;
    std::vector<std::vector<SkewCycle>> plans;
    for (int r = 0; r < runs; ++r) {
        std::vector<int> taps;
        for (int k = 0; k < share; ++k) taps.push_back(r * share + k);
        std::vector<SkewCycle> cycles;
        for (int tap : both_parity_order(taps)) cycles.push_back({lead_ps, tap, true});
        plans.push_back(cycles);
    }
    return plans;
}

TapSkews tap_skews(const Corner& corner, const StoredCodes& codes, const TapSkewOptions& options) {
    if (!(options.step >= 5e-12 && options.step <= 100e-12)) throw std::invalid_argument("tap_skews: a step of 5 to 100 ps");
    std::map<std::string, std::string> common{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root}};
    code_bits(common, "ICP", codes.icp, 5);
    trim_bits(common, codes.trim);
    std::string deck_template = read_text(corner.root + "/benches/phase/tap_skew.sp");

    std::vector<SkewDeck> decks;
    std::vector<std::string> folders, texts;
    for (const auto& cycles : plan_tap_skew_runs(options.runs, options.lead_ps)) {
        decks.push_back(skew_deck(cycles));
        auto keys = common;
        for (auto& [key, value] : skew_keys(decks.back(), corner.vdd)) keys[key] = value;
        keys["TMAX"] = number(options.step);
        folders.push_back(corner.dir + "/tap_skews_" + std::to_string(folders.size()));
        texts.push_back(fill_template(deck_template, keys));
    }

    // every run starts at once and waits for its own machine-wide slot
    std::vector<double> cpu;
    if (options.measure_only) {
        for (const auto& folder : folders)
            if (!clean_log(read_text(folder + "/run.log"))) throw std::runtime_error("an error or failed measurement in " + folder);
    } else {
        std::vector<std::future<RunResult>> running;
        for (std::size_t d = 0; d < decks.size(); ++d)
            running.push_back(std::async(std::launch::async, [&, d]() { return checked_run(folders[d], texts[d]); }));
        std::string failures;
        double failed_cpu = 0;
        for (auto& run : running) {
            try {
                cpu.push_back(run.get().cpu_seconds);
            } catch (const FailedRun& error) {
                failures += std::string(failures.empty() ? "" : "; ") + error.what();
                failed_cpu += error.cpu_seconds;
            }
        }
        if (!failures.empty()) {
            for (double seconds : cpu) failed_cpu += seconds;
            throw FailedRun(failures + " (" + number(failed_cpu / 60) + " CPU minutes in all runs)", failed_cpu);
        }
    }

    std::vector<PairTimes> pairs;
    std::vector<DeckBias> bias;
    std::string slow;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        auto waves = read_raw(folders[d] + "/tap_skew.raw");
        bias.push_back(read_bias(decks[d], waves, corner.vdd));
        try {
            check_line_span(bias.back().span, reference_period);
        } catch (const std::exception& error) {
            slow += std::string(slow.empty() ? "" : "; ") + folders[d] + ": " + error.what();
            continue;
        }
        auto found = read_pairs(decks[d], waves, folders[d], corner.vdd);
        pairs.insert(pairs.end(), found.begin(), found.end());
    }
    if (!slow.empty()) throw std::runtime_error(slow + ", so the tap skews are not measured");

    auto skews = skews_from_pairs(pairs);
    skews.cpu_seconds = cpu;
    skews.bias = bias;
    skews.folders = folders;
    return skews;
}

}  // namespace pll
