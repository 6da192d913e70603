#include <algorithm>
#include <cmath>
#include <complex>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "spectrum.hpp"

namespace pll {

namespace {

constexpr double reference_hz = 100e6;
constexpr double period = 1 / reference_hz;
constexpr double target_hz = 3.2e9;
constexpr int tap_count = 8;
constexpr unsigned lfsr_seed = 0x5b;   // LFSR_SEED of pll_ctrl
constexpr std::size_t sequence_length = 127;
constexpr std::size_t bypass_cycles = 4;
constexpr std::size_t points_per_cycle = 5000;
constexpr double first_edge = 1e-9;
constexpr double select_delay = 0.5e-9;   // the logic's update after its clock edge
constexpr double default_step = 20e-12;
constexpr double vco_half_span = 0.05;

using Codes = StoredCodes;

std::map<std::string, std::string> common_keys(const Corner& corner, const Codes& codes) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"ROOT", corner.root},
        {"STDCELLS", standard_cells()},
        {"FREF", number(reference_hz)},
    };
    code_bits(keys, "BAND", codes.band, 3);
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, codes.trim);
    return keys;
}

struct VcoPoint {
    double vctrl = 0, frequency = 0, capacitance = 0;
};

struct Oscillator {
    double lock_vctrl = 0, kvco = 0, capacitance = 0, cpu = 0;
    bool reaches = false;
    VcoPoint low, high;
};

// Two VCO points, one run after the other, so the bench keeps one ngspice process going and
// two benches can share the machine's two simulation slots.
std::pair<VcoPoint, VcoPoint> vco_pair(const Corner& corner, const Codes& codes, double low, double high, double& cpu) {
    std::string deck = read_text(corner.root + "/benches/spur/vco_point.sp");
    std::vector<VcoPoint> points;
    for (double level : {low, high}) {
        auto keys = common_keys(corner, codes);
        keys["VCTRL"] = number(level);
        keys["TMAX"] = "5p";
        std::string folder = corner.dir + "/vco_" + number(level);
        auto result = checked_run(folder, fill_template(deck, keys));
        cpu += result.cpu_seconds;
        auto figures = printed_figures(result.log);
        points.push_back({level, figure(figures, "freq_hz", folder), figure(figures, "vctrl_cap_f", folder)});
    }
    return {points[0], points[1]};
}

// Kvco as the chord over +-50 mV around the vctrl that gives 3.2 GHz, found from a first
// chord over 0.6 to 1.0 V; at 0.9 V when the band does not reach 3.2 GHz in the window.
Oscillator fit_oscillator(const Corner& corner, const Codes& codes) {
    Oscillator oscillator;
    auto [low, high] = vco_pair(corner, codes, 0.6, 1.0, oscillator.cpu);
    double chord = (high.frequency - low.frequency) / (high.vctrl - low.vctrl);
    if (!(chord > 0)) throw std::runtime_error("the VCO does not tune upward between 0.6 and 1.0 V");
    double estimate = low.vctrl + (target_hz - low.frequency) / chord;
    oscillator.reaches = estimate >= 0.4 + vco_half_span && estimate <= 1.4 - vco_half_span;
    double centre = oscillator.reaches ? std::round(estimate * 1000) / 1000 : 0.9;

    auto [near_low, near_high] = vco_pair(corner, codes, centre - vco_half_span, centre + vco_half_span, oscillator.cpu);
    oscillator.low = near_low;
    oscillator.high = near_high;
    oscillator.kvco = (near_high.frequency - near_low.frequency) / (2 * vco_half_span);
    if (!(oscillator.kvco > 0)) throw std::runtime_error("the VCO does not tune upward near the lock point");
    oscillator.lock_vctrl = centre;
    if (oscillator.reaches) {
        double lock = near_low.vctrl + (target_hz - near_low.frequency) / oscillator.kvco;
        oscillator.reaches = lock >= 0.4 && lock <= 1.4;
        if (oscillator.reaches) oscillator.lock_vctrl = lock;
    }
    oscillator.capacitance = 0.5 * (near_low.capacitance + near_high.capacitance);
    return oscillator;
}

