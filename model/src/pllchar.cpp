// pllchar: runs the project's decks for one corner through signoff's header and netlist,
// measures them and prints "name = number" figures.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "agreement.hpp"
#include "bench.hpp"
#include "benches.hpp"
#include "block_noise.hpp"
#include "fit.hpp"
#include "judge.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "pump_offsets.hpp"
#include "randomizer_ripple.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "slots.hpp"
#include "vco_noise.hpp"

namespace {

using pll::Edge;
using pll::checked_run;
using pll::code_bits;
using pll::trim_bits;
using pll::env;
using pll::figure;
using pll::link_logic;
using pll::number;

constexpr double reference_hz = 100e6;
constexpr int divide_ratio = 32;
constexpr double lock_window = 60e-12;
// the settling run judges its last 64 cycles, every one of them randomized
constexpr std::size_t lock_cycles = 64;
// The randomizer's decoders serve the second cycle after the logic raises rnd_en. The bench
// reads each cycle's state from the randomizer's own output switch; this sizes the runs only.
constexpr int randomizer_latency = 2;
// the ten-cycle run: reference cycles, and the randomized ones that it judges
constexpr int transistor_cycles = 12;   // periods; its 13 reference edges bound 11 judged cycles
constexpr std::size_t transistor_randomized = 10;
// Sign test guard on the pump's charge. Tank-period means leave well under 1 fC of the
// 6.4 GHz ripple on vctrl, and 40 ps of error at 200 uA is 8 fC a cycle.
constexpr double charge_guard = 10e-15;
// filter as drawn, for the parts that the bench does not measure
constexpr double filter_mim_cp = 2.0e-12;
constexpr double vctrl_wire = 15e-15;

struct Setting {
    std::string corner, dir, header, netlist, root;
    std::string core = "pll_core";   // bring-up runs name a core of benches/behavioural/cores.spice
    double vdd = 1.8;
    double settle_step = 40e-12;
};

using WarmStart = pll::StoredCodes;

std::map<std::string, std::string> common_keys(const Setting& setting, const WarmStart& codes) {
    std::map<std::string, std::string> keys{
        {"HEADER", setting.header},
        {"NETLIST", setting.netlist},
        {"ROOT", setting.root},
        {"STDCELLS", pll::standard_cells()},
        {"WARM_START", ""},
    };
    code_bits(keys, "BAND", codes.band, 3);
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, codes.trim);
    return keys;
}

struct Oscillator {
    pll::Cubic curve;
    double vctrl_cap = 0, lock_vctrl = 0, kvco = 0;
    std::vector<double> frequencies, capacitances;
    double cpu = 0, worst_residual = 0, gate_max = 0;
    int unsettled = 0;
    std::vector<double> points, skipped;
    std::vector<std::map<std::string, double>> starts;   // settled start voltages of each point
};

// Node of the transistor deck that a point's printed start value belongs to
std::string start_node(const std::string& name) {
    static const std::map<std::string, std::string> nodes{
        {"start_tank_p_v", "tank_p"},
        {"start_tank_n_v", "tank_n"},
        {"start_gate0p_v", "xpll.xvco.xv0.gate_p"}, {"start_gate0n_v", "xpll.xvco.xv0.gate_n"},
        {"start_gate1p_v", "xpll.xvco.xv1.gate_p"}, {"start_gate1n_v", "xpll.xvco.xv1.gate_n"},
        {"start_gate2p_v", "xpll.xvco.xv2.gate_p"}, {"start_gate2n_v", "xpll.xvco.xv2.gate_n"},
        {"start_gate3p_v", "xpll.xvco.xv3.gate_p"}, {"start_gate3n_v", "xpll.xvco.xv3.gate_n"},
        {"start_xvco_vbias0_v", "xpll.xvco.vbias0"}, {"start_xvco_vbias1_v", "xpll.xvco.vbias1"},
        {"start_xvco_vbias2_v", "xpll.xvco.vbias2"}, {"start_xvco_vbias3_v", "xpll.xvco.vbias3"},
        {"start_xdiv32_gate_p_v", "xpll.xdiv32.gate_p"}, {"start_xdiv32_gate_n_v", "xpll.xdiv32.gate_n"},
        {"start_xclkbuf_xpath_p_gate_v", "xpll.xclkbuf.xpath_p.gate"},
        {"start_xclkbuf_xpath_n_gate_v", "xpll.xclkbuf.xpath_n.gate"},
    };
    auto found = nodes.find(name);
    if (found == nodes.end()) throw std::runtime_error("vco_point.sp printed a start value for no known node: " + name);
    return found->second;
}

// .ic terms that start the transistor oscillator settled at vctrl, interpolated between the
// two fitted points around it
std::string settled_start(const Oscillator& oscillator, double vctrl) {
    const auto& v = oscillator.points;
    if (v.size() < 2 || oscillator.starts.size() != v.size())
        throw std::runtime_error("no settled start values, because the oscillator was not fitted");
    std::size_t upper = 1;
    while (upper + 1 < v.size() && v[upper] < vctrl) ++upper;
    double weight = std::clamp((vctrl - v[upper - 1]) / (v[upper] - v[upper - 1]), 0.0, 1.0);
    std::string terms;
    for (const auto& [name, low] : oscillator.starts[upper - 1]) {
        auto high = oscillator.starts[upper].find(name);
        if (high == oscillator.starts[upper].end()) throw std::runtime_error("start value " + name + " missing at one point");
        terms += " v(" + start_node(name) + ")=" + number(low + weight * (high->second - low));
    }
    if (terms.empty()) throw std::runtime_error("vco_point.sp printed no start values");
    return terms;
}

// One settled point of the fit, or none when the point failed twice or did not settle
struct FitPoint {
    bool settled = false;
    double frequency = 0, capacitance = 0, residual = 0, gate_max = 0, cpu = 0;
    std::map<std::string, double> start;
};

FitPoint fit_point(const Setting& setting, const WarmStart& codes, const std::string& deck, double v) {
    auto keys = common_keys(setting, codes);
    keys["VCTRL"] = number(v);
    FitPoint point;
    std::string folder;
    pll::RunResult result;
    try {
        result = pll::oscillator_point_run(setting.dir + "/vco_" + number(v), deck, keys, folder);
    } catch (const std::runtime_error& error) {
        std::cout << "oscillator point at " << number(v) << " V failed: " << error.what() << "\n";
        return point;
    }
    point.cpu = result.cpu_seconds;
    auto figures = pll::printed_figures(result.log);
    if (figure(figures, "settled", folder) < 0.5) {
        std::cout << "oscillator point at " << number(v) << " V did not settle (" << folder << ")\n";
        return point;
    }
    point.settled = true;
    point.frequency = figure(figures, "freq_hz", folder);
    point.capacitance = figure(figures, "vctrl_cap_f", folder);
    point.residual = figure(figures, "gate_resid_v", folder);
    point.gate_max = figure(figures, "varactor_gate_max_v", folder);
    // vctrl is the filter's in the loop decks, preset to the lock point
    for (const auto& [name, value] : figures)
        if (name.rfind("start_", 0) == 0 && name != "start_vctrl_v") point.start[name] = value;
    return point;
}

