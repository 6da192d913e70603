#include <algorithm>
#include <atomic>
#include <cmath>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "span.hpp"

namespace pll {

namespace {

constexpr double target_span = 10e-9;
constexpr double slow_period = 1 / 97.5e6;
constexpr double fast_period = 1 / 102.5e6;
constexpr int lowest_code = 0;
constexpr int highest_code = 127;
constexpr double floor_units = 32;
constexpr double supply_rise = 20e-3;

// Reference timing of the deck: the falling edge that loads the mode registers, the first rising
// edge at the source, then every period
constexpr double first_fall = 0.5e-9;
constexpr double first_edge = 5.55e-9;
constexpr double period = 10e-9;

// A step of the code from the stored one down to 0 loses the pulses that leave while nbias follows
// slowly (the first 40 ns at tt, 60 ns at ss), so the code-0 run holds the reference 40 ns first
// and counts the pulses it still loses.
constexpr double code0_fall = 40.5e-9;

// Every run sets its own code this soon after the operating point, at the stored code. A run that
// also measures the stored code sets its code after that pulse's sampler reading instead.
constexpr double code_time = 0.3e-9;

// The settled code's runs measure their second pulse in trim mode, then turn trim mode off and the
// randomizer on between that pulse's launch and the falling edge that loads them, and measure the
// pair from edge 3, at the supply and 20 mV above it.
constexpr double mode_time = first_edge + period + 4.45e-9;
constexpr int pair_edge = 3;

// The trim walk holds a code for two cycles and reads the sampler this long after the rising
// edge that follows the clean pulse's launch.
constexpr double reading_lag = 2.5e-9;
constexpr int walk_limit = 8;

// stop-time bounds: a run that reaches one has lost its pulse and fails
constexpr double code0_limit = 120e-9;
constexpr double code127_limit = 60e-9;
constexpr double pulse_limit = 40e-9;
constexpr double lock_limit = 60e-9;

// run on past the last awaited rise at the stop node
constexpr double end_margin = 50e-12;

// The running bias holds the reference resistor within about 10% of VDD/3 (0.553 of 0.602 V at
// tt, 0.560 of 0.630 V at ff in the loop's line runs). A start below this share is the slow state.
constexpr double running_share = 0.75;
// In the slow state the stored code spanned 28.5 ns at ff; a running line is within a few percent
// of the period there.
constexpr double stored_span_limit = 0.3;

constexpr unsigned parallel_runs = 2;

struct Bench {
    Corner corner;
    std::string deck;
    double step = 40e-12;
    int icp = 20;
    int stored = 0;
    std::string nodeset;   // .include of an earlier run's operating point, or nothing
};

struct RunSpec {
    std::string name;
    int code = 0;
    double step = 0, supply = 0, tstop = 0;
    int walk_codes = 0;
    int rises = 0;             // rises at the stop node to wait for, from the start
    double after_event = 0;
    double alter_time = code_time;
    std::string stop_node = "v(xdut.tap8)";
    double mode_time = -1;     // trim mode off and the randomizer on, negative for never
    double ref_fall = first_fall;
    bool seeded = true;        // start from the first run's operating point when there is one
};

struct RunOutput {
    RunSpec spec;
    RunResult result;
    Waveforms waves;
    double nbias = 0, pbias = 0, reference_share = 0;
};

std::string level(double vdd, bool high) { return number(high ? vdd : 0.0); }

std::map<std::string, std::string> deck_keys(const Bench& bench, const RunSpec& run) {
    double vdd = bench.corner.vdd;
    std::map<std::string, std::string> keys{
        {"HEADER", bench.corner.header},
        {"NETLIST", bench.corner.netlist},
        {"STDCELLS", standard_cells()},
        {"SUPPLY", number(run.supply)},
        {"MODE_TIME", number(run.mode_time)},
        {"REF_FALL", number(run.ref_fall)},
        {"HALF", number(0.5 * run.supply)},
        {"BENCH_HIGH", number(vdd)},
        {"TSTOP", number(run.tstop)},
        {"WALK_CODES", std::to_string(run.walk_codes)},
        {"RISES", std::to_string(run.rises)},
        {"ALTER_TIME", number(run.alter_time)},
        {"AFTER_EVENT", number(run.after_event)},
        {"STOP_NODE", run.stop_node},
        {"PRINT", number(0.5 * run.step)},
        {"STEP", number(run.step)},
        {"CODE", std::to_string(run.code)},
        {"NODESET", run.seeded ? bench.nodeset : ""},
        {"FIRST_DECISION", number(first_edge + 2 * period + reading_lag)},
        {"DECISION_PERIOD", number(2 * period)},
    };
    if (run.code < lowest_code || run.code > highest_code) throw std::runtime_error("line: code out of the trim");
    for (int bit = 0; bit < 6; ++bit) keys["TRIM" + std::to_string(bit)] = level(vdd, (bench.stored >> bit) & 1);
    keys["COARSE"] = level(vdd, (bench.stored >> 6) & 1);
    code_bits(keys, "ICP", bench.icp, 5);
    return keys;
}

// Runs a deck and checks the bias it started from. output keeps the run's CPU when the check fails.
void execute(const Bench& bench, const RunSpec& spec, RunOutput& output) {
    std::string folder = bench.corner.dir + "/" + spec.name;
    output.spec = spec;
    output.result = checked_run(folder, fill_template(bench.deck, deck_keys(bench, spec)));
    output.waves = read_raw(folder + "/line.raw");
    output.nbias = output.waves.get("v(xdut.nbias)").front();
    output.pbias = output.waves.get("v(xdut.pbias)").front();
    double third = output.waves.get("v(xdut.xbias.third)").front();
    output.reference_share = output.waves.get("v(xdut.xbias.xref)").front() / third;
    if (!(third > 0) || !(output.reference_share >= running_share))
        throw std::runtime_error("the line's bias started in its slow state in " + spec.name + " (nbias " + number(output.nbias) +
                                 " V, pbias " + number(output.pbias) + " V, reference resistor at " +
                                 number(output.reference_share) + " of VDD/3)");
    if (printed_figures(output.result.log).count("lost_pulse"))
        throw std::runtime_error("line: " + spec.name + " lost a pulse in the line (no rise at " + spec.stop_node +
                                 " by the stop time)");
}

// Runs the specs at most two at a time. A failed run throws once all have ended, unless failures
// is given, which then takes each run's failure or null.
std::vector<RunOutput> execute_all(const Bench& bench, const std::vector<RunSpec>& specs,
                                   std::vector<std::exception_ptr>* failures_out = nullptr) {
    std::vector<RunOutput> outputs(specs.size());
    std::vector<std::exception_ptr> failures(specs.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t i = next++; i < specs.size(); i = next++) {
            try {
                execute(bench, specs[i], outputs[i]);
            } catch (...) {
                failures[i] = std::current_exception();
            }
        }
    };
    std::vector<std::future<void>> workers;
    for (unsigned w = 0; w < parallel_runs; ++w) workers.push_back(std::async(std::launch::async, worker));
    for (auto& w : workers) w.get();
    if (failures_out) {
        *failures_out = failures;
        return outputs;
    }
    for (auto& failure : failures)
        if (failure) std::rethrow_exception(failure);
    return outputs;
}

std::vector<double> rises(const RunOutput& run, const std::string& node) {
    return crossings(run.waves.get("time"), run.waves.get(node), 0.5 * run.spec.supply, Edge::rising);
}

int code_at(const RunOutput& run, double at) {
    const auto& t = run.waves.get("time");
    std::vector<double> levels;
    for (const char* bit : {"v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)", "v(trim5)", "v(coarse)"})
        levels.push_back(value_at(t, run.waves.get(bit), at));
    return code_from_levels(levels, run.spec.supply);
}

// The n-th pulse, checked against a code at the pins while it ran
LinePulse pulse_at(const RunOutput& run, std::size_t n, int code) {
    auto pulse = nth_pulse(rises(run, "v(xdut.tap0)"), rises(run, "v(xdut.tap8)"), n);
    auto tap7 = rises(run, "v(xdut.tap7)");
    if (n >= tap7.size() || !whole_pulse(pulse.launch, tap7[n], pulse.arrival))
        throw std::runtime_error("line: pulse " + std::to_string(n) + " of " + run.spec.name +
                                 " was lost in the line, or its edges do not belong together");
    if (code_at(run, pulse.launch) != code || code_at(run, pulse.arrival) != code)
        throw std::runtime_error("line: the trim pins did not hold code " + std::to_string(code) + " under pulse " +
                                 std::to_string(n) + " in " + run.spec.name);
    return pulse;
}

// The last two pulses to reach the line's end, whole and at a code, and how many pulses that left
// tap 0 before the last one never arrived
struct EndPulses {
    LinePulse early, late;
    int lost = 0;
};

EndPulses last_pulses(const RunOutput& run, int code) {
    auto tap0 = rises(run, "v(xdut.tap0)");
    auto tap7 = rises(run, "v(xdut.tap7)");
    auto tap8 = rises(run, "v(xdut.tap8)");
    if (tap8.size() < 2) throw std::runtime_error("line: fewer than two pulses reached the line's end in " + run.spec.name);
    EndPulses ends;
    try {
        ends.early = arrived_pulse(tap0, tap7, tap8[tap8.size() - 2]);
        ends.late = arrived_pulse(tap0, tap7, tap8.back());
    } catch (const std::invalid_argument&) {
        throw std::runtime_error("line: the last pulses at the line's end in " + run.spec.name + " match no pulse at tap 0");
    }
    for (double at : {ends.early.launch, ends.early.arrival, ends.late.launch, ends.late.arrival})
        if (code_at(run, at) != code)
            throw std::runtime_error("line: the trim pins did not hold code " + std::to_string(code) + " in " + run.spec.name);
    auto launched = std::count_if(tap0.begin(), tap0.end(), [&](double at) { return at <= ends.late.launch; });
    ends.lost = static_cast<int>(launched) - static_cast<int>(tap8.size());
    return ends;
}

struct Walk {
    TrimSettling settling;
    std::map<int, double> spans;
    std::map<int, bool> answers;
};

// The deck's walk read back from its waveforms: the code at the pins and the sampler's levels at
// each reading, the clean pulse's span at each code, and the settling recomputed from them
Walk read_walk(const RunOutput& run, int start, int visited) {
    auto tap0 = rises(run, "v(xdut.tap0)");
    auto tap8 = rises(run, "v(xdut.tap8)");
    auto tap7 = rises(run, "v(xdut.tap7)");
    const auto& t = run.waves.get("time");
    double vdd = run.spec.supply;
    Walk walk;
    std::vector<int> codes;
    for (int step = 0; step < visited; ++step) {
        std::size_t n = static_cast<std::size_t>(2 * step + 1);
        double reading = first_edge + (2 * step + 2) * period + reading_lag;
        if (n >= tap0.size()) throw std::runtime_error("line: no pulse left tap 0 for reading " + std::to_string(step));
        int code = code_at(run, tap0[n]);
        bool arrived = n < tap8.size() && tap8[n] < reading;
        if (arrived && code_at(run, tap8[n]) != code)
            throw std::runtime_error("line: the trim code changed under the clean pulse at code " + std::to_string(code));
        double end_first = value_at(t, run.waves.get("v(xdut.end_first)"), reading);
        double bb = value_at(t, run.waves.get("v(bb)"), reading);
        bool clocked = end_first > 0.5 * vdd;
        if (arrived && !clocked)
            throw std::runtime_error("line: the line's end did not clock the sampler at code " + std::to_string(code));
        if (!arrived && clocked)
            throw std::runtime_error("line: the sampler was clocked before the pulse at code " + std::to_string(code) + " arrived");
        codes.push_back(code);
        walk.answers[code] = sampler_long(end_first, bb, vdd);
        if (arrived && (n >= tap7.size() || !whole_pulse(tap0[n], tap7[n], tap8[n])))
            throw std::runtime_error("line: the clean pulse at code " + std::to_string(code) + " was lost in the line");
        if (arrived) walk.spans[code] = tap8[n] - tap0[n];
    }
    walk.settling = settle_trim(start, lowest_code, highest_code, [&](int code) {
        auto found = walk.answers.find(code);
        if (found == walk.answers.end())
            throw std::runtime_error("line: the trim walk ended after " + std::to_string(visited) + " codes from code " +
                                     std::to_string(start) + " without the sampler's answer changing");
        return found->second;
    });
    if (walk.settling.visited != codes) throw std::runtime_error("line: the deck's trim walk and the bench's settling disagree");
    return walk;
}

double walk_span(const Walk& walk, int code) {
    auto found = walk.spans.find(code);
    if (found == walk.spans.end())
        throw std::runtime_error("line: the pulse at code " + std::to_string(code) + " had not reached the line's end at its reading");
    return found->second;
}

struct PairPulse {
    double ts = 0, tap7 = 0;
};

// Ts and the reference pulse's delay to tap 7 of the pair from a reference edge. The two pulses
// of trim mode come first, then one pair an edge from edge 2.
PairPulse pair_at(const RunOutput& run, int edge) {
    auto tap0 = rises(run, "v(xdut.tap0)");
    auto tap7 = rises(run, "v(xdut.tap7)");
    std::size_t first = static_cast<std::size_t>(2 + 2 * (edge - 2));
    if (tap0.size() < first + 2 || tap7.size() < first + 2)
        throw std::runtime_error("line: the pair from edge " + std::to_string(edge) + " did not reach tap 7 in " + run.spec.name);
    double launch = tap0[first];
    double expected = first_edge + edge * period;
    if (!(launch > expected && launch < expected + 2e-9) || code_at(run, launch) != run.spec.code ||
        code_at(run, tap7[first + 1]) != run.spec.code)
        throw std::runtime_error("line: no pair from edge " + std::to_string(edge) + " at the settled code in " + run.spec.name);
    PairPulse pair;
    pair.ts = tap0[first + 1] - launch;
    pair.tap7 = tap7[first] - launch;
    if (!(pair.ts > 0.2e-9 && pair.ts < 0.5 * period) || !(pair.tap7 > 0))
        throw std::runtime_error("line: no divider pulse behind the reference pulse from edge " + std::to_string(edge) + " in " +
                                 run.spec.name + " (" + number(pair.ts * 1e9) + " ns)");
    return pair;
}

// Span at which the sampler turns over, from a run that went on past the next reference edge:
// its clock rose after the first pulse's end and its data after that edge, both after the falling
// edge that cleared them. -1 when the run does not show both.
double turnover(const RunOutput& run, const LinePulse& pulse) {
    auto clock = rises(run, "v(xdut.end_first)");
    auto data = rises(run, "v(xdut.ref_late)");
    auto reference = rises(run, "v(ref)");
    double cleared = first_edge + 0.5 * period + 0.5e-9;
    if (reference.size() < 2 || !(pulse.arrival > cleared)) return -1;
    double clock_rise = -1, data_rise = -1;
    for (double at : clock)
        if (at > pulse.arrival) {
            clock_rise = at;
            break;
        }
    for (double at : data)
        if (at > reference[1]) {
            data_rise = at;
            break;
        }
    if (clock_rise < 0 || data_rise < 0) return -1;
    return sampler_threshold(pulse.span(), clock_rise, data_rise);
}

// Later runs start their operating point from this run's, at the same stored code and supply.
// Seeded across codes, ngspice's search failed at ff (codes 0 and 127 from code 28), and seeded
// 20 mV below its supply it came up in the bias's slow state at ff.
void seed_operating_point(Bench& bench, const RunOutput& run) {
    std::string file = bench.corner.dir + "/" + run.spec.name + "/nodeset.spice";
    std::ofstream out(file);
    out << operating_point_nodeset(run.result.log);
    if (!out) throw std::runtime_error("line: cannot write " + file);
    bench.nodeset = ".include " + file;
}

void print(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

}  // namespace

int line_bench(const std::vector<std::string>& options) {
    Bench bench;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--step" && i + 1 < options.size()) {
            bench.step = std::stod(options[++i]) * 1e-12;
            if (!(bench.step >= 1e-12 && bench.step <= 40e-12))
                throw std::runtime_error("--step takes the maximum step in ps, 1 to 40");
        } else {
            throw std::runtime_error("line: unknown option " + options[i] + " (--step PS)");
        }
    }
    bench.corner = corner_from_env();
    bench.deck = read_text(bench.corner.root + "/benches/line/pulse.sp");
    auto codes = stored_codes(bench.corner.root, bench.corner.name, true);
    bench.icp = codes.icp;
    bench.stored = codes.trim;
    const double vdd = bench.corner.vdd;
    double cpu = 0;
    std::vector<std::pair<std::string, double>> run_cpu;
    auto account = [&](const std::vector<RunOutput>& outputs) {
        for (const auto& output : outputs) {
            cpu += output.result.cpu_seconds;
            run_cpu.emplace_back(output.spec.name, output.result.cpu_seconds);
        }
    };

    // The stored code's first pulse and its sampler turnover, then code 127 in the same run, whose
    // operating point seeds every later run at the corner's supply. Code 0 runs beside the walk
    // unless the walk's start needs it. The bias takes a few cycles to follow a large step of the
    // code, partly because the line's pulses shift it from its idle value, so each end is measured
    // on the last two of its pulses to arrive, which left 18 to 30 ns after the change at code 127
    // and 55 ns or more after it at code 0, and the change between them is printed.
    double after_stored = first_edge + period + reading_lag;
    RunSpec high{"stored_code127", highest_code, bench.step, vdd, code127_limit, 0, 5, end_margin, after_stored};
    RunSpec low{"code0", lowest_code, bench.step, vdd, code0_limit, 0, 3, end_margin};
    low.ref_fall = code0_fall;
    auto first = execute_all(bench, {high});
    account(first);
    const RunOutput& top = first[0];
    auto stored_pulse = pulse_at(top, 0, bench.stored);
    double span_stored = stored_pulse.span();
    auto high_pulses = last_pulses(top, highest_code);
    double span_high_early = high_pulses.early.span(), span_high = high_pulses.late.span();
    if (std::fabs(span_stored / target_span - 1) > stored_span_limit)
        throw std::runtime_error("line: the stored code " + std::to_string(bench.stored) + " spans " + number(span_stored * 1e9) +
                                 " ns, so the line's bias is not in its running state");
    seed_operating_point(bench, top);

    // The walk starts between the stored code and the end on the far side of the sampler's
    // turnover. The span is far from a / (32 + code) + b over the whole trim, because the DAC
    // loses current at the top codes, so the ends alone would start it several codes off.
    double threshold = turnover(top, stored_pulse);
    double start_target = threshold > 0 ? threshold : target_span;
    double walk_stop = first_edge + 2 * walk_limit * period + reading_lag + 1e-9;
    RunSpec walk_spec{"walk", bench.stored, bench.step, vdd, walk_stop, walk_limit};
    std::vector<RunOutput> bottom, walked;
    if (span_stored > start_target || bench.stored == lowest_code) {
        if (span_stored > start_target && bench.stored < highest_code)
            walk_spec.code = interpolated_code(span_stored, span_high, bench.stored, highest_code, floor_units, start_target);
        auto both = execute_all(bench, {low, walk_spec});
        bottom.push_back(both[0]);
        walked.push_back(both[1]);
    } else {
        bottom = execute_all(bench, {low});
        double span_low = last_pulses(bottom[0], lowest_code).late.span();
        walk_spec.code = interpolated_code(span_low, span_stored, lowest_code, bench.stored, floor_units, start_target);
        walked = execute_all(bench, {walk_spec});
    }
    account(bottom);
    account(walked);
    int start = walk_spec.code;
    auto low_pulses = last_pulses(bottom[0], lowest_code);
    double span_low_early = low_pulses.early.span(), span_low = low_pulses.late.span();
    auto figures = printed_figures(walked[0].result.log);
    int visited = static_cast<int>(figure(figures, "walk_codes_visited", bench.corner.dir + "/walk"));
    Walk walk = read_walk(walked[0], start, visited);
    const auto& settling = walk.settling;
    double span_lock = walk_span(walk, settling.code), span_other = walk_span(walk, settling.other);

    // The settled code set after the operating point: its second pulse at the step and at half of
    // it, and the pair from edge 3 at the supply and 20 mV above it. The runs turn the randomizer on
    // alike, so the spans share their history.
    int lock = settling.code;
    int pair_rises = 2 + 2 * (pair_edge - 1);
    RunSpec coarse{"lock", lock, bench.step, vdd, lock_limit, 0, pair_rises, end_margin, code_time, "v(xdut.tap7)", mode_time};
    RunSpec raised{"lock_raised", lock, bench.step, vdd + supply_rise, lock_limit, 0, pair_rises, end_margin, code_time,
                   "v(xdut.tap7)", mode_time};
    raised.seeded = false;
    RunSpec fine{"lock_halfstep", lock, 0.5 * bench.step, vdd, pulse_limit, 0, 2, end_margin, code_time, "v(xdut.tap8)", mode_time};
    std::vector<std::exception_ptr> failures;
    auto last = execute_all(bench, {fine, coarse, raised}, &failures);
    if (failures[0]) std::rethrow_exception(failures[0]);
    if (failures[1]) std::rethrow_exception(failures[1]);
    std::string supply_failure;
    if (failures[2]) {
        try {
            std::rethrow_exception(failures[2]);
        } catch (const std::exception& error) {
            supply_failure = error.what();
        }
    }
    account(last);
    if (!supply_failure.empty()) last.pop_back();
    auto lock_pulse = pulse_at(last[1], 1, lock);
    double span_fine = pulse_at(last[0], 1, lock).span(), span_coarse = lock_pulse.span();
    auto pair = pair_at(last[1], pair_edge);
    PairPulse pair_raised;
    if (supply_failure.empty()) pair_raised = pair_at(last[2], pair_edge);
    const auto& t_lock = last[1].waves.get("time");
    double nbias_lock = value_at(t_lock, last[1].waves.get("v(xdut.nbias)"), lock_pulse.launch);
    double pbias_lock = value_at(t_lock, last[1].waves.get("v(xdut.pbias)"), lock_pulse.launch);

    auto spare = trim_spare(span_low, span_high, slow_period, fast_period);
    double error = settling.at_end ? span_error(span_lock, target_span) : worse_span_error(span_lock, span_other, target_span);
    double supply_mv = supply_rise * 1e3;

    std::cout << "Figures from the schematic (circuits/randomizer.spice) with the PFD and pump as load, "
              << number(bench.step * 1e12) << " ps maximum step, trap integration, trim mode on reference pulses.\n";
    std::cout << "Every run starts from its operating point at the stored code " << bench.stored << " and sets its own code "
              << number(code_time * 1e9) << " ns later.\n";
    std::cout << "Trim walk from code " << start << ", codes run:";
    for (int code : settling.visited) std::cout << " " << code << (walk.answers.at(code) ? " (long)" : " (short)");
    std::cout << "\n";
    if (threshold <= 0) std::cout << "The sampler's turnover was not read at the stored code; the walk started from the code for 10 ns.\n";
    if (settling.at_end)
        std::cout << "The sampler asked for a " << (walk.answers.at(lock) ? "higher" : "lower")
                  << " code up to the end of the trim at code " << lock << " without changing sign; the span error is taken there.\n";

    print("span_code0_ns", span_low * 1e9);
    print("code0_settle_pct", 100 * relative_change(span_low, span_low_early));
    print("code0_lost_pulses", low_pulses.lost);
    print("span_code127_ns", span_high * 1e9);
    print("code127_settle_pct", 100 * relative_change(span_high, span_high_early));
    print("code127_lost_pulses", high_pulses.lost);
    print("trim_spare_long_pct", 100 * spare.long_end);
    print("trim_spare_short_pct", 100 * spare.short_end);
    print("stored_code", bench.stored);
    print("span_stored_ns", span_stored * 1e9);
    if (threshold > 0) print("sampler_turnover_ns", threshold * 1e9);
    print("start_code", start);
    print("walk_codes", static_cast<double>(settling.visited.size()));
    print("lock_code", lock);
    print("trim_at_end", settling.at_end ? 1 : 0);
    if (settling.at_end) {
        print("inner_code", settling.other);
        print("span_inner_ns", span_other * 1e9);
    } else {
        print("dither_code", settling.other);
        print("span_dither_ns", span_other * 1e9);
    }
    print("span_lock_ns", span_lock * 1e9);
    print("trim_step_pct", 100 * trim_step(span_lock, span_other));
    print("span_error_pct", 100 * error);
    print("span_lock_set_ns", span_coarse * 1e9);
    print("walk_history_pct", 100 * relative_change(span_lock, span_coarse));
    print("span_halfstep_ns", span_fine * 1e9);
    print("halfstep_change_pct", 100 * relative_change(span_fine, span_coarse));
    print("ts_ps", pair.ts * 1e12);
    print("tap7_ns", pair.tap7 * 1e9);
    if (supply_failure.empty()) {
        print("ts_ps_per_mv", (pair_raised.ts - pair.ts) * 1e12 / supply_mv);
        print("tap7_ps_per_mv", (pair_raised.tap7 - pair.tap7) * 1e12 / supply_mv);
    }
    print("nbias_start_v", top.nbias);
    print("pbias_start_v", top.pbias);
    print("bias_reference_share", top.reference_share);
    print("nbias_lock_v", nbias_lock);
    print("pbias_lock_v", pbias_lock);
    print("step_ps", bench.step * 1e12);
    for (const auto& [name, seconds] : run_cpu) print("cpu_s_" + name, seconds);
    print("cpu_minutes", cpu / 60);
    if (!supply_failure.empty()) {
        std::cerr << "pllchar: no figure per mV of supply: " << supply_failure << "\n";
        return 1;
    }
    return 0;
}

}  // namespace pll