// PWL text of a level per cycle, each taking over select_delay after its cycle's edge
std::string pwl(const std::vector<double>& levels, double vdd) {
    std::ostringstream text;
    text << "0 " << number(levels.front() * vdd);
    for (std::size_t cycle = 1; cycle < levels.size(); ++cycle) {
        if (levels[cycle] == levels[cycle - 1]) continue;
        double at = first_edge + static_cast<double>(cycle) * period + select_delay;
        text << "\n+ " << number(at) << ' ' << number(levels[cycle - 1] * vdd) << ' ' << number(at + 100e-12) << ' '
             << number(levels[cycle] * vdd);
    }
    return text.str();
}

struct Plan {
    std::vector<int> sequence;   // the whole PRBS period
    Run window;                  // simulated part of it
    int lead_tap = -1;           // the sequence's tap before the window, run after bypass
    std::vector<int> taps;       // tap of each cycle of the run, -1 in bypass
    std::size_t first_randomized = bypass_cycles;
    std::size_t cycles = 0;      // cycles of the run, the last only partly
};

Plan plan_run() {
    Plan plan;
    plan.sequence = prbs_taps(lfsr_seed, sequence_length);
    plan.window = shortest_covering_run(plan.sequence, tap_count);
    std::size_t lead = (plan.window.start + sequence_length - 1) % sequence_length;
    plan.lead_tap = plan.sequence[lead];
    plan.taps.assign(bypass_cycles, -1);
    plan.taps.push_back(plan.lead_tap);
    for (std::size_t k = 0; k < plan.window.length; ++k)
        plan.taps.push_back(plan.sequence[(plan.window.start + k) % sequence_length]);
    plan.cycles = plan.taps.size() + 1;
    return plan;
}

// The randomizer takes the select in the cycle before its pair, so the tap of cycle n is
// driven during cycle n - 1, and the lead-in tap already during bypass. Its decoders serve
// the second cycle after rnd_en rises, because the line runs one cycle first to load the
// enables.
int select_during(const Plan& plan, std::size_t cycle) {
    std::size_t next = std::min(cycle + 1, plan.taps.size() - 1);
    return plan.taps[next] < 0 ? plan.lead_tap : plan.taps[next];
}

std::map<std::string, std::string> stimulus_keys(const Plan& plan, double vdd) {
    std::vector<double> enable, bits[3];
    for (std::size_t cycle = 0; cycle < plan.cycles; ++cycle) {
        enable.push_back(cycle + 2 >= plan.first_randomized ? 1 : 0);
        int tap = select_during(plan, cycle);
        for (int bit = 0; bit < 3; ++bit) bits[bit].push_back((tap >> bit) & 1);
    }
    return {{"RND_PWL", pwl(enable, vdd)},
            {"SEL0_PWL", pwl(bits[0], vdd)},
            {"SEL1_PWL", pwl(bits[1], vdd)},
            {"SEL2_PWL", pwl(bits[2], vdd)}};
}

struct CycleEdges {
    double reference = 0, refr = 0, divr = 0, start = 0, end = 0;
};

double first_after(const std::vector<double>& edges, double after) {
    auto found = std::upper_bound(edges.begin(), edges.end(), after);
    if (found == edges.end()) throw std::runtime_error("no edge after " + number(after * 1e9) + " ns");
    return *found;
}

struct PumpRun {
    Waveforms waves;
    std::vector<double> reference;   // the reference pin's rising edges
    double pin_delay = 0, cpu = 0;

    // frame of cycle n, at the reference pin
    double frame(std::size_t n) const { return first_edge + static_cast<double>(n) * period + pin_delay; }
};