// Settled tuning points of the transistor VCO in the stored band, two on each side of the stored
// lock vctrl, for the behavioural oscillator. A cubic through the four is the tuning law of the
// settling run, and Kvco and the vctrl capacitance are read from them at the lock point. The
// points come from a fixed grid, because points off it have hung in the transient operating
// point (loop_fit_start). A point whose forced start fails twice or does not settle is replaced
// by the unused grid point nearest the stored vctrl, so the fit still has four settled points
// (ff, band 3, 0.6 V failed both ways in a development run of this landing).
Oscillator fit_oscillator(const Setting& setting, const WarmStart& codes) {
    const std::vector<double> grid{0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4};
    auto above = std::upper_bound(grid.begin(), grid.end(), codes.vctrl);
    long first = std::clamp<long>((above - grid.begin()) - 2, 0, static_cast<long>(grid.size()) - 4);
    std::vector<double> batch(grid.begin() + first, grid.begin() + first + 4);
    std::vector<double> unused;
    for (double v : grid)
        if (std::find(batch.begin(), batch.end(), v) == batch.end()) unused.push_back(v);
    std::sort(unused.begin(), unused.end(), [&](double a, double b) {
        return std::fabs(a - codes.vctrl) < std::fabs(b - codes.vctrl);
    });
    std::string deck = pll::read_text(setting.root + "/benches/loop/vco_point.sp");

    Oscillator oscillator;
    std::map<double, FitPoint> settled;
    while (!batch.empty()) {
        std::vector<std::future<FitPoint>> runs;
        for (double v : batch)
            runs.push_back(std::async(std::launch::async, fit_point, std::cref(setting), std::cref(codes), std::cref(deck), v));
        std::size_t missing = 0;
        for (std::size_t i = 0; i < runs.size(); ++i) {
            FitPoint point = runs[i].get();
            oscillator.cpu += point.cpu;
            if (point.settled) {
                settled[batch[i]] = point;
            } else {
                oscillator.skipped.push_back(batch[i]);
                ++missing;
            }
        }
        if (missing > unused.size())
            throw std::runtime_error("the oscillator fit has fewer than four settled points on its grid");
        batch.assign(unused.begin(), unused.begin() + static_cast<long>(missing));
        unused.erase(unused.begin(), unused.begin() + static_cast<long>(missing));
    }

    for (const auto& [v, point] : settled) {
        oscillator.points.push_back(v);
        oscillator.frequencies.push_back(point.frequency);
        oscillator.capacitances.push_back(point.capacitance);
        oscillator.worst_residual = std::max(oscillator.worst_residual, point.residual);
        oscillator.gate_max = std::max(oscillator.gate_max, point.gate_max);
        oscillator.starts.push_back(point.start);
    }
    const auto& points = oscillator.points;

    // The behavioural oscillator takes its cubic about 0.9 V. Through four points it is the same
    // cubic as the local one about the lock point.
    const double target = reference_hz * divide_ratio;
    oscillator.curve = pll::fit_cubic(points, oscillator.frequencies, 0.9);
    oscillator.lock_vctrl = pll::solve_for(oscillator.curve, target, points.front(), points.back());
    oscillator.kvco = pll::local_cubic(points, oscillator.frequencies, oscillator.lock_vctrl).slope(oscillator.lock_vctrl);
    oscillator.vctrl_cap = pll::interpolate(points, oscillator.capacitances, oscillator.lock_vctrl);
    return oscillator;
}

struct PumpPoint {
    double up = 0, down = 0, leakage = 0, cpu = 0;
    double filter_r = 0, filter_c = 0;   // the filter's resistor and its whole capacitance
};

// pump currents at the lock point with the stored code, and the filter's R and C at the corner
PumpPoint pump_point(const Setting& setting, const WarmStart& codes, double vctrl) {
    auto keys = common_keys(setting, codes);
    keys["VCTRL"] = number(vctrl);
    keys["VDD"] = number(setting.vdd);
    std::string folder = setting.dir + "/cp_point";
    auto result = checked_run(folder, pll::fill_template(pll::read_text(setting.root + "/benches/loop/cp_point.sp"), keys));
    auto figures = pll::printed_figures(result.log);
    PumpPoint point;
    point.up = figure(figures, "icp_up_ua", folder) * 1e-6;
    point.down = figure(figures, "icp_dn_ua", folder) * 1e-6;
    point.leakage = figure(figures, "leak_na", folder) * 1e-9;
    point.filter_r = figure(figures, "filter_r_ohm", folder);
    point.filter_c = figure(figures, "filter_c_f", folder);
    point.cpu = result.cpu_seconds;
    return point;
}

// The loop's slow closed-loop pole at this corner from its measured parts, which the settling
// run's error decays with
double loop_time_constant(const PumpPoint& pump, const Oscillator& oscillator) {
    double cz = pump.filter_c - filter_mim_cp;
    double cp = filter_mim_cp + oscillator.vctrl_cap + vctrl_wire;
    return pll::slow_time_constant(0.5 * (pump.up + pump.down), oscillator.kvco, divide_ratio, pump.filter_r, cz, cp);
}

// ngspice's transient operating point runs the circuit from rest for a while, so the oscillator's
// phase and vctrl no longer hold the run's start. A run that needed it is a failed try.
// It is stopped as soon as its log shows it.
const std::string transient_note = "Transient op started";
bool transient_start(const std::string& log) { return log.find(transient_note) != std::string::npos; }

// The line alone at the stored code, with its bias at the operating point of the first run
struct LineStep {
    double span = 0, half_span = 0, cpu = 0;
    double nbias = 0, pbias = 0;
};

struct Settling {
    pll::SettledVerdict verdict;
    bool shunt = false, nodeset = false;
    double start_error = 0, randomizer_on = -1, cpu = 0, tau = 0;
    std::size_t cycles = 0;
    std::vector<double> reference_edges, divider_edges;
};

// A settling run stops run_on() after the randomizer turns on, or at tstop_settle() if it never
// does. With the warm start's count of 16 the randomizer turns on near 0.30 us. The judged 64
// cycles start a few cycles after the decoders take over, because the settled-error fit models
// the loop's slow tail but not the step that the randomizer's turn-on gives.
constexpr std::size_t settled_margin = 4;
double tstop_settle() { return 1.6e-6; }
double run_on() { return (lock_cycles + settled_margin + randomizer_latency + 2) / reference_hz + 6e-9; }

// Randomizer state of each cycle: the randomizer's output switch (rnd_out, high when the
// decoders feed the PFD) 2.5 ns after the cycle's reference edge, when that cycle's pair is on
// its way through the line
std::vector<bool> randomized_cycles(const pll::PhaseRecord& record, const std::vector<double>& t,
                                    const std::vector<double>& switch_state, double half) {
    return pll::switch_states(record, t, switch_state, half, 2.5e-9);
}

