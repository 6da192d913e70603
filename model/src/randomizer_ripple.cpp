// The randomizer's divr and refr paths cross the same starved stages over the same interval, so
// ripple on its supply mostly cancels at the PFD. Each frequency is run twice with the ripple's
// phase 90 degrees apart and compared cycle by cycle with a run without ripple; the two
// deviations of a cycle give the amplitude of its linear response over every ripple phase.
#include "randomizer_ripple.hpp"

#include <cmath>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <stdexcept>
#include <utility>

#include "measure.hpp"
#include "run.hpp"
#include "skew.hpp"
#include "span.hpp"

namespace pll {
namespace {

constexpr double period = 10e-9, slot = period / 8;
constexpr double first_fall = 1e-9, first_rise = 3e-9, edge_time = 100e-12, select_delay = 0.5e-9;
constexpr double window_start = 1.0e-9, window_length = 4.0e-9, divr_window = 0.35e-9;
const std::vector<double> ripple_frequencies{10e6, 99e6};
constexpr double target_ripple = 20e-3;

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    std::string text;
    for (const auto& [time, value] : points) text += (text.empty() ? "" : " ") + number(time) + " " + number(value);
    return text;
}

// reference and divider in step, select of cycle c + 1 set just after cycle c's reference edge
std::map<std::string, std::string> cycle_keys(const RippleCycles& cycles, double vdd) {
    std::vector<std::pair<double, double>> edges{{0, vdd}, {first_fall, vdd}, {first_fall + edge_time, 0}};
    for (double rise : cycles.starts)
        edges.insert(edges.end(), {{rise, 0}, {rise + edge_time, vdd}, {rise + period / 2, vdd}, {rise + period / 2 + edge_time, 0}});
    std::map<std::string, std::string> keys{{"REF_PWL", pwl(edges)}, {"DIV_PWL", pwl(edges)}, {"TSTOP", number(cycles.stop)}};
    for (int bit = 0; bit < 3; ++bit) {
        auto level = [&](std::size_t c) { return (cycles.taps[c] >> bit) & 1 ? vdd : 0.0; };
        std::vector<std::pair<double, double>> select{{0, level(0)}};
        for (std::size_t c = 0; c + 1 < cycles.taps.size(); ++c) {
            double change = cycles.starts[c] + select_delay;
            select.insert(select.end(), {{change, level(c)}, {change + edge_time, level(c + 1)}});
        }
        keys["SEL" + std::to_string(bit) + "_PWL"] = pwl(select);
    }
    return keys;
}

std::vector<double> rising_after(const Waveforms& waves, const std::string& name, double level, double from) {
    std::vector<double> kept;
    for (double e : crossings(waves.get("time"), waves.get(name), level, Edge::rising))
        if (e > from) kept.push_back(e);
    return kept;
}

std::string frequency_tag(double frequency) { return std::to_string(static_cast<int>(std::lround(frequency / 1e6))) + "mhz"; }

std::string run_name(double frequency, double phase) {
    return "ripple_" + frequency_tag(frequency) + "_" + std::to_string(static_cast<int>(phase)) + "deg";
}

const std::string head_current_name = "i(@m.xrandomizer.xbias.xmhd.msky130_fd_pr__pfet_01v8[id])";
const std::string foot_current_name = "i(@m.xrandomizer.xbias.xmfd.msky130_fd_pr__nfet_01v8[id])";

// A stepping try that reaches ngspice's transient operating point is stopped and counts as
// failed. The transient try can leave the bias in its slow state, which the span check catches.
const std::string transient_note = "Transient op started";

RunResult start_try(const std::string& folder, const std::string& deck, bool transient) {
    auto result = run_ngspice(folder, deck, transient ? "" : transient_note);
    if (!transient && result.log.find(transient_note) != std::string::npos)
        throw FailedRun("the operating point of " + folder + " needed a transient start", result.cpu_seconds);
    if (result.status != 0 || !clean_log(result.log))
        throw FailedRun("ngspice failed or printed an error in " + folder + " (see run.log)", result.cpu_seconds);
    return result;
}

struct StartTry {
    bool held = false, shunt = true, transient = false;
};

// A ripple run holds every node at the static run's operating point by .ic, so it starts in the
// static run's bias state without a search of its own. The ripple source's nodes are left free.
// Note that the 90 degree runs therefore start with a 50 mV step on the randomizer's supply, which
// the warm-up cycle does not fully settle. At ss their 10 MHz deviations differ by up to 0.7 ps from
// an operating point solved at the raised supply, and by more with the bias left free as well.
// A supply filter's pin node (vddr_f) is left free too, so it starts at its DC drop below the
// source. Its steady ripple lags that start, and the difference decays with the filter's RC (8 ns
// for 10 ohm and 800 pF) before the first measured pair, about 25 ns in.
const std::vector<std::string> ripple_nodes{"vddr_s", "vddr", "vddr_f"};

// Whole string as a finite number, or throw
double whole_number(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value)) throw std::invalid_argument(what + ": " + "'" + text + "' is not a number");
    return value;
}