PumpRun pump_run(const Corner& corner, const Codes& codes, const Plan& plan, const Oscillator& oscillator, double step) {
    auto keys = common_keys(corner, codes);
    for (const auto& [key, value] : stimulus_keys(plan, corner.vdd)) keys[key] = value;
    keys["TREF"] = number(first_edge);
    keys["TSTOP"] = number(first_edge + static_cast<double>(plan.cycles - 1) * period + 3e-9);
    keys["TMAX"] = number(step);
    keys["VCTRL0"] = number(oscillator.lock_vctrl);
    keys["CVCO"] = number(oscillator.capacitance);
    std::string folder = corner.dir + "/pump_current";
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/spur/pump_current.sp"), keys));

    PumpRun run;
    run.cpu = result.cpu_seconds;
    run.waves = read_raw(folder + "/pump_current.raw");
    run.reference = crossings(run.waves.get("time"), run.waves.get("v(ref)"), 0.5 * corner.vdd, Edge::rising);
    if (run.reference.size() < plan.cycles) throw std::runtime_error("the reference pin gave fewer edges than cycles run");
    for (std::size_t n = 0; n < plan.cycles; ++n)
        run.pin_delay += (run.reference[n] - first_edge - static_cast<double>(n) * period) / static_cast<double>(plan.cycles);
    return run;
}

struct Bypass {
    double icp = 0, charge = 0;
};

// bypass cycles framed from mid-period, where the bypass path is quiet
Bypass bypass_line(const PumpRun& run, const Plan& plan) {
    const auto& t = run.waves.get("time");
    const auto& current = run.waves.get("i(vsense)");
    std::vector<std::vector<double>> cycles;
    for (std::size_t n = 0; n + 1 < plan.first_randomized; ++n)
        cycles.push_back(cell_averages(t, current, run.frame(n) + 0.5 * period, period, points_per_cycle));
    auto cycle = mean_cycle(cycles);
    Bypass bypass;
    bypass.icp = std::abs(dft_bin(cycle, 1));
    for (double sample : cycle) bypass.charge += sample * period / points_per_cycle;
    return bypass;
}

struct Randomized {
    double icp = 0, cut = 0, gap = 0, tap_step = 0, vctrl_drift = 0;
    std::map<int, double> tap_delay, tap_charge;
    std::size_t simulated = 0;
};