Settling judge_settling(const pll::Waveforms& waves, double vdd, const std::string& switch_node, double tau) {
    const auto& t = waves.get("time");
    double half = 0.5 * vdd;
    auto reference = pll::crossings(t, waves.get("v(ref)"), half, Edge::rising);
    auto divider = pll::crossings(t, waves.get("v(div)"), half, Edge::rising);
    auto record = pll::phase_error(reference, divider);

    std::vector<bool> randomized(record.error.size(), false);
    if (!switch_node.empty()) randomized = randomized_cycles(record, t, waves.get(switch_node), half);

    Settling settling;
    settling.tau = tau;
    settling.verdict = pll::judge_settled(record, randomized, lock_window, lock_cycles, tau);
    settling.start_error = record.error.empty() ? 0 : record.error.front();
    settling.cycles = record.error.size();
    auto enable_edges = pll::crossings(t, waves.get("v(rnd_en)"), half, Edge::rising);
    if (!enable_edges.empty()) settling.randomizer_on = enable_edges.front();
    settling.reference_edges = reference;
    settling.divider_edges = divider;
    return settling;
}

Settling settling_run(const Setting& setting, const WarmStart& codes, const Oscillator& oscillator, double tau,
                      std::shared_future<LineStep> line) {
    // divider phase at t = 0 that puts its first edge about 0.3 ns after the reference's
    const double first_reference = 1e-9, start_error = 0.3e-9;
    double divider_hz = reference_hz;
    double phase0 = 1.0 - std::fmod((first_reference + start_error) * divider_hz, 1.0);

    auto keys = common_keys(setting, codes);
    keys["F0"] = number(oscillator.curve.c[0]);
    keys["K1"] = number(oscillator.curve.c[1]);
    keys["K2"] = number(oscillator.curve.c[2]);
    keys["K3"] = number(oscillator.curve.c[3]);
    keys["CVAR"] = number(oscillator.vctrl_cap);
    keys["COS0"] = number(std::cos(2 * M_PI * phase0));
    keys["SIN0"] = number(std::sin(2 * M_PI * phase0));
    keys["VCTRL0"] = number(oscillator.lock_vctrl);
    keys["TREF"] = number(first_reference);
    keys["TSTOP"] = number(tstop_settle());
    keys["RUN_ON"] = number(run_on());
    keys["HALF"] = number(0.5 * setting.vdd);
    keys["TMAX"] = number(setting.settle_step);
    keys["CORE"] = setting.core;
    std::string switch_node = setting.core == "pll_core" ? "v(xcore.xrandomizer.rnd_out)" : "";
    keys["SAVE_OUT"] = switch_node;
    keys["BRINGUP"] = setting.core == "pll_core" ? "" :
        ".include " + setting.root + "/benches/behavioural/pfd_cp.spice\n.include " + setting.root + "/benches/behavioural/cores.spice";
    // No single operating-point method served every corner: at ss only a 1 Tohm shunt on every
    // node let ngspice find one, and at ff the shunt sent it into a transient start that did not
    // finish. So the run tries without the shunt and, when ngspice fails, once more with it.
    // With the two-stage clock buffer's fit at ss both of those failed, and a nodeset of the
    // line's bias at the line-alone run's operating point found the running bias, so that is
    // the third try. It waits for the line run, which the first two tries need not do.
    std::string deck = pll::read_text(setting.root + "/benches/loop/settle.sp");
    keys["SHUNT"] = "";
    keys["NODESET"] = "";
    auto failed = [](const pll::RunResult& result) {
        return result.status != 0 || !pll::clean_log(result.log) || transient_start(result.log);
    };
    auto run_try = [&](const std::string& name) {
        std::string folder = setting.dir + "/" + name;
        link_logic(setting.root, folder);
        return std::make_pair(folder, pll::run_ngspice(folder, pll::fill_template(deck, keys), transient_note));
    };

    double failed_cpu = 0;
    auto [folder, result] = run_try("settle");
    if (failed(result)) {
        failed_cpu += result.cpu_seconds;
        keys["SHUNT"] = "rshunt=1e12";
        std::tie(folder, result) = run_try("settle_shunt");
    }
    if (failed(result)) {
        failed_cpu += result.cpu_seconds;
        auto bias = line.get();
        keys["SHUNT"] = "";
        keys["NODESET"] = ".nodeset v(xcore.xrandomizer.nbias)=" + number(bias.nbias) +
                          " v(xcore.xrandomizer.pbias)=" + number(bias.pbias);
        std::tie(folder, result) = run_try("settle_nodeset");
    }
    if (transient_start(result.log))
        throw std::runtime_error("the settling run's operating point needed a transient start, which moves the "
                                 "oscillator's phase and vctrl from the run's start (" + folder + ")");
    if (result.status != 0 || !pll::clean_log(result.log))
        throw std::runtime_error("ngspice failed or printed an error in " + folder + " (see run.log)");

    auto settling = judge_settling(pll::read_raw(folder + "/settle.raw"), setting.vdd, switch_node, tau);
    settling.cpu = failed_cpu + result.cpu_seconds;
    settling.shunt = !keys["SHUNT"].empty();
    settling.nodeset = !keys["NODESET"].empty();
    return settling;
}

// The model against the settling run on its own step, over its first 100 cycles
constexpr std::size_t agreement_cycles = 100;
// settle.sp releases rst_n at 15 ns, so the logic sees the reference edges ahead of it in reset
constexpr double settle_reset_release = 15.05e-9;

struct AgreementInputs {
    WarmStart codes;
    pll::Cubic curve;
    double vctrl_cap = 0, lock_vctrl = 0, span = 0, vdd = 1.8;
    PumpPoint pump;
};

// The loop model started as the settling run starts: its codes, its preset vctrl on both
// capacitors, its first reference and divider edges, the fitted cubic as the table's one band,
// and the measured pump, filter and line span. Cp is counted as the bench counts it.
pll::loop::WarmStartResult model_settling(const AgreementInputs& inputs, double start_error, long reset_cycles) {
    pll::loop::Parameters p = pll::loop::nominal_parameters();
    p.fr = reference_hz;
    p.N = divide_ratio;
    p.icp = inputs.pump.up;
    p.icp_per_code = inputs.pump.up / inputs.codes.icp;
    p.down_over_up = inputs.pump.down / inputs.pump.up;
    p.R = inputs.pump.filter_r;
    p.Cz = inputs.pump.filter_c - filter_mim_cp;
    p.Cp = filter_mim_cp + inputs.vctrl_cap + vctrl_wire;
    p.kvco = inputs.curve.slope(inputs.lock_vctrl);
    p.lock_vctrl = inputs.lock_vctrl;
    p.vdd = inputs.vdd;
    p.span = inputs.span;
    p.span_code = inputs.codes.trim;

    pll::BandCurve band;
    band.band = inputs.codes.band;
    for (int i = 0; i <= 500; ++i) {
        double v = 0.4 + 0.002 * i;
        band.vctrl.push_back(v);
        band.frequency.push_back(inputs.curve(v));
    }

    pll::loop::WarmStartRun run;
    run.start.codes = {inputs.codes.band, inputs.codes.icp, inputs.codes.trim};
    run.start.vctrl = run.start.vctrl_zero = inputs.lock_vctrl;
    run.start.phase_error = start_error;
    run.cycles = static_cast<long>(agreement_cycles);
    run.reset_cycles = reset_cycles;
    return pll::loop::run_warm_start(p, {band}, run);
}