double time_average(const std::vector<double>& time, const std::vector<double>& values) {
    if (time.size() < 2 || time.size() != values.size()) throw std::runtime_error("time_average: too few or unequal points");
    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) area += 0.5 * (values[i] + values[i - 1]) * (time[i] - time[i - 1]);
    return area / (time.back() - time.front());
}

// The tries in order until one holds; every failed try's CPU counts. The static run writes its
// operating point as .ic lines to held_file, and a held try reads them.
RippleRun ripple_run(const Corner& corner, std::map<std::string, std::string> keys, RippleRun run,
                     const std::vector<StartTry>& tries, const std::string& held_file, bool write_held) {
    std::string deck = read_text(corner.root + "/benches/supply/randomizer_ripple.sp");
    keys["AMPLITUDE"] = number(run.amplitude);
    keys["FREQUENCY"] = number(run.frequency);
    keys["PHASE"] = number(run.phase_degrees);
    RunResult result;
    std::string folder, failures;
    bool done = false;
    for (const auto& start : tries) {
        folder = corner.dir + "/" + run.name + (start.held ? "_held" : "") + (start.transient ? "_transient" : "");
        keys["HELD"] = start.held ? ".include " + held_file : "";
        keys["SHUNT"] = start.shunt ? "rshunt=1e12" : "";
        keys["OPTRAN"] = start.transient ? full_start_optran(corner.name) : "optran 1 1 1 1n 4n 0";
        try {
            result = start_try(folder, fill_template(deck, keys), start.transient);
            run.held = start.held;
            run.shunt = start.shunt;
            run.transient = start.transient;
            done = true;
            break;
        } catch (const FailedRun& failure) {
            run.cpu_seconds += failure.cpu_seconds;
            failures += std::string(failures.empty() ? "" : "; ") + failure.what();
            std::cout << run.name << ": a try failed after " << failure.cpu_seconds << " CPU s (" << failure.what() << ")\n";
        }
    }
    if (!done) throw FailedRun(run.name + ": every try failed: " + failures, run.cpu_seconds);
    run.cpu_seconds += result.cpu_seconds;
    if (write_held) {
        std::ofstream out(held_file);
        out << operating_point_ic(result.log, ripple_nodes);
        if (!out) throw std::runtime_error("cannot write " + held_file);
    }
    auto waves = read_raw(folder + "/randomizer_ripple.raw");
    run.head_current = std::fabs(waves.get(head_current_name).front());
    run.foot_current = std::fabs(waves.get(foot_current_name).front());
    run.nbias = waves.get("v(xrandomizer.nbias)").front();
    run.pbias = waves.get("v(xrandomizer.pbias)").front();
    auto cycles = ripple_cycles();
    run.span = ripple_line_span(cycles, waves, corner.vdd);
    if (keys["FILTER_SAVE"].empty()) {
        run.filter_drop = 0;
    } else {
        const auto& rail = waves.get("v(vddr)");
        const auto& pin = waves.get("v(vddr_f)");
        std::vector<double> drop(rail.size());
        for (std::size_t i = 0; i < rail.size(); ++i) drop[i] = rail[i] - pin.at(i);
        run.filter_drop = time_average(waves.get("time"), drop);
    }
    check_line_span(run.span, period);
    run.pairs = read_ripple_pairs(cycles, waves, corner.vdd);
    return run;
}

}  // namespace

std::string full_start_optran(const std::string& corner) {
    if (corner == "tt" || corner == "ss") return "optran 1 1 1 100n 10u 0";
    if (corner == "ff") return "optran 1 0 1 100n 10u 0";
    throw std::invalid_argument("full_start_optran: no corner \"" + corner + "\"");
}