Randomized randomized_line(const PumpRun& run, const Plan& plan, double vdd) {
    const auto& t = run.waves.get("time");
    const auto& current = run.waves.get("i(vsense)");
    double half = 0.5 * vdd;
    auto refr = crossings(t, run.waves.get("v(refr)"), half, Edge::rising);
    auto divr = crossings(t, run.waves.get("v(divr)"), half, Edge::rising);
    auto up_falls = crossings(t, run.waves.get("v(up)"), half, Edge::falling);
    auto dn_falls = crossings(t, run.waves.get("v(dn)"), half, Edge::falling);
    const auto& reference = run.reference;

    // Randomized cycles own the refr and divr edges in order from their first reference edge
    // on; the bypass edge of the first randomized cycle is dropped by the switch-over.
    std::vector<CycleEdges> cycles;
    std::size_t first = plan.first_randomized;
    double floor_refr = reference[first] + 0.2e-9, floor_divr = floor_refr;
    for (std::size_t n = first; n < plan.taps.size(); ++n) {
        std::string name = "cycle " + std::to_string(n) + " (tap " + std::to_string(plan.taps[n]) + ")";
        CycleEdges edges;
        edges.reference = reference[n];
        edges.refr = first_after(refr, floor_refr);
        edges.divr = first_after(divr, floor_divr);
        floor_refr = edges.refr;
        floor_divr = edges.divr;
        if (std::fabs(edges.divr - edges.refr) > 0.5e-9)
            throw std::runtime_error(name + ": refr " + number((edges.refr - edges.reference) * 1e9) + " ns and divr " +
                                     number((edges.divr - edges.reference) * 1e9) +
                                     " ns after its reference edge, so the randomizer lost or added an edge");

        // the PFD must have reset both outputs shortly after the later edge
        double later = std::max(edges.refr, edges.divr);
        double up_end = first_after(up_falls, later), dn_end = first_after(dn_falls, later);
        if (std::max(up_end, dn_end) - later > 1.5e-9)
            throw std::runtime_error(name + ": refr at " + number(edges.refr * 1e9) + " ns and divr at " +
                                     number(edges.divr * 1e9) + " ns, but the PFD held up until " +
                                     number(up_end * 1e9) + " ns and dn until " + number(dn_end * 1e9) +
                                     " ns, so it missed an edge");
        edges.start = std::min(edges.refr, edges.divr);
        edges.end = std::max(up_end, dn_end);
        cycles.push_back(edges);
    }

    // refr delay against the tap, a straight line when every cycle took the tap it was sent
    Randomized line;
    double mean_tap = 0, mean_delay = 0;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        mean_tap += plan.taps[first + k] / static_cast<double>(cycles.size());
        mean_delay += (cycles[k].refr - cycles[k].reference) / static_cast<double>(cycles.size());
    }
    double covariance = 0, spread = 0;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        double tap = plan.taps[first + k] - mean_tap;
        covariance += tap * (cycles[k].refr - cycles[k].reference - mean_delay);
        spread += tap * tap;
    }
    line.tap_step = covariance / spread;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        double fitted = mean_delay + line.tap_step * (plan.taps[first + k] - mean_tap);
        double off = cycles[k].refr - cycles[k].reference - fitted;
        if (!(line.tap_step > 0) || std::fabs(off) > 0.3 * line.tap_step)
            throw std::runtime_error("cycle " + std::to_string(first + k) + ": refr " +
                                     number((cycles[k].refr - cycles[k].reference) * 1e9) +
                                     " ns after its reference edge does not fit tap " +
                                     std::to_string(plan.taps[first + k]));
    }

    // Cut every cycle in the quiet time between the latest spill of a cycle into the next
    // frame and the earliest start of a cycle in its own.
    double spill = -period, start = period;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        std::size_t n = first + k;
        spill = std::max(spill, cycles[k].end - reference[n + 1]);
        start = std::min(start, cycles[k].start - reference[n]);
    }
    line.gap = start - spill;
    line.cut = 0.5 * (start + spill);
    if (run.frame(plan.taps.size() - 1) + line.cut + period > t.back())
        throw std::runtime_error("the run ends before the last cycle's frame (cut " + number(line.cut * 1e9) + " ns)");

    // per-tap cycles of the window; the lead-in cycle follows bypass, not its own neighbour
    std::map<int, std::vector<std::vector<double>>> by_tap;
    for (std::size_t n = first + 1; n < plan.taps.size(); ++n)
        by_tap[plan.taps[n]].push_back(cell_averages(t, current, run.frame(n) + line.cut, period, points_per_cycle));
    std::map<int, std::vector<double>> per_tap;
    for (const auto& [tap, cycles_of_tap] : by_tap) {
        per_tap[tap] = mean_cycle(cycles_of_tap);
        double charge = 0;
        for (double sample : per_tap[tap]) charge += sample * period / points_per_cycle;
        line.tap_charge[tap] = charge;
    }
    std::map<int, int> seen;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        int tap = plan.taps[first + k];
        double delay = cycles[k].refr - cycles[k].reference;
        line.tap_delay[tap] = (line.tap_delay[tap] * seen[tap] + delay) / (seen[tap] + 1);
        ++seen[tap];
    }
    line.icp = std::abs(dft_bin(sequence_record(per_tap, plan.sequence), sequence_length));
    line.simulated = plan.taps.size() - first;

    const auto& vctrl = run.waves.get("v(vctrl)");
    line.vctrl_drift = value_at(t, vctrl, run.frame(plan.taps.size() - 1) + line.cut) -
                       value_at(t, vctrl, run.frame(first) + line.cut);
    return line;
}

struct Impedance {
    double ohm = 0, cpu = 0;
};

Impedance filter_impedance(const Corner& corner, double capacitance) {
    std::map<std::string, std::string> keys{{"HEADER", corner.header},
                                            {"NETLIST", corner.netlist},
                                            {"FREF", number(reference_hz)},
                                            {"CVCO", number(capacitance)}};
    std::string folder = corner.dir + "/filter_impedance";
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/spur/filter_impedance.sp"), keys));
    return {figure(printed_figures(result.log), "zlp_ohm", folder), result.cpu_seconds};
}

}  // namespace