// A figure that cannot be made is explained and left out.
void print_agreement(const AgreementInputs& inputs, const std::vector<double>& reference_edges,
                     const std::vector<double>& divider_edges, double randomizer_on) {
    std::cout << "model against the settling run on its own step, the first " << agreement_cycles
              << " cycles, error of each cycle divider minus reference\n";
    std::vector<double> transistor;
    pll::loop::WarmStartResult model;
    pll::StepAgreement agreement;
    try {
        transistor = pll::cycle_errors(reference_edges, divider_edges, agreement_cycles);
        long reset_cycles = std::lower_bound(reference_edges.begin(), reference_edges.end(), settle_reset_release) -
                            reference_edges.begin();
        model = model_settling(inputs, transistor.front(), reset_cycles);
        std::vector<double> errors;
        for (const auto& cycle : model.cycles) errors.push_back(cycle.error);
        agreement = pll::compare_steps(errors, transistor, agreement_cycles);
    } catch (const std::exception& error) {
        std::cout << "no model comparison, because " << error.what() << "\n";
        return;
    }

    std::cout << "model_step_ps = " << transistor.front() * 1e12 << "\n";
    std::cout << "model_error_pct = " << agreement.error_pct << "\n";
    std::cout << "model_error_ps = " << agreement.difference * 1e12 << "\n";
    std::cout << "model_error_cycle = " << agreement.difference_cycle << "\n";
    auto print_shape = [](const std::string& run, const pll::StepShape& shape) {
        if (shape.zero_crossing < 0) {
            std::cout << "the " << run << " error does not cross zero in " << agreement_cycles
                      << " cycles, so it has no zero crossing or undershoot\n";
            return;
        }
        std::cout << run << "_zero_crossing_cycle = " << shape.zero_crossing << "\n";
        std::cout << run << "_undershoot_ps = " << shape.undershoot * 1e12 << "\n";
    };
    print_shape("model", agreement.model);
    print_shape("settle", agreement.transistor);

    if (model.randomizer_on < 0)
        std::cout << "rnd_en stays low in the model's " << agreement_cycles << " cycles\n";
    else
        std::cout << "model_randomizer_on_cycle = " << model.randomizer_on << "\n";
    if (randomizer_on < 0)
        std::cout << "rnd_en stays low in the settling run, so it has no turn-on cycle\n";
    else
        std::cout << "settle_randomizer_on_cycle = " << pll::cycle_at(reference_edges, randomizer_on) << "\n";

    std::cout << "model and settling run, error of each cycle in ps, r where the model randomizes\n";
    for (std::size_t k = 0; k < agreement_cycles; ++k)
        std::cout << "  cycle " << k << ": " << model.cycles[k].error * 1e12 << " " << transistor[k] * 1e12
                  << (model.cycles[k].randomized ? " r" : "") << "\n";
}

// Bring-up: the comparison alone on a finished loop bench's folder, from its log, its settling
// deck and that run's record
int compare_finished(const std::string& folder) {
    std::string log_path = folder + "/command.log";
    if (!std::ifstream(log_path)) log_path = folder + "/figures.txt";
    std::string log = pll::read_text(log_path);
    auto figures = pll::printed_figures(log);

    AgreementInputs inputs;
    char corner[16] = {};
    auto intro = log.find("loop bench at ");
    if (intro == std::string::npos ||
        std::sscanf(log.c_str() + intro, "loop bench at %15[^:]: band %d, icp code %d, trim code %d", corner,
                    &inputs.codes.band, &inputs.codes.icp, &inputs.codes.trim) != 4)
        throw std::runtime_error(log_path + " names no warm-start codes");
    inputs.codes.corner = corner;

    std::string settle = folder + (figure(figures, "settle_shunt", log_path) > 0.5 ? "/settle_shunt" : "/settle");
    if (figures.count("settle_nodeset") && figures.at("settle_nodeset") > 0.5) settle = folder + "/settle_nodeset";
    std::string deck = pll::read_text(settle + "/deck.sp");
    auto deck_value = [&](const std::string& text, const std::string& key, const std::string& source) {
        auto at = text.find(key + "=");
        if (at == std::string::npos) throw std::runtime_error(source + " has no " + key);
        return std::stod(text.substr(at + key.size() + 1));
    };
    inputs.curve.c = {deck_value(deck, " f0", settle), deck_value(deck, " k1", settle), deck_value(deck, " k2", settle),
                      deck_value(deck, " k3", settle)};
    inputs.vctrl_cap = deck_value(deck, " cvar", settle);
    inputs.lock_vctrl = deck_value(deck, " v(vctrl)", settle);
    inputs.vdd = deck_value(pll::read_text(folder + "/header.spice"), ".param vdd", folder + "/header.spice");
    inputs.span = figure(figures, "step_span_ns", log_path) * 1e-9;
    inputs.pump.up = figure(figures, "icp_up_ua", log_path) * 1e-6;
    inputs.pump.down = figure(figures, "icp_dn_ua", log_path) * 1e-6;
    inputs.pump.filter_r = figure(figures, "filter_r_kohm", log_path) * 1e3;
    inputs.pump.filter_c = figure(figures, "filter_c_pf", log_path) * 1e-12;

    auto waves = pll::read_raw(settle + "/settle.raw");
    const auto& t = waves.get("time");
    double half = 0.5 * inputs.vdd;
    auto enable_edges = pll::crossings(t, waves.get("v(rnd_en)"), half, Edge::rising);
    std::cout << "model comparison on the finished settling run of " << folder << " (bring-up only)\n";
    print_agreement(inputs, pll::crossings(t, waves.get("v(ref)"), half, Edge::rising),
                    pll::crossings(t, waves.get("v(div)"), half, Edge::rising),
                    enable_edges.empty() ? -1 : enable_edges.front());
    return 0;
}

struct TransistorRun {
    pll::TransistorVerdict verdict;
    bool count_ok = false, start_ok = false;
    int cycles = 0;
    double start_error = 0, up_minus_down = 0, power = 0, cpu = 0;
    double first_edge = 0, driver_delay = 0, first_period = 0;
    double free_hz = 0, vctrl = 0;
};

// Zero capacitor at its drawn value, for the pump's charge. vctrl carries the MIM part of Cp
// and the oscillator's varactors, whose capacitance the oscillator fit measures.
constexpr double filter_cz = 80e-12;