SupplyFilter parse_supply_filter(const std::string& text) {
    auto comma = text.find(',');
    if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos)
        throw std::invalid_argument("--supply-filter takes OHMS,PF, not '" + text + "'");
    SupplyFilter filter;
    filter.resistance = whole_number(text.substr(0, comma), "--supply-filter");
    filter.capacitance = whole_number(text.substr(comma + 1), "--supply-filter") * 1e-12;
    if (!(filter.resistance >= 0.5 && filter.resistance <= 1000)) throw std::invalid_argument("--supply-filter takes 0.5 to 1000 ohm");
    if (!(filter.capacitance >= 1e-12 && filter.capacitance <= 5000e-12)) throw std::invalid_argument("--supply-filter takes 1 to 5000 pF");
    return filter;
}

FilterLayout filter_layout(const SupplyFilter& filter) {
    constexpr double sheet = 48.2, width = 10, tile = 80e-12 / 44, tile_area_mm2 = 30e-3 * 30e-3;
    FilterLayout layout;
    if (!filter.present()) return layout;
    layout.resistor_length_um = filter.resistance * width / sheet;
    layout.capacitor_tiles = std::max(1, static_cast<int>(std::lround(filter.capacitance / tile)));
    layout.capacitor_area_mm2 = layout.capacitor_tiles * tile_area_mm2;
    return layout;
}

std::map<std::string, std::string> supply_filter_keys(const SupplyFilter& filter) {
    if (!filter.present()) return {{"SUPPLY_FILTER", ""}, {"RANDOMIZER_SUPPLY", "vddr"}, {"FILTER_SAVE", ""}};
    auto layout = filter_layout(filter);
    std::string devices = "XRfilter vddr vddr_f sky130_fd_pr__res_generic_po w=10 l=" + number(layout.resistor_length_um) + "\n" +
                          "XCfilter vddr_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=" + std::to_string(layout.capacitor_tiles);
    return {{"SUPPLY_FILTER", devices}, {"RANDOMIZER_SUPPLY", "vddr_f"}, {"FILTER_SAVE", "v(vddr_f)"}};
}

RippleCycles ripple_cycles() {
    // Tap 3 last, so the run stops soon after its pair. Cycle 0 takes tap 7 as the phase bench's
    // warm-up does, because a select that starts on tap 3 has held ngspice's transient start at ff.
    RippleCycles cycles;
    cycles.taps = {7, 7, 3};
    for (std::size_t c = 0; c < cycles.taps.size(); ++c) cycles.starts.push_back(first_rise + static_cast<double>(c) * period);
    cycles.stop = cycles.starts.back() + 0.9 * period;
    return cycles;
}

std::vector<RipplePair> read_ripple_pairs(const RippleCycles& cycles, const Waveforms& waves, double vdd) {
    double half = 0.5 * vdd, from = first_rise - 1e-9;
    std::vector<double> opens;
    for (double start : cycles.starts) opens.push_back(start - 0.5e-9);
    auto ref = edges_by_cycle(opens, rising_after(waves, "v(ref)", half, from), period / 2);
    auto div = edges_by_cycle(opens, rising_after(waves, "v(div)", half, from), period / 2);
    auto refr_edges = rising_after(waves, "v(refr)", half, from);
    auto divr_edges = rising_after(waves, "v(divr)", half, from);

    std::vector<RipplePair> pairs;
    for (std::size_t c = 1; c < cycles.taps.size(); ++c) {
        int tap = cycles.taps[c];
        double open = ref[c] + tap * slot + window_start;
        std::vector<double> bounds{open, open + window_length};
        auto refr = edges_in_windows(bounds, refr_edges).front();
        auto divr = edges_in_windows(bounds, divr_edges).front();
        std::string name = "cycle " + std::to_string(c) + " (tap " + std::to_string(tap) + ")";
        if (refr.size() != 1 || divr.size() != 1)
            throw std::runtime_error(name + " has " + std::to_string(refr.size()) + " refr and " + std::to_string(divr.size()) +
                                     " divr edges in its window, not one each");
        if (std::fabs(divr.front() - refr.front()) > divr_window)
            throw std::runtime_error(name + ": divr lies " + number((divr.front() - refr.front()) * 1e9) + " ns from refr");
        pairs.push_back({tap, ref[c], div[c], refr.front(), divr.front()});
    }
    return pairs;
}

double ripple_line_span(const RippleCycles& cycles, const Waveforms& waves, double vdd) {
    double end = waves.get("time").back();
    auto tap0 = rising_after(waves, "v(xrandomizer.tap0)", 0.5 * vdd, cycles.starts.at(1));
    if (tap0.empty()) throw std::runtime_error("no pulse at tap 0 after the first measured reference edge");
    auto tap8 = rising_after(waves, "v(xrandomizer.tap8)", 0.5 * vdd, tap0.front() + period / 2);
    return tap8.empty() ? end - tap0.front() : tap8.front() - tap0.front();
}

