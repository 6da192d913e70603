#include <cmath>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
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
constexpr int highest_code = 63;
constexpr double supply_rise = 20e-3;

// The measured pair leaves the pins at 0.8 ns, after a falling edge at 0.1 ns has loaded the
// enable register and cleared the sampler. Later edges keep the reference at 100 MHz, so the
// sampler compares the line's end with the next rising edge, 10 ns after the measured one.
constexpr double measured_edge = 0.8e-9;
constexpr double reference_period = 10e-9;
constexpr double pin_edge = 100e-12;

// A run stops soon after the line's end; one whose end has not come 25 ns after the measured
// edge is cut there and fails.
constexpr double run_limit = measured_edge + 25e-9;

// time the sampler's flip-flops get after the line's end, and the run on past tap 7
constexpr double answer_time = 0.6e-9;
constexpr double tap7_margin = 50e-12;

struct Bench {
    Corner corner;
    std::string deck;
    double step = 10e-12;
};

struct Probe {
    int code = -1;
    double span = 0, tap7 = 0, offset = 0;   // offset: Ts, the divider pulse behind the reference pulse at tap 0
    double sampler = 0;                      // bb at the end of the run
    bool clocked = false;                    // the line's end clocked the sampler
    double cpu = 0;
};

// The sampler's answer: true when the line's end came after the next reference edge and the trim
// must speed the line up. Only the codes of the search need one, so only they throw.
bool too_long(const Probe& probe, double vdd) {
    std::string code = std::to_string(probe.code);
    if (!probe.clocked) throw std::runtime_error("the line's end did not clock the sampler at code " + code);
    if (std::fabs(probe.sampler - 0.5 * vdd) < 0.3 * vdd)
        throw std::runtime_error("the sampler's output sits at " + number(probe.sampler) + " V at the end of the run at code " + code);
    return probe.sampler > 0.5 * vdd;
}

std::string edges(double vdd) {
    std::ostringstream text;
    auto point = [&](double t, double v) { text << number(t) << " " << number(v) << " "; };
    point(0, vdd);
    point(0.1e-9, vdd);
    point(0.1e-9 + pin_edge, 0);
    for (int half_period = 0; half_period < 5; ++half_period) {
        double at = measured_edge + half_period * reference_period / 2;
        bool rising = half_period % 2 == 0;
        point(at, rising ? 0 : vdd);
        point(at + pin_edge, rising ? vdd : 0);
    }
    return text.str();
}

std::map<std::string, std::string> deck_keys(const Bench& bench, int code) {
    std::map<std::string, std::string> keys{
        {"HEADER", bench.corner.header},
        {"NETLIST", bench.corner.netlist},
        {"STDCELLS", standard_cells()},
        {"VDD_BLOCK", number(bench.corner.vdd)},
        {"EDGES", edges(bench.corner.vdd)},
        {"HALF", number(0.5 * bench.corner.vdd)},
        {"STOP_NODE", "v(xdut.tap8)"},
        {"ANSWER", number(answer_time)},
        {"STEP", number(bench.step)},
        {"PRINT", number(0.5 * bench.step)},
        {"TSTOP", number(run_limit)},
    };
    trim_bits(keys, code);
    return keys;
}

// One pair through the line at a code, to the line's end and the sampler's answer, or to tap 7
// alone when only the supply sensitivity is wanted
Probe probe(const Bench& bench, const std::string& name, int code, double step, double vdd, bool whole_line) {
    auto keys = deck_keys(bench, code);
    keys["STEP"] = number(step);
    keys["PRINT"] = number(0.5 * step);
    keys["VDD_BLOCK"] = number(vdd);
    keys["HALF"] = number(0.5 * vdd);
    if (!whole_line) {
        keys["STOP_NODE"] = "v(xdut.tap7)";
        keys["ANSWER"] = number(tap7_margin);
    }
    std::string folder = bench.corner.dir + "/" + name;
    auto result = checked_run(folder, fill_template(bench.deck, keys));

    Probe probe;
    probe.code = code;
    probe.cpu = result.cpu_seconds;
    auto waves = read_raw(folder + "/line.raw");
    const auto& t = waves.get("time");
    double half = 0.5 * vdd;
    auto tap0 = crossings(t, waves.get("v(xdut.tap0)"), half, Edge::rising);
    probe.offset = pair_offset(tap0);
    probe.tap7 = edge_delay(tap0, crossings(t, waves.get("v(xdut.tap7)"), half, Edge::rising));
    if (!whole_line) return probe;

    auto tap8 = crossings(t, waves.get("v(xdut.tap8)"), half, Edge::rising);
    probe.span = edge_delay(tap0, tap8);
    auto clock = crossings(t, waves.get("v(xdut.end_first)"), half, Edge::rising);
    probe.clocked = !clock.empty() && clock.back() > tap8.front();
    probe.sampler = waves.get("v(bb)").back();
    return probe;
}