// The line's span at the settling run's maximum step and at half of it, from short runs of
// the randomizer alone at the stored code
LineStep line_step(const Setting& setting, const WarmStart& codes) {
    std::string deck = pll::read_text(setting.root + "/benches/loop/line_step.sp");
    std::vector<double> steps{setting.settle_step, 0.5 * setting.settle_step};
    std::vector<std::string> folders;
    std::vector<std::future<pll::RunResult>> runs;
    for (double step : steps) {
        auto keys = common_keys(setting, codes);
        keys["TMAX"] = number(step);
        keys["HALF"] = number(0.5 * setting.vdd);
        keys["LAST"] = "2";
        keys["NODESET"] = "";
        keys["OPTRAN"] = "";
        folders.push_back(setting.dir + "/line_step_" + number(step * 1e12) + "ps");
        runs.push_back(std::async(std::launch::async, checked_run, folders.back(), pll::fill_template(deck, keys)));
    }
    LineStep line;
    std::vector<double> spans;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        auto result = runs[i].get();
        line.cpu += result.cpu_seconds;
        auto figures = pll::printed_figures(result.log);
        spans.push_back(figure(figures, "span_ns", folders[i]) * 1e-9);
        if (i == 0) {
            line.nbias = figure(figures, "nbias_op_v", folders[i]);
            line.pbias = figure(figures, "pbias_op_v", folders[i]);
        }
    }
    line.span = spans[0];
    line.half_span = spans[1];
    return line;
}

// Runs the transistor deck with gmin stepping skipped, and once more with it when ngspice fails.
// Skipping it saves about 5 CPU minutes of failed stepping at ff, where source stepping then
// finds the same operating point. The start run's operating point failed without gmin stepping
// at ss and ff (source stepping and the transient start both failed), so that run starts with
// it at every corner (gmin_first) and has no retry. A failed try's CPU counts.
pll::RunResult transistor_deck_run(const std::string& folder, std::map<std::string, std::string> keys,
                                   const std::string& deck, const std::string& root, const std::string& logic,
                                   std::string& used_folder, bool gmin_first = false) {
    double failed_cpu = 0;
    if (!gmin_first) {
        keys["GMIN"] = "0";
        keys["GMIN_VALUE"] = "";
        link_logic(root, folder, logic);
        auto first = pll::run_ngspice(folder, pll::fill_template(deck, keys), transient_note);
        used_folder = folder;
        if (first.status == 0 && pll::clean_log(first.log) && !transient_start(first.log)) return first;
        failed_cpu = first.cpu_seconds;
    }
    keys["GMIN"] = "1";
    keys["GMIN_VALUE"] = "gmin=1e-10";
    used_folder = folder + "_gmin";
    link_logic(root, used_folder, logic);
    auto second = pll::run_ngspice(used_folder, pll::fill_template(deck, keys), transient_note);
    if (transient_start(second.log))
        throw std::runtime_error("the transistor run's operating point needed a transient start, which moves the "
                                 "oscillator from its settled start (" + used_folder + ")");
    if (second.status != 0 || !pll::clean_log(second.log))
        throw std::runtime_error("ngspice failed or printed an error in " + used_folder + " (see run.log)");
    second.cpu_seconds += failed_cpu;
    return second;
}

// Where the transistor divider's first edge falls, and the reference driver's delay at the corner
struct ReferencePlace {
    double start = 0, first_edge = 0, driver_delay = 0;
    double tank_hz = 0;   // the oscillator's mean frequency ahead of the first divider edge
};

// The logic leaves reset at 0.6 ns; a first divider edge before this has not come from the
// deck's imposed count
constexpr double earliest_edge = 2e-9;
// the probe's source edge starts at 0.2 ns (transistor.sp)
constexpr double probe_start = 0.2e-9;

// Reference start that puts the transistor divider's first edge `lateness` after the reference
// at the IP's input. A first short run holds the reference low to find that edge, and reads the
// reference driver's delay from the deck's copy of the driver and its load.
ReferencePlace reference_start(const Setting& setting, std::map<std::string, std::string> keys, const std::string& deck,
                               double lateness, double& cpu) {
    keys["TREF"] = "1";
    keys["TSTOP"] = number(25e-9);
    keys["FIND_EDGE"] = "1";
    keys["SAVE"] = "v(tank_p) v(tank_n)";
    std::string folder;
    auto result =
        transistor_deck_run(setting.dir + "/transistor_start", keys, deck, setting.root, "pll_ctrl.vvp", folder, true);
    cpu += result.cpu_seconds;
    auto waves = pll::read_raw(folder + "/transistor.raw");
    auto reading = pll::read_start(waves.get("time"), waves.get("v(div)"), waves.get("v(probe)"), 0.5 * setting.vdd,
                                   probe_start, earliest_edge, lateness);
    ReferencePlace place;
    place.first_edge = reading.first_edge;
    place.driver_delay = reading.driver_delay;
    place.start = reading.reference;

    // Until the first divider edge the PFD has seen no edge, so the oscillator runs free at
    // the preset vctrl. The first nanosecond is left to the tank's start from its .ic.
    const auto& t = waves.get("time");
    std::vector<double> differential(t.size());
    const auto& p = waves.get("v(tank_p)");
    const auto& n = waves.get("v(tank_n)");
    for (std::size_t i = 0; i < t.size(); ++i) differential[i] = p[i] - n[i];
    place.tank_hz = pll::free_running_frequency(t, differential, 1e-9, place.first_edge, 8);
    return place;
}

struct FullRun {
    Settling settling;
    double power = 0, cpu = 0;
};

// The whole loop on transistors from the settling run's start, for the make target alone:
// at 5 ps steps it takes hours of CPU.
FullRun full_run(const Setting& setting, const WarmStart& codes, const Oscillator& oscillator, double tau) {
    const double full_length = 1.3e-6;
    auto keys = common_keys(setting, codes);
    keys["VCTRL0"] = number(oscillator.lock_vctrl);
    keys["START_IC"] = settled_start(oscillator, oscillator.lock_vctrl);
    keys["SAVE"] = "";
    keys["HALF"] = number(0.5 * setting.vdd);
    keys["FIND_EDGE"] = "0";
    std::string deck = pll::read_text(setting.root + "/benches/loop/transistor.sp");
    FullRun run;
    double reference_time = reference_start(setting, keys, deck, 0.3e-9, run.cpu).start;
    keys["TREF"] = number(reference_time);
    keys["TSTOP"] = number(reference_time + full_length);
    std::string folder;
    auto result = transistor_deck_run(setting.dir + "/full", keys, deck, setting.root, "pll_ctrl.vvp", folder);
    run.cpu += result.cpu_seconds;

    auto waves = pll::read_raw(folder + "/transistor.raw");
    run.settling = judge_settling(waves, setting.vdd, "v(xpll.xcore.xrandomizer.rnd_out)", tau);
    const auto& t = waves.get("time");
    double to = t.back() - 1e-9, from = to - lock_cycles / reference_hz;
    run.power = pll::average_power(t, waves.get("v(vdd_s)"), waves.get("i(vsup)"), from, to);
    return run;
}