double quadrature_amplitude(double in_phase, double quadrature) {
    if (!std::isfinite(in_phase) || !std::isfinite(quadrature)) throw std::invalid_argument("quadrature_amplitude: a deviation is not finite");
    return std::hypot(in_phase, quadrature);
}

double peak_to_peak(const std::vector<double>& values) {
    if (values.size() < 2) throw std::invalid_argument("peak_to_peak: fewer than two values");
    double low = values.front(), high = values.front();
    for (double v : values) {
        if (!std::isfinite(v)) throw std::invalid_argument("peak_to_peak: a value is not finite");
        low = std::min(low, v);
        high = std::max(high, v);
    }
    return high - low;
}

double scaled_peak_to_peak(double in_phase, double quadrature, double run_ripple, double target_ripple) {
    if (!(std::isfinite(run_ripple) && run_ripple > 0 && std::isfinite(target_ripple) && target_ripple > 0))
        throw std::invalid_argument("scaled_peak_to_peak: a ripple is not a positive number");
    return 2 * quadrature_amplitude(in_phase, quadrature) * target_ripple / run_ripple;
}

RandomizerRipple randomizer_ripple(const Corner& corner, double step, double ripple, const SupplyFilter& filter) {
    if (!(std::isfinite(ripple) && ripple > 0)) throw std::invalid_argument("randomizer_ripple: the ripple is not a positive number");
    auto codes = stored_codes(corner.root, corner.name, true);
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"TMAX", number(step)}};
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, codes.trim);
    for (auto& [key, value] : cycle_keys(ripple_cycles(), corner.vdd)) keys[key] = value;
    for (auto& [key, value] : supply_filter_keys(filter)) keys[key] = value;

    RandomizerRipple result;
    result.step = step;
    result.ripple = ripple;
    result.filter = filter;
    RippleRun quiet;
    quiet.name = "static";
    quiet.frequency = ripple_frequencies.front();
    std::string held = corner.dir + "/static_operating_point.spice";
    result.runs.push_back(ripple_run(corner, keys, quiet, {{false, true, true}}, held, true));
    const auto& first = result.runs.front();

    std::vector<std::future<RippleRun>> pending;
    for (double frequency : ripple_frequencies)
        for (double phase : {0.0, 90.0}) {
            RippleRun run;
            run.name = run_name(frequency, phase);
            run.frequency = frequency;
            run.phase_degrees = phase;
            run.amplitude = ripple / 2;
            std::vector<StartTry> tries{{true, first.shunt, false}};
            pending.push_back(std::async(std::launch::async, ripple_run, std::cref(corner), keys, run, tries, held, false));
        }
    std::string failures;
    for (auto& p : pending) {
        try {
            result.runs.push_back(p.get());
        } catch (const std::exception& error) {
            failures += std::string(failures.empty() ? "" : "; ") + error.what();
        }
    }
    if (!failures.empty()) throw std::runtime_error(failures);

    const auto& reference = result.runs.front().pairs;
    for (std::size_t f = 0; f < ripple_frequencies.size(); ++f) {
        const auto& in_phase = result.runs[1 + 2 * f].pairs;
        const auto& quadrature = result.runs[2 + 2 * f].pairs;
        for (std::size_t c = 0; c < reference.size(); ++c) {
            auto skew = [](const RipplePair& p) { return tap_skew(p.ref, p.div, p.refr, p.divr); };
            TapRipple tap;
            tap.tap = reference[c].tap;
            tap.frequency = ripple_frequencies[f];
            tap.static_skew = skew(reference[c]);
            tap.in_phase = skew(in_phase.at(c)) - tap.static_skew;
            tap.quadrature = skew(quadrature.at(c)) - tap.static_skew;
            tap.peak_to_peak = scaled_peak_to_peak(tap.in_phase, tap.quadrature, ripple, target_ripple);
            result.taps.push_back(tap);
        }
    }
    return result;
}