int spur_bench(const std::vector<std::string>& options) {
    double step = default_step;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--step" && i + 1 < options.size()) {
            step = std::stod(options[++i]) * 1e-12;
            if (!(step >= 1e-12 && step <= 100e-12)) throw std::runtime_error("--step takes the pump run's maximum step in ps, 1 to 100");
        } else {
            throw std::runtime_error("unknown option " + options[i]);
        }
    }

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "spur bench at " << corner.name << ", seed " << corner.seed << ": band " << codes.band << ", icp code "
              << codes.icp << ", trim code " << codes.trim
              << (codes.corner == corner.name ? " (warm start)\n" : " (no codes stored for this corner, so the tt codes are used)\n");

    auto oscillator = fit_oscillator(corner, codes);
    if (!oscillator.reaches)
        std::cout << "band " << codes.band << " does not reach 3.2 GHz inside 0.4 to 1.4 V, so kvco and the held vctrl are taken at "
                  << number(oscillator.lock_vctrl) << " V\n";
    std::cout << "kvco from the transistor VCO at " << number(oscillator.low.vctrl) << " V ("
              << oscillator.low.frequency * 1e-9 << " GHz) and " << number(oscillator.high.vctrl) << " V ("
              << oscillator.high.frequency * 1e-9 << " GHz)\n";
    std::cout << "kvco_mhz_per_v = " << oscillator.kvco * 1e-6 << "\n";
    std::cout << "lock_vctrl_v = " << oscillator.lock_vctrl << "\n";
    std::cout << "vctrl_cap_pf = " << oscillator.capacitance * 1e12 << "\n";

    auto plan = plan_run();
    auto filter = filter_impedance(corner, oscillator.capacitance);
    auto pump = pump_run(corner, codes, plan, oscillator, step);
    std::cout << "zlp_ohm = " << filter.ohm << "\n";
    std::cout << "pump_step_ps = " << step * 1e12 << "\n";
    std::cout << "cpu_minutes = " << (oscillator.cpu + filter.cpu + pump.cpu) / 60 << "\n";
    std::cout << "figures from the schematic: randomizer, PFD, pump, loop filter and VCO on transistors at " << corner.name
              << "\n";

    auto bypass = bypass_line(pump, plan);
    double spur_off = spur_dbc(bypass.icp, filter.ohm, oscillator.kvco, reference_hz);
    std::cout << "charge_bypass_fc = " << bypass.charge * 1e15 << "\n";
    std::cout << "icp_fr_off_na = " << bypass.icp * 1e9 << "\n";
    std::cout << "spur_off_dbc = " << spur_off << "\n";

    std::ostringstream window;
    for (std::size_t n = plan.first_randomized + 1; n < plan.taps.size(); ++n) window << ' ' << plan.taps[n];
    std::cout << "icp_fr_on_na comes from the current of the whole 127-cycle PRBS period built by superposition of "
                 "per-tap cycles: "
              << plan.taps.size() - plan.first_randomized << " randomized cycles simulated (lead-in tap " << plan.lead_tap
              << ", then taps" << window.str() << ") after " << bypass_cycles << " bypass cycles\n";
    auto line = randomized_line(pump, plan, corner.vdd);
    std::cout << "cut_offset_ns = " << line.cut * 1e9 << "\n";
    std::cout << "quiet_gap_ns = " << line.gap * 1e9 << "\n";
    if (line.gap <= 0)
        std::cout << "the pump pulses of neighbouring cycles overlap, so each cut cycle carries part of a neighbour's pulse\n";
    std::cout << "tap_step_ns = " << line.tap_step * 1e9 << "\n";
    for (const auto& [tap, delay] : line.tap_delay) std::cout << "refr_delay_tap" << tap << "_ns = " << delay * 1e9 << "\n";
    for (const auto& [tap, charge] : line.tap_charge) std::cout << "charge_tap" << tap << "_fc = " << charge * 1e15 << "\n";
    std::cout << "vctrl_drift_mv = " << line.vctrl_drift * 1e3 << "\n";
    std::cout << "icp_fr_on_na = " << line.icp * 1e9 << "\n";

    double spur_on = spur_dbc(line.icp, filter.ohm, oscillator.kvco, reference_hz);
    std::cout << "spur_dbc = " << spur_on << "\n";
    std::cout << "spur_rejection_db = " << spur_off - spur_on << "\n";
    return 0;
}

}  // namespace pll