// Twelve reference cycles on transistors, started in lock. The oscillator starts settled at
// the vctrl where the transistor tank runs at 3.2 GHz, which a start run finds from the fitted
// lock point: the fit's deck drives vctrl through an ideal resistor with no pump on it, and its
// lock point sits up to a few MHz off the whole IP's. The divider starts a little late inside
// the lock window, and the logic is locked before the first reference edge, so the decoders
// serve from the third cycle on and ten randomized cycles are judged.
TransistorRun transistor_run(const Setting& setting, const WarmStart& codes, const Oscillator& oscillator) {
    const double lateness = 40e-12;   // inside the 60 ps window with room, past the 5 ps the sign test needs
    const double target = reference_hz * divide_ratio;
    std::string deck = pll::read_text(setting.root + "/benches/loop/transistor.sp");
    auto keys = common_keys(setting, codes);
    keys["HALF"] = number(0.5 * setting.vdd);
    keys["FIND_EDGE"] = "0";
    TransistorRun run;
    double pre_cpu = 0;

    // Free-running tank at the fitted lock point, and the vctrl that moves it to 3.2 GHz. The
    // tank starts from its .ic at t = 0, so the first divider edge moves in proportion to the
    // period, by about 3 ps for 1.7 MHz. The run's own first divider period checks the result.
    keys["VCTRL0"] = number(oscillator.lock_vctrl);
    keys["START_IC"] = settled_start(oscillator, oscillator.lock_vctrl);
    auto place = reference_start(setting, keys, deck, lateness, pre_cpu);
    run.free_hz = place.tank_hz;
    run.vctrl = oscillator.lock_vctrl + (target - place.tank_hz) / oscillator.kvco;
    keys["VCTRL0"] = number(run.vctrl);
    keys["START_IC"] = settled_start(oscillator, run.vctrl);
    run.first_edge = place.first_edge * place.tank_hz / target;
    run.driver_delay = place.driver_delay;
    place.start = run.first_edge - lateness - place.driver_delay;

    keys["SAVE"] = "v(tank_p) v(tank_n) v(xpll.xcore.up) v(xpll.xcore.dn) v(xpll.xcore.xlpf.zero)";
    keys["TREF"] = number(place.start);
    // the last reference edge only bounds the cycle before it, so the run ends just past it
    keys["TSTOP"] = number(place.start + transistor_cycles / reference_hz + 0.5e-9);
    std::string folder;
    auto result = transistor_deck_run(setting.dir + "/transistor", keys, deck, setting.root, "pll_ctrl_start.vvp", folder);
    run.cpu = pre_cpu + result.cpu_seconds;

    double half = 0.5 * setting.vdd;
    auto waves = pll::read_raw(folder + "/transistor.raw");
    const auto& t = waves.get("time");
    auto reference = pll::crossings(t, waves.get("v(ref)"), half, Edge::rising);
    auto divider = pll::crossings(t, waves.get("v(div)"), half, Edge::rising);
    std::vector<double> differential(t.size());
    const auto& p = waves.get("v(tank_p)");
    const auto& n = waves.get("v(tank_n)");
    for (std::size_t i = 0; i < t.size(); ++i) differential[i] = p[i] - n[i];
    auto oscillator_edges = pll::crossings(t, differential, 0.0, Edge::rising);

    // count: 32 oscillator cycles between consecutive divider edges
    run.count_ok = divider.size() >= transistor_randomized;
    for (std::size_t k = 1; k < divider.size(); ++k) {
        auto first = std::lower_bound(oscillator_edges.begin(), oscillator_edges.end(), divider[k - 1]);
        auto last = std::lower_bound(oscillator_edges.begin(), oscillator_edges.end(), divider[k]);
        if (last - first != divide_ratio) run.count_ok = false;
        ++run.cycles;
    }
    if (divider.size() >= 2) run.first_period = divider[1] - divider[0];

    auto record = pll::phase_error(reference, divider);
    if (record.error.empty()) throw std::runtime_error("no paired reference and divider edges in the transistor run");
    run.start_error = record.error.front();
    run.start_ok = std::fabs(run.start_error) < lock_window;
    auto randomized = randomized_cycles(record, t, waves.get("v(xpll.xcore.xrandomizer.rnd_out)"), half);

    // correction: the pump's charge into the filter over the randomized cycles, from tank-period
    // means of vctrl and the zero node, which drop the ripple at twice the tank frequency
    double charge = 0;
    auto first_randomized = std::find(randomized.begin(), randomized.end(), true);
    if (first_randomized != randomized.end()) {
        double from = record.reference_edges[static_cast<std::size_t>(first_randomized - randomized.begin())];
        double to = record.reference_edges.back();
        if (to > from)
            charge = pll::filter_charge_mean(t, waves.get("v(vctrl)"), waves.get("v(xpll.xcore.xlpf.zero)"),
                                             oscillator_edges, filter_mim_cp + oscillator.vctrl_cap + vctrl_wire,
                                             filter_cz, from, to);
    }
    run.verdict = pll::judge_transistor(record, randomized, lock_window, transistor_randomized, charge, charge_guard);
    double up = pll::high_time(t, waves.get("v(xpll.xcore.up)"), half, reference.front(), reference.back());
    double down = pll::high_time(t, waves.get("v(xpll.xcore.dn)"), half, reference.front(), reference.back());
    run.up_minus_down = (up - down) / static_cast<double>(reference.size() - 1);

    // supply power over the last five cycles
    double to = reference.back(), from = to - 5 / reference_hz;
    run.power = pll::average_power(t, waves.get("v(vdd_s)"), waves.get("i(vsup)"), from, to);

    std::cout << "transistor run: phase error of each cycle, r where randomized\n";
    for (std::size_t k = 0; k < record.error.size(); ++k)
        std::cout << "  cycle " << k + 1 << ": " << record.error[k] * 1e12 << " ps" << (randomized[k] ? " r" : "") << "\n";
    return run;
}

void print_transistor_run(const TransistorRun& checked) {
    const auto& verdict = checked.verdict;
    std::cout << "transistor run: twelve reference cycles, every block on transistors (schematic), started in lock\n";
    std::cout << "free_tank_mhz = " << checked.free_hz * 1e-6 << "\n";
    std::cout << "transistor_vctrl_v = " << checked.vctrl << "\n";
    std::cout << "transistor_first_edge_ns = " << checked.first_edge * 1e9 << "\n";
    std::cout << "first_divider_period_ns = " << checked.first_period * 1e9 << "\n";
    std::cout << "reference_driver_ns = " << checked.driver_delay * 1e9 << "\n";
    std::cout << "transistor_start_error_ps = " << checked.start_error * 1e12 << "\n";
    std::cout << "start_in_window = " << (checked.start_ok ? 1 : 0) << "\n";
    std::cout << "transistor_cycles = " << checked.cycles << "\n";
    std::cout << "count_right = " << (checked.count_ok ? 1 : 0) << "\n";
    std::cout << "transistor_randomized_cycles = " << verdict.randomized << "\n";
    std::cout << "randomized_worst_error_ps = " << verdict.worst * 1e12 << "\n";
    std::cout << "randomized_mean_error_ps = " << verdict.mean * 1e12 << "\n";
    std::cout << "randomized_pump_charge_fc = " << verdict.charge * 1e15 << "\n";
    std::cout << "up_minus_down_ps = " << checked.up_minus_down * 1e12 << "\n";
    std::cout << "correction_right = " << (verdict.sign_right ? 1 : 0) << "\n";
    std::cout << "transistor_locked = " << (verdict.locked ? 1 : 0) << "\n";
    std::cout << "power_mw = " << checked.power * 1e3 << "\n";
    std::cout << "transistor_cpu_minutes = " << checked.cpu / 60 << "\n";
}

