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

const std::vector<SkewStart>& skew_start_tries() {
    static const std::vector<SkewStart> tries{
        {"the 1 Tohm shunt", "rshunt=1e12", "optran 1 1 1 1n 4n 0", "", false},
        {"gmin at 1e-10 without the shunt", "gmin=1e-10", "optran 1 1 1 1n 4n 0", "_gmin", false},
        {"a 100 ns transient start at gmin 1e-10 without the shunt", "gmin=1e-10", "optran 1 1 1 1n 100n 0", "_transient", true}};
    return tries;
}

int first_skew_try(const std::string& corner) {
    if (corner == "tt" || corner == "ss") return 0;
    if (corner == "ff") return 1;
    throw std::invalid_argument("first_skew_try: no corner \"" + corner + "\"");
}

TryOutcome first_working_try(int tries, const std::function<double(int)>& attempt) {
    TryOutcome outcome;
    std::string failures;
    for (int i = 0; i < tries; ++i) {
        try {
            outcome.cpu_seconds += attempt(i);
            outcome.index = i;
            return outcome;
        } catch (const FailedRun& failure) {
            outcome.cpu_seconds += failure.cpu_seconds;
            outcome.failures.push_back(std::string(failure.what()) + " (" + number(failure.cpu_seconds / 60) + " CPU minutes)");
            failures += (failures.empty() ? "" : "; ") + outcome.failures.back();
        }
    }
    if (tries < 1) throw FailedRun("no try to take", 0);
    throw FailedRun("every try failed: " + failures, outcome.cpu_seconds);
}

namespace {

// ngspice's transient operating point runs the circuit from rest for a while, so a stepping try
// that reaches it is stopped and fails.
const std::string transient_note = "Transient op started";

struct RunStart {
    TryOutcome outcome;
    std::string folder;
    Waveforms waves;
    DeckBias bias;
};

void check_start_log(const std::string& folder, const std::string& log, bool transient, double cpu) {
    if (!transient && log.find(transient_note) != std::string::npos)
        throw FailedRun(folder + ": the operating point reached ngspice's transient start", cpu);
    if (!clean_log(log)) throw FailedRun("an error or failed measurement in " + folder + " (see run.log)", cpu);
}

}  // namespace

TapSkews tap_skews(const Corner& corner, const StoredCodes& codes, const TapSkewOptions& options) {
    if (!(options.step >= 5e-12 && options.step <= 100e-12)) throw std::invalid_argument("tap_skews: a step of 5 to 100 ps");
    std::map<std::string, std::string> common{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root}};
    code_bits(common, "ICP", codes.icp, 5);
    trim_bits(common, codes.trim);
    std::string deck_template = read_text(corner.root + "/benches/phase/tap_skew.sp");

    std::vector<SkewDeck> decks;
    std::vector<std::map<std::string, std::string>> run_keys;
    std::vector<std::string> folders;
    for (const auto& cycles : plan_tap_skew_runs(options.runs, options.lead_ps)) {
        decks.push_back(skew_deck(cycles));
        auto keys = common;
        for (auto& [key, value] : skew_keys(decks.back(), corner.vdd)) keys[key] = value;
        keys["TMAX"] = number(options.step);
        folders.push_back(corner.dir + "/tap_skews_" + std::to_string(folders.size()));
        run_keys.push_back(keys);
    }

    // A try holds when ngspice ends cleanly without a transient start and the line's span shows
    // the bias running, so a start in its slow state sends the run to its next try.
    const auto& tries = skew_start_tries();
    const int first = first_skew_try(corner.name);
    auto run_deck = [&](std::size_t d) {
        RunStart run;
        auto attempt = [&](int i) {
            std::string folder = folders[d] + tries[i].suffix;
            double cpu = 0;
            if (options.measure_only) {
                std::string log;
                try {
                    log = read_text(folder + "/run.log");
                } catch (const std::exception& error) {
                    throw FailedRun(error.what(), 0);
                }
                check_start_log(folder, log, tries[i].transient, 0);
            } else {
                auto keys = run_keys[d];
                keys["START"] = tries[i].options;
                keys["OPTRAN"] = tries[i].optran;
                auto result = run_ngspice(folder, fill_template(deck_template, keys), tries[i].transient ? "" : transient_note);
                cpu = result.cpu_seconds;
                check_start_log(folder, result.log, tries[i].transient, cpu);
                if (result.status != 0) throw FailedRun("ngspice failed in " + folder + " (see run.log)", cpu);
            }
            try {
                run.waves = read_raw(folder + "/tap_skew.raw");
                run.bias = read_bias(decks[d], run.waves, corner.vdd);
                check_line_span(run.bias.span, reference_period);
            } catch (const std::exception& error) {
                throw FailedRun(folder + ": " + error.what(), cpu);
            }
            run.folder = folder;
            return cpu;
        };
        run.outcome = first_working_try(static_cast<int>(tries.size()) - first, [&](int i) { return attempt(i + first); });
        run.outcome.index += first;
        return run;
    };

    // every run starts at once and waits for its own machine-wide slot
    std::vector<std::future<RunStart>> running;
    for (std::size_t d = 0; d < decks.size(); ++d) running.push_back(std::async(std::launch::async, run_deck, d));
    std::vector<RunStart> runs;
    std::string failures;
    double failed_cpu = 0;
    for (auto& run : running) {
        try {
            runs.push_back(run.get());
        } catch (const FailedRun& error) {
            failures += std::string(failures.empty() ? "" : "; ") + error.what();
            failed_cpu += error.cpu_seconds;
        }
    }
    if (!failures.empty()) {
        for (const auto& run : runs) failed_cpu += run.outcome.cpu_seconds;
        throw FailedRun(failures + " (" + number(failed_cpu / 60) + " CPU minutes in all runs), so the tap skews are not measured",
                        failed_cpu);
    }

    std::vector<PairTimes> pairs;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        auto found = read_pairs(decks[d], runs[d].waves, runs[d].folder, corner.vdd);
        pairs.insert(pairs.end(), found.begin(), found.end());
    }

    auto skews = skews_from_pairs(pairs);
    for (const auto& run : runs) {
        if (!options.measure_only) skews.cpu_seconds.push_back(run.outcome.cpu_seconds);
        skews.bias.push_back(run.bias);
        skews.folders.push_back(run.folder);
        skews.start_try.push_back(run.outcome.index);
        skews.failed_tries.insert(skews.failed_tries.end(), run.outcome.failures.begin(), run.outcome.failures.end());
    }
    return skews;
}

}  // namespace pll