std::string code_folder(int code) { return "code" + std::to_string(code); }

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
    double cpu = 0;
    const double vdd = bench.corner.vdd;

    // trim ends, two runs at once
    std::map<int, Probe> probes;
    auto low = std::async(std::launch::async, probe, std::cref(bench), code_folder(lowest_code), lowest_code, bench.step, vdd, true);
    auto high = std::async(std::launch::async, probe, std::cref(bench), code_folder(highest_code), highest_code, bench.step, vdd, true);
    probes[lowest_code] = low.get();
    probes[highest_code] = high.get();
    cpu += probes[lowest_code].cpu + probes[highest_code].cpu;

    auto at = [&](int code) -> const Probe& {
        auto found = probes.find(code);
        if (found != probes.end()) return found->second;
        Probe fresh = probe(bench, code_folder(code), code, bench.step, vdd, true);
        cpu += fresh.cpu;
        return probes.emplace(code, fresh).first->second;
    };

    // trim search from the interpolated code
    double span_low = probes[lowest_code].span, span_high = probes[highest_code].span;
    int start = interpolated_code(span_low, span_high, lowest_code, highest_code, target_span);
    auto settling = settle_trim(start, lowest_code, highest_code, [&](int code) { return too_long(at(code), vdd); });
    const Probe lock = at(settling.code);
    const Probe other = at(settling.other);

    // the settled code at half the step, and at the raised supply up to tap 7
    auto fine = std::async(std::launch::async, probe, std::cref(bench), code_folder(lock.code) + "_halfstep", lock.code,
                           0.5 * bench.step, vdd, true);
    auto raised = std::async(std::launch::async, probe, std::cref(bench), code_folder(lock.code) + "_supply", lock.code,
                             bench.step, vdd + supply_rise, false);
    Probe halfstep = fine.get();
    Probe supply = raised.get();
    cpu += halfstep.cpu + supply.cpu;

    auto spare = trim_spare(span_low, span_high, slow_period, fast_period);
    double error = settling.at_end ? span_error(lock.span, target_span) : worse_span_error(lock.span, other.span, target_span);
    double supply_mv = supply_rise * 1e3;

    std::cout << "Figures from the schematic (circuits/randomizer.spice) with the PFD and pump as load, "
              << number(bench.step * 1e12) << " ps maximum step, trap integration.\n";
    std::cout << "Trim search from code " << start << ", codes run:";
    for (int code : settling.visited) std::cout << " " << code;
    std::cout << "\n";
    if (settling.at_end)
        std::cout << "The sampler asked for a " << (too_long(lock, vdd) ? "higher" : "lower") << " code up to the end of the trim at code "
                  << lock.code << " without changing sign; the span error is taken there.\n";

    print("span_code0_ns", span_low * 1e9);
    print("span_code63_ns", span_high * 1e9);
    print("trim_spare_long_pct", 100 * spare.long_end);
    print("trim_spare_short_pct", 100 * spare.short_end);
    print("start_code", start);
    print("lock_code", lock.code);
    print("trim_at_end", settling.at_end ? 1 : 0);
    if (settling.at_end) {
        print("inner_code", other.code);
        print("span_inner_ns", other.span * 1e9);
    } else {
        print("dither_code", other.code);
        print("span_dither_ns", other.span * 1e9);
    }
    print("span_lock_ns", lock.span * 1e9);
    print("trim_step_pct", 100 * trim_step(lock.span, other.span));
    print("span_error_pct", 100 * error);
    print("span_halfstep_ns", halfstep.span * 1e9);
    print("halfstep_change_pct", 100 * relative_change(halfstep.span, lock.span));
    print("ts_ps", lock.offset * 1e12);
    print("tap7_ns", lock.tap7 * 1e9);
    print("ts_ps_per_mv", (supply.offset - lock.offset) * 1e12 / supply_mv);
    print("tap7_ps_per_mv", (supply.tap7 - lock.tap7) * 1e12 / supply_mv);
    print("step_ps", bench.step * 1e12);
    print("cpu_minutes", cpu / 60);
    return 0;
}

}  // namespace pll