struct Options {
    std::string core = "pll_core";
    bool settle_only = false, transistor_only = false, full = false;
    double settle_step = 40e-12;
    std::vector<double> oscillator;   // f0, k1, cvar in place of the fit
    std::string compare;              // a finished bench's folder, for the model comparison alone
};

int loop_bench(const Options& options) {
    Setting setting;
    setting.core = options.core;
    setting.settle_step = options.settle_step;
    auto corner = pll::corner_from_env();
    setting.corner = corner.name;
    setting.dir = corner.dir;
    setting.header = corner.header;
    setting.netlist = corner.netlist;
    setting.vdd = corner.vdd;
    setting.root = corner.root;

    // loop runs first
    pll::set_ngspice_slot_class(pll::SlotClass::loop);

    auto wall_start = std::chrono::steady_clock::now();
    auto codes = pll::stored_codes(setting.root, setting.corner, false);
    std::cout << "loop bench at " << setting.corner << ": band " << codes.band << ", icp code " << codes.icp
              << ", trim code " << codes.trim << " (warm start)\n";
    std::cout << "stored_vctrl_v = " << codes.vctrl << "\n";

    Oscillator oscillator;
    if (options.oscillator.empty()) {
        oscillator = fit_oscillator(setting, codes);
        std::cout << "oscillator fit from settled points of the transistor vco at " << setting.corner
                  << " (schematic, divider, buffer and spine as load)\n";
        std::cout << "fit_unsettled_points = " << oscillator.unsettled << "\n";
        std::cout << "fit_skipped_points = " << oscillator.skipped.size() << "\n";
        for (std::size_t i = 0; i < oscillator.points.size(); ++i)
            std::cout << "fit_point_" << i << "_v = " << oscillator.points[i] << "\n";
        std::cout << "fit_gate_residual_mv = " << oscillator.worst_residual * 1e3 << "\n";
        std::cout << "varactor_gate_max_v = " << oscillator.gate_max << "\n";
        std::cout << "fit_cpu_minutes = " << oscillator.cpu / 60 << "\n";
        if (oscillator.unsettled > 0)
            throw std::runtime_error("an oscillator point did not settle, so the fit gives no settled tuning");
    } else {
        oscillator.curve.c = {options.oscillator[0], options.oscillator[1], 0, 0};
        oscillator.vctrl_cap = options.oscillator[2];
        oscillator.lock_vctrl = pll::solve_for(oscillator.curve, reference_hz * divide_ratio, 0.4, 1.4);
        oscillator.kvco = options.oscillator[1];
        std::cout << "oscillator given on the command line, not fitted (bring-up only)\n";
    }
    std::cout << "kvco_mhz_per_v = " << oscillator.kvco * 1e-6 << "\n";
    std::cout << "lock_vctrl_v = " << oscillator.lock_vctrl << "\n";
    std::cout << "vctrl_cap_pf = " << oscillator.vctrl_cap * 1e12 << "\n";

    auto pump = pump_point(setting, codes, oscillator.lock_vctrl);
    std::cout << "pump at the lock point, code " << codes.icp << ", and the loop filter (schematic)\n";
    std::cout << "icp_up_ua = " << pump.up * 1e6 << "\n";
    std::cout << "icp_dn_ua = " << pump.down * 1e6 << "\n";
    std::cout << "pump_leakage_na = " << pump.leakage * 1e9 << "\n";
    std::cout << "filter_r_kohm = " << pump.filter_r * 1e-3 << "\n";
    std::cout << "filter_c_pf = " << pump.filter_c * 1e12 << "\n";
    std::cout << "pump_cpu_minutes = " << pump.cpu / 60 << "\n";
    double tau = loop_time_constant(pump, oscillator);
    std::cout << "loop_tau_us = " << tau * 1e6 << "\n";

    auto print_settling = [](const Settling& settling) {
        const auto& verdict = settling.verdict;
        std::cout << "start_error_ps = " << settling.start_error * 1e12 << "\n";
        std::cout << "residual_ps = " << verdict.fit.settled * 1e12 << "\n";
        std::cout << "settled_tail_ps = " << verdict.fit.amplitude * 1e12 << "\n";
        std::cout << "settled_scatter_ps = " << verdict.fit.scatter * 1e12 << "\n";
        std::cout << "settled_drift_ps = " << verdict.fit.drift * 1e12 << "\n";
        std::cout << "worst_error_ps = " << verdict.worst * 1e12 << "\n";
        std::cout << "lock_time_us = " << (verdict.lock_time < 0 ? -1 : verdict.lock_time * 1e6) << "\n";
        std::cout << "randomizer_on_us = " << settling.randomizer_on * 1e6 << "\n";
        std::cout << "randomized_cycles = " << verdict.randomized << "\n";
        std::cout << "cycle_slips = " << verdict.slips << "\n";
    };

    if (options.full) {
        auto full = full_run(setting, codes, oscillator, tau);
        std::cout << "full run: every block on transistors (schematic), started 0.3 ns off in bypass\n";
        print_settling(full.settling);
        std::cout << "power_mw = " << full.power * 1e3 << "\n";
        std::cout << "locked = " << (full.settling.verdict.locked ? 1 : 0) << "\n";
        std::cout << "cpu_minutes = " << (oscillator.cpu + pump.cpu + full.cpu) / 60 << "\n";
        return 0;
    }

    auto wall_minutes = [&wall_start] {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count() / 60;
    };
    if (options.transistor_only) {
        auto checked = transistor_run(setting, codes, oscillator);
        print_transistor_run(checked);
        std::cout << "settling and line runs not made (bring-up only), so no locked figure\n";
        std::cout << "cpu_minutes = " << (oscillator.cpu + pump.cpu + checked.cpu) / 60 << "\n";
        std::cout << "wall_minutes = " << wall_minutes() << "\n";
        return 0;
    }

    std::shared_future<LineStep> line = std::async(std::launch::async, line_step, setting, codes).share();
    auto settle = std::async(std::launch::async, settling_run, setting, codes, oscillator, tau, line);
    std::future<TransistorRun> transistors;
    if (!options.settle_only) transistors = std::async(std::launch::async, transistor_run, setting, codes, oscillator);

    // A failed line or transistor run is reported and leaves the loop unlocked, but the other
    // runs' figures are still printed.
    LineStep step;
    std::string line_failure;
    try {
        step = line.get();
    } catch (const std::exception& error) {
        line_failure = error.what();
    }
    if (line_failure.empty()) {
        std::cout << "line alone at the stored code, schematic, at the settling step and at half of it\n";
        std::cout << "step_span_ns = " << step.span * 1e9 << "\n";
        std::cout << "half_step_span_ns = " << step.half_span * 1e9 << "\n";
        std::cout << "step_span_error_pct = " << 100 * (step.span - step.half_span) / step.half_span << "\n";
        std::cout << "line_step_cpu_minutes = " << step.cpu / 60 << "\n";
    } else {
        std::cout << "line run failed, so the settling step's span error is unknown: " << line_failure << "\n";
    }

    auto settled = settle.get();

    std::cout << "settling run: behavioural oscillator and divider fitted at " << setting.corner
              << ", every other block on transistors (schematic)\n";
    std::cout << "settle_step_ps = " << setting.settle_step * 1e12 << "\n";
    std::cout << "settle_shunt = " << (settled.shunt ? 1 : 0) << "\n";
    std::cout << "settle_nodeset = " << (settled.nodeset ? 1 : 0) << "\n";
    print_settling(settled);
    std::cout << "settled_locked = " << (settled.verdict.locked ? 1 : 0) << "\n";

    std::cout << "settling_cpu_minutes = " << settled.cpu / 60 << "\n";

    if (line_failure.empty()) {
        AgreementInputs inputs{codes, oscillator.curve, oscillator.vctrl_cap, oscillator.lock_vctrl, step.span,
                               setting.vdd, pump};
        print_agreement(inputs, settled.reference_edges, settled.divider_edges, settled.randomizer_on);
    } else {
        std::cout << "no model comparison, because the line run gave no span\n";
    }

    if (options.settle_only) {
        std::cout << "transistor run not made (bring-up only), so no locked figure\n";
        std::cout << "wall_minutes = " << wall_minutes() << "\n";
        return 0;
    }
    TransistorRun checked;
    std::string transistor_failure;
    try {
        checked = transistors.get();
    } catch (const std::exception& error) {
        transistor_failure = error.what();
    }
    if (!transistor_failure.empty()) {
        std::cout << "transistor run failed: " << transistor_failure << "\n";
        std::cout << "locked = 0\n";
        std::cout << "the failed runs' CPU is not counted below\n";
        std::cout << "cpu_minutes = " << (oscillator.cpu + pump.cpu + step.cpu + settled.cpu) / 60 << "\n";
        std::cout << "wall_minutes = " << wall_minutes() << "\n";
        return 0;
    }
    print_transistor_run(checked);

    bool locked = settled.verdict.locked && line_failure.empty() && checked.start_ok && checked.count_ok &&
                  checked.verdict.locked;
    std::cout << "locked = " << (locked ? 1 : 0) << "\n";
    if (!line_failure.empty()) std::cout << "the failed line runs' CPU is not counted below\n";
    std::cout << "cpu_minutes = " << (oscillator.cpu + pump.cpu + step.cpu + settled.cpu + checked.cpu) / 60 << "\n";
    std::cout << "wall_minutes = " << wall_minutes() << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        // benches of their own, each with its options
        const std::map<std::string, int (*)(const std::vector<std::string>&)> benches{
            {"line", pll::line_bench},
            {"phase", pll::phase_bench},
            {"spur", pll::spur_bench},
            {"vco", pll::vco_bench},
            {"model", pll::model_bench},
            {"vco-noise", pll::vco_noise_bench},
            {"randomizer-ripple", pll::randomizer_ripple_bench},
            {"tap-skews", pll::tap_skews_bench},
            {"lead-sweep", pll::lead_sweep_bench},
            {"spur-check", pll::spur_check_bench},
            {"pushing", pll::pushing_bench},
            {"block-noise", pll::block_noise_bench},
            {"pump-offsets", pll::pump_offsets_bench},
            {"line-trim", pll::line_trim_bench},
            {"chain-count", pll::chain_count_bench},
        };
        if (args.empty() || (args[0] != "loop" && !benches.count(args[0]))) {
            std::cerr << "usage: pllchar loop [--core NAME] [--settle-only | --transistor-only | --full] [--step PS] [--oscillator F0,K1,CVAR]\n"
                         "       pllchar loop --compare FOLDER\n"
                         "       pllchar line | phase | spur | vco | model\n"
                         "       pllchar vco-noise [--step PS] [--linearity]\n"
                         "       pllchar randomizer-ripple [--step PS] [--ripple MV] [--supply-filter OHMS,PF]\n"
                         "       pllchar block-noise [--halving] [--jobs N]\n"
                         "       pllchar pump-offsets --kvco MHZ_PER_V | --vctrl V,V,... [--step PS] [--half-step]\n"
                         "       pllchar pushing [--step PS] [--reference-stages N]\n"
                         "       pllchar tap-skews [--step PS] [--lead PS] [--runs 1|2|4] [--measure-only]\n"
                         "       pllchar lead-sweep [--leads PS,PS,...] [--runs N] [--step PS] [--measure-only]\n"
                         "       pllchar line-trim [--step PS] [--code N]\n"
                         "       pllchar chain-count RAW VDD\n"
                         "  run by signoff, or by benches/run.sh, with the SIGNOFF_* variables set; the loop's options are for bring-up\n";
            return 2;
        }
        std::vector<std::string> rest(args.begin() + 1, args.end());
        if (benches.count(args[0])) return benches.at(args[0])(rest);

        Options options;
        for (std::size_t i = 1; i < args.size(); ++i) {
            if (args[i] == "--core" && i + 1 < args.size()) {
                options.core = args[++i];
            } else if (args[i] == "--step" && i + 1 < args.size()) {
                options.settle_step = std::stod(args[++i]) * 1e-12;
                if (!(options.settle_step >= 1e-12 && options.settle_step <= 100e-12))
                    throw std::runtime_error("--step takes the settling run's maximum step in ps, 1 to 100");
            } else if (args[i] == "--full") {
                options.full = true;
            } else if (args[i] == "--settle-only") {
                options.settle_only = true;
            } else if (args[i] == "--transistor-only") {
                options.transistor_only = true;
            } else if (args[i] == "--compare" && i + 1 < args.size()) {
                options.compare = args[++i];
            } else if (args[i] == "--oscillator" && i + 1 < args.size()) {
                std::istringstream fields(args[++i]);
                std::string field;
                while (std::getline(fields, field, ',')) options.oscillator.push_back(std::stod(field));
                if (options.oscillator.size() != 3) throw std::runtime_error("--oscillator takes F0,K1,CVAR");
            } else {
                throw std::runtime_error("unknown option " + args[i]);
            }
        }
        if (!options.compare.empty()) return compare_finished(options.compare);
        return loop_bench(options);
    } catch (const std::exception& error) {
        std::cerr << "pllchar: " << error.what() << "\n";
        std::cout << "pllchar: " << error.what() << "\n";
        return 1;
    }
}
