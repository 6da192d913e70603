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
#include "span.hpp"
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

// The last cycle's frame ends a cut after the run's last reference edge, and the cut read
// 3.03 ns at ss with mismatch seed 1.
constexpr double run_tail = 5e-9;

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
        if (!(points.back().capacitance > 0) || !(points.back().frequency > 0))
            throw std::runtime_error("the VCO point at " + number(level) + " V gave no frequency or no vctrl capacitance");
        std::cout << "VCO point at " << number(level) << " V: " << points.back().frequency * 1e-9 << " GHz, "
                  << points.back().capacitance * 1e12 << " pF, " << result.cpu_seconds << " CPU s\n";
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
    plan.window = shortest_covering_run(plan.sequence, tap_count, 2);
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

double first_after(const std::vector<double>& edges, double after) {
    auto found = std::upper_bound(edges.begin(), edges.end(), after);
    if (found == edges.end()) throw std::runtime_error("no edge after " + number(after * 1e9) + " ns");
    return *found;
}

struct PumpRun {
    Waveforms waves;
    std::vector<double> reference;   // the reference pin's rising edges
    double pin_delay = 0, nbias = 0, pbias = 0, cpu = 0;

    // frame of cycle n, at the reference pin
    double frame(std::size_t n) const { return first_edge + static_cast<double>(n) * period + pin_delay; }
};

PumpRun pump_run(const Corner& corner, const Codes& codes, const Plan& plan, const Oscillator& oscillator, double step) {
    auto keys = common_keys(corner, codes);
    for (const auto& [key, value] : stimulus_keys(plan, corner.vdd)) keys[key] = value;
    keys["TREF"] = number(first_edge);
    keys["TSTOP"] = number(first_edge + static_cast<double>(plan.cycles - 1) * period + run_tail);
    keys["TMAX"] = number(step);
    keys["VCTRL0"] = number(oscillator.lock_vctrl);
    keys["CVCO"] = number(oscillator.capacitance);
    std::string folder = corner.dir + "/pump_current";
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/spur/pump_current.sp"), keys));

    PumpRun run;
    run.cpu = result.cpu_seconds;
    run.waves = read_raw(folder + "/pump_current.raw");
    run.nbias = run.waves.get("v(xrandomizer.nbias)").front();
    run.pbias = run.waves.get("v(xrandomizer.pbias)").front();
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
    double icp = 0, icp_half = 0, cut = 0, gap = 0, vctrl_drift = 0;
    TapLine refr_line, divr_line;
    std::map<TapSet, double> pair_delay, pair_charge;
    double set_skew[2] = {0, 0};   // mean divr less refr of each set's cycles
    int first_set = 0;
};