int randomizer_ripple_bench(const std::vector<std::string>& options) {
    double step = default_step, ripple = default_ripple;
    SupplyFilter filter;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--step" && i + 1 < options.size()) {
            step = std::stod(options[++i]) * 1e-12;
            if (!(step >= 5e-12 && step <= 100e-12)) throw std::runtime_error("--step takes 5 to 100 ps");
        } else if (options[i] == "--ripple" && i + 1 < options.size()) {
            ripple = std::stod(options[++i]) * 1e-3;
            if (!(ripple >= 20e-3 && ripple <= 200e-3)) throw std::runtime_error("--ripple takes 20 to 200 mV pp");
        } else if (options[i] == "--supply-filter" && i + 1 < options.size()) {
            filter = parse_supply_filter(options[++i]);
        } else {
            throw std::runtime_error("randomizer-ripple: unknown option or missing value " + options[i] +
                                     " (--step PS, --ripple MV, --supply-filter OHMS,PF)");
        }
    }
    auto corner = corner_from_env();
    std::cout << "randomizer ripple bench at " << corner.name << ", seed " << corner.seed
              << ": ripple on the randomizer's supply through 0.5 ohm, PFD, pump and drivers on clean supplies\n";
    std::cout << "figures from the schematic, each ripple run against the run without ripple, cycle by cycle\n";
    if (filter.present())
        std::cout << "bench study: an RC filter between the rippled node and the randomizer's pin, not in the product\n";

    RandomizerRipple result;
    try {
        result = randomizer_ripple(corner, step, ripple, filter);
    } catch (const FailedRun& failure) {
        std::cout << "failed_run_cpu_s = " << failure.cpu_seconds << "\n";
        throw;
    }
    std::cout << "step_ps = " << step * 1e12 << "\n";
    std::cout << "ripple_pp_mv = " << ripple * 1e3 << "\n";
    std::cout << "scale_to_20mv = " << target_ripple / ripple << "\n";
    if (filter.present()) {
        auto layout = filter_layout(filter);
        std::cout << "filter_ohm = " << filter.resistance << "\n";
        std::cout << "filter_pf = " << filter.capacitance * 1e12 << "\n";
        std::cout << "filter_pole_mhz = " << 1 / (2 * std::acos(-1.0) * filter.resistance * filter.capacitance) / 1e6 << "\n";
        std::cout << "filter_resistor_length_um = " << layout.resistor_length_um << "\n";
        std::cout << "filter_mim_tiles = " << layout.capacitor_tiles << "\n";
        std::cout << "filter_mim_area_mm2 = " << layout.capacitor_area_mm2 << "\n";
    }
    double cpu = 0;
    for (const auto& run : result.runs) {
        cpu += run.cpu_seconds;
        std::cout << "cpu_s_" << run.name << " = " << run.cpu_seconds << "\n";
        std::cout << "held_start_" << run.name << " = " << (run.held ? 1 : 0) << "\n";
        std::cout << "shunt_" << run.name << " = " << (run.shunt ? 1 : 0) << "\n";
        std::cout << "transient_start_" << run.name << " = " << (run.transient ? 1 : 0) << "\n";
        std::cout << "head_current_ua_start_" << run.name << " = " << run.head_current * 1e6 << "\n";
        std::cout << "foot_current_ua_start_" << run.name << " = " << run.foot_current * 1e6 << "\n";
        std::cout << "nbias_start_v_" << run.name << " = " << run.nbias << "\n";
        std::cout << "pbias_start_v_" << run.name << " = " << run.pbias << "\n";
        std::cout << "line_span_ns_" << run.name << " = " << run.span * 1e9 << "\n";
        if (filter.present()) std::cout << "filter_drop_mv_" << run.name << " = " << run.filter_drop * 1e3 << "\n";
    }
    std::cout << "cpu_minutes = " << cpu / 60 << "\n";

    double worst = 0;
    for (const auto& tap : result.taps) {
        std::string tag = "_" + frequency_tag(tap.frequency) + "_tap" + std::to_string(tap.tap);
        if (tap.frequency == ripple_frequencies.front())
            std::cout << "static_skew_ps_tap" << tap.tap << " = " << tap.static_skew * 1e12 << "\n";
        std::cout << "skew_change_ps_0deg" << tag << " = " << tap.in_phase * 1e12 << "\n";
        std::cout << "skew_change_ps_90deg" << tag << " = " << tap.quadrature * 1e12 << "\n";
        std::cout << "ripple_skew_pp_ps" << tag << " = " << tap.peak_to_peak * 1e12 << "\n";
        worst = std::max(worst, tap.peak_to_peak);
    }
    std::cout << "ripple_skew_pp_ps = " << worst * 1e12 << "\n";
    return 0;
}

}  // namespace pll