Randomized randomized_line(const PumpRun& run, const Plan& plan, double vdd) {
    const auto& t = run.waves.get("time");
    const auto& current = run.waves.get("i(vsense)");
    double half = 0.5 * vdd;
    auto refr = crossings(t, run.waves.get("v(refr)"), half, Edge::rising);
    auto divr = crossings(t, run.waves.get("v(divr)"), half, Edge::rising);
    auto up_falls = crossings(t, run.waves.get("v(up)"), half, Edge::falling);
    auto dn_falls = crossings(t, run.waves.get("v(dn)"), half, Edge::falling);

    // one refr and one divr edge for every randomized cycle, each where its tap puts it
    std::size_t first = plan.first_randomized, last = plan.taps.size();
    std::vector<double> reference(run.reference.begin() + static_cast<long>(first), run.reference.begin() + static_cast<long>(last));
    std::vector<int> taps(plan.taps.begin() + static_cast<long>(first), plan.taps.end());
    Randomized line;
    line.refr_line = fit_tap_line(refr, reference, taps, period, tap_count);
    line.divr_line = fit_tap_line(divr, reference, taps, period, tap_count);
    auto refr_edges = cycle_edges(refr, reference, taps, line.refr_line, first, "refr");
    auto divr_edges = cycle_edges(divr, reference, taps, line.divr_line, first, "divr");

    // set of each cycle from the parity flop, read mid-cycle
    std::vector<double> parity;
    for (double edge : reference) parity.push_back(value_at(t, run.waves.get("v(xrandomizer.t)"), edge + 0.5 * period));
    auto sets = alternating_sets(parity, half, first);

    int set_cycles[2] = {0, 0};
    for (std::size_t k = 0; k < taps.size(); ++k) {
        line.set_skew[sets[k]] += divr_edges[k] - refr_edges[k];
        ++set_cycles[sets[k]];
    }
    for (int set = 0; set < 2; ++set) line.set_skew[set] /= set_cycles[set];

    double spill = -period, start = period;
    for (std::size_t k = 0; k < taps.size(); ++k) {
        std::size_t n = first + k;
        std::string name = "cycle " + std::to_string(n) + " (tap " + std::to_string(taps[k]) + ")";
        if (std::fabs(divr_edges[k] - refr_edges[k]) > 0.5e-9)
            throw std::runtime_error(name + ": refr " + number((refr_edges[k] - reference[k]) * 1e9) + " ns and divr " +
                                     number((divr_edges[k] - reference[k]) * 1e9) + " ns after its reference edge");

        // the PFD must have reset both outputs shortly after the later edge
        double later = std::max(refr_edges[k], divr_edges[k]);
        double up_end = first_after(up_falls, later), dn_end = first_after(dn_falls, later);
        if (std::max(up_end, dn_end) - later > 1.5e-9)
            throw std::runtime_error(name + ": refr at " + number(refr_edges[k] * 1e9) + " ns and divr at " +
                                     number(divr_edges[k] * 1e9) + " ns, but the PFD held up until " +
                                     number(up_end * 1e9) + " ns and dn until " + number(dn_end * 1e9) +
                                     " ns, so it missed an edge");

        // Cut every cycle in the quiet time between the latest spill of a cycle into the next
        // frame and the earliest start of a cycle in its own.
        spill = std::max(spill, std::max(up_end, dn_end) - run.reference[n + 1]);
        start = std::min(start, std::min(refr_edges[k], divr_edges[k]) - reference[k]);
    }
    line.gap = start - spill;
    line.cut = 0.5 * (start + spill);
    if (run.frame(last - 1) + line.cut + period > t.back())
        throw std::runtime_error("the run ends before the last cycle's frame (cut " + number(line.cut * 1e9) + " ns)");

    // cycles of each (tap, set) pair of the window; the lead-in cycle follows bypass, not its own neighbour
    std::map<TapSet, std::vector<std::vector<double>>> by_pair;
    std::map<TapSet, std::vector<double>> delays;
    for (std::size_t k = 1; k < taps.size(); ++k) {
        TapSet pair{taps[k], sets[k]};
        by_pair[pair].push_back(cell_averages(t, current, run.frame(first + k) + line.cut, period, points_per_cycle));
        delays[pair].push_back(refr_edges[k] - reference[k]);
    }
    std::map<TapSet, std::vector<double>> per_pair;
    for (const auto& [pair, cycles_of_pair] : by_pair) {
        per_pair[pair] = mean_cycle(cycles_of_pair);
        double charge = 0;
        for (double sample : per_pair[pair]) charge += sample * period / points_per_cycle;
        line.pair_charge[pair] = charge;
        double delay = 0;
        for (double value : delays[pair]) delay += value / static_cast<double>(delays[pair].size());
        line.pair_delay[pair] = delay;
    }

    // Two periods of the sequence from the window's first cycle, because with 127 cycles a
    // position's set alternates between repeats.
    std::vector<int> rotated;
    for (std::size_t k = 0; k < sequence_length; ++k) rotated.push_back(plan.sequence[(plan.window.start + k) % sequence_length]);
    line.first_set = sets[1];
    auto record = sequence_record(per_pair, rotated, line.first_set);
    line.icp = std::abs(dft_bin(record, 2 * sequence_length));
    line.icp_half = std::abs(dft_bin(record, sequence_length));

    const auto& vctrl = run.waves.get("v(vctrl)");
    line.vctrl_drift = value_at(t, vctrl, run.frame(last - 1) + line.cut) - value_at(t, vctrl, run.frame(first) + line.cut);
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

    std::cout << "cpu_vco_s = " << oscillator.cpu << "\n";

    auto plan = plan_run();
    auto filter = filter_impedance(corner, oscillator.capacitance);
    std::cout << "zlp_ohm = " << filter.ohm << "\n";
    std::cout << "cpu_filter_s = " << filter.cpu << "\n";

    std::ostringstream window;
    for (std::size_t n = plan.first_randomized + 1; n < plan.taps.size(); ++n) window << ' ' << plan.taps[n];
    std::cout << "pump run: " << bypass_cycles << " bypass cycles, then " << plan.taps.size() - plan.first_randomized
              << " randomized cycles (lead-in tap " << plan.lead_tap << ", then PRBS positions " << plan.window.start
              << " to " << plan.window.start + plan.window.length - 1 << ", taps" << window.str()
              << "), which hold every tap in both sets\n";
    auto pump = pump_run(corner, codes, plan, oscillator, step);
    std::cout << "pump_step_ps = " << step * 1e12 << "\n";
    std::cout << "cpu_pump_s = " << pump.cpu << "\n";
    std::cout << "cpu_minutes = " << (oscillator.cpu + filter.cpu + pump.cpu) / 60 << "\n";
    std::cout << "nbias_start_v = " << pump.nbias << "\n";
    std::cout << "pbias_start_v = " << pump.pbias << "\n";
    require_running_bias(pump.nbias, pump.pbias);
    std::cout << "figures from the schematic: randomizer, PFD, pump, loop filter and VCO on transistors at " << corner.name
              << (corner.seed > 0 ? ", mismatch seed " + std::to_string(corner.seed) : std::string(", no mismatch")) << "\n";

    auto bypass = bypass_line(pump, plan);
    double spur_off = spur_dbc(bypass.icp, filter.ohm, oscillator.kvco, reference_hz);
    std::cout << "charge_bypass_fc = " << bypass.charge * 1e15 << "\n";
    std::cout << "icp_fr_off_na = " << bypass.icp * 1e9 << "\n";
    std::cout << "spur_off_dbc = " << spur_off << "\n";

    auto line = randomized_line(pump, plan, corner.vdd);
    std::cout << "refr_tap0_delay_ns = " << line.refr_line.offset * 1e9 << "\n";
    std::cout << "tap_step_ns = " << line.refr_line.step * 1e9 << "\n";
    std::cout << "span_ns = " << tap_count * line.refr_line.step * 1e9 << "\n";
    std::cout << "span at trim code " << codes.trim << " from the refr delays against the tap\n";
    std::cout << "span_error_pct = " << 100 * span_error(tap_count * line.refr_line.step, period) << "\n";
    std::cout << "divr_minus_refr_ps = " << (line.divr_line.offset - line.refr_line.offset) * 1e12 << "\n";
    std::cout << "skew_set_a_ps = " << line.set_skew[0] * 1e12 << "\n";
    std::cout << "skew_set_b_ps = " << line.set_skew[1] * 1e12 << "\n";
    std::cout << "cut_offset_ns = " << line.cut * 1e9 << "\n";
    std::cout << "quiet_gap_ns = " << line.gap * 1e9 << "\n";
    if (line.gap <= 0)
        std::cout << "the pump pulses of neighbouring cycles overlap, so each cut cycle carries part of a neighbour's pulse\n";
    const char* set_name[] = {"a", "b"};
    for (const auto& [pair, delay] : line.pair_delay)
        std::cout << "refr_delay_tap" << pair.first << set_name[pair.second] << "_ns = " << delay * 1e9 << "\n";
    for (const auto& [pair, charge] : line.pair_charge)
        std::cout << "charge_tap" << pair.first << set_name[pair.second] << "_fc = " << charge * 1e15 << "\n";
    std::cout << "vctrl_drift_mv = " << line.vctrl_drift * 1e3 << "\n";
    std::cout << "icp_fr_on_na comes from 254 cycles, two periods of the PRBS, each cycle the measured one of its tap and "
                 "set (set "
              << set_name[line.first_set] << " serves PRBS position " << plan.window.start << " in the first period)\n";
    std::cout << "icp_fr_on_na = " << line.icp * 1e9 << "\n";
    std::cout << "icp_half_fr_on_na = " << line.icp_half * 1e9 << "\n";

    double spur_on = spur_dbc(line.icp, filter.ohm, oscillator.kvco, reference_hz);
    std::cout << "spur_dbc = " << spur_on << "\n";
    std::cout << "spur_rejection_db = " << spur_off - spur_on << "\n";
    return 0;
}

}  // namespace pll
