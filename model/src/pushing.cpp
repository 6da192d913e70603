#include "pushing.hpp"

#include <algorithm>
#include <cmath>
#include <future>
#include <iostream>
#include <map>
#include <stdexcept>

#include "measure.hpp"
#include "run.hpp"
#include "vco_runs.hpp"

namespace pll {

namespace {

constexpr double ripple_amplitude = 10e-3;   // 20 mV pp at the source
constexpr double min_supply_pp = 5e-3;
constexpr double reference_hz = 100e6;

// Edge counts of the decks. Each ripple frequency is a fixed fraction of the drive, so every run
// regresses over exactly two ripple periods (the oscillator over one and a half).
constexpr int vco_ripple_divisor = 320;       // tank cycles per ripple period, 10 MHz
constexpr int vco_cycles = 480;
constexpr int vco_lead_cycles = 8;
constexpr int buffer_ripple_divisor = 160;    // 20 MHz
constexpr int buffer_cycles = 320;
constexpr int buffer_lead_cycles = 16;
constexpr int sampled_ripple_divisor = 10;    // reference cycles per ripple period, 10 MHz
constexpr int sampled_cycles = 20;
constexpr int sampled_lead_cycles = 1;

// Least squares of y on the given columns; returns the coefficients and the rms residual.
std::vector<double> least_squares(const std::vector<std::vector<double>>& columns, const std::vector<double>& y,
                                  double& rms) {
    const std::size_t n = columns.size(), m = y.size();
    std::vector<double> scale(n, 1.0);
    for (std::size_t j = 0; j < n; ++j) {
        double sum = 0;
        for (double x : columns[j]) sum += x * x;
        scale[j] = std::sqrt(sum / m);
        if (!(scale[j] > 0)) throw std::runtime_error("regression: a column is all zero");
    }
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0));
    for (std::size_t i = 0; i < m; ++i)
        for (std::size_t j = 0; j < n; ++j) {
            double xj = columns[j][i] / scale[j];
            for (std::size_t k = 0; k < n; ++k) a[j][k] += xj * columns[k][i] / scale[k];
            a[j][n] += xj * y[i];
        }
    for (std::size_t p = 0; p < n; ++p) {
        std::size_t pivot = p;
        for (std::size_t r = p + 1; r < n; ++r)
            if (std::fabs(a[r][p]) > std::fabs(a[pivot][p])) pivot = r;
        std::swap(a[p], a[pivot]);
        if (std::fabs(a[p][p]) < 1e-12 * m) throw std::runtime_error("regression: columns are not independent");
        for (std::size_t r = 0; r < n; ++r) {
            if (r == p) continue;
            double factor = a[r][p] / a[p][p];
            for (std::size_t k = p; k <= n; ++k) a[r][k] -= factor * a[p][k];
        }
    }
    std::vector<double> coefficients(n);
    for (std::size_t j = 0; j < n; ++j) coefficients[j] = a[j][n] / a[j][j] / scale[j];
    double sum = 0;
    for (std::size_t i = 0; i < m; ++i) {
        double fitted = 0;
        for (std::size_t j = 0; j < n; ++j) fitted += coefficients[j] * columns[j][i];
        sum += (y[i] - fitted) * (y[i] - fitted);
    }
    rms = std::sqrt(sum / m);
    return coefficients;
}

std::vector<double> after(const std::vector<double>& edges, double from) {
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= from) kept.push_back(edge);
    return kept;
}

// The supply's slope at a time over the ripple's angular frequency, which is the quadrature of
// a sinusoidal ripple at the same amplitude
double quadrature(const std::vector<double>& t, const std::vector<double>& supply, double at, double ripple_hz) {
    double h = 1 / (40 * ripple_hz);
    double early = std::max(at - h, t.front()), late = std::min(at + h, t.back());
    return (value_at(t, supply, late) - value_at(t, supply, early)) / (late - early) / (2 * M_PI * ripple_hz);
}

// Magnitude, in-phase part and lag from the coefficients of the supply and its quadrature
void resolve(Sensitivity& result, double in_phase, double quadrature_part) {
    if (!std::isfinite(in_phase) || !std::isfinite(quadrature_part) || !std::isfinite(result.residual))
        throw std::runtime_error("regression: the fit is not a number");
    double sign = in_phase < 0 ? -1 : 1;
    result.in_phase = in_phase;
    result.slope = sign * std::hypot(in_phase, quadrature_part);
    result.lag = std::atan2(-quadrature_part * sign, std::fabs(in_phase)) * 180 / M_PI;
}

double swing(const std::vector<double>& values) {
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace

Sensitivity delay_regression(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                             double input_period, const std::vector<double>& t, const std::vector<double>& supply,
                             double ripple_hz, std::size_t min_edges) {
    if (!(input_period > 0)) throw std::runtime_error("delay regression: no input period");
    if (input_edges.size() < 2 || output_edges.size() < min_edges)
        throw std::runtime_error("delay regression: " + std::to_string(output_edges.size()) + " output edges, " +
                                 std::to_string(min_edges) + " needed");

    // circular mean of the delay over one input period
    const double two_pi = 2 * M_PI;
    double sum_sin = 0, sum_cos = 0;
    for (double out : output_edges) {
        auto later = std::upper_bound(input_edges.begin(), input_edges.end(), out);
        if (later == input_edges.begin()) continue;
        double phase = two_pi * (out - *(later - 1)) / input_period;
        sum_sin += std::sin(phase);
        sum_cos += std::cos(phase);
    }
    double mean = std::atan2(sum_sin, sum_cos) / two_pi * input_period;
    if (mean < 0) mean += input_period;

    std::vector<double> delays, levels, quadratures;
    for (double out : output_edges) {
        double target = out - mean;
        // its input edge lies outside the record
        if (target < input_edges.front() - input_period / 4 || target > input_edges.back() + input_period / 4) continue;
        auto near = std::lower_bound(input_edges.begin(), input_edges.end(), target);
        if (near == input_edges.end() || (near != input_edges.begin() && target - *(near - 1) < *near - target)) --near;
        if (near == input_edges.end() || *near > out) continue;
        if (std::fabs(*near - target) > input_period / 4)
            throw std::runtime_error("delay regression: an output edge has no input edge a period's delay before it");
        delays.push_back(out - *near);
        levels.push_back(value_at(t, supply, (out + *near) / 2));
        quadratures.push_back(quadrature(t, supply, (out + *near) / 2, ripple_hz));
    }
    if (delays.size() < min_edges)
        throw std::runtime_error("delay regression: " + std::to_string(delays.size()) + " paired edges, " +
                                 std::to_string(min_edges) + " needed");
    Sensitivity result;
    result.edges = delays.size();
    result.supply_pp = swing(levels);
    if (result.supply_pp < min_supply_pp) throw std::runtime_error("delay regression: the supply did not ripple");
    for (double delay : delays) result.delay += delay / delays.size();
    std::vector<double> ones(delays.size(), 1.0);
    auto fit = least_squares({ones, levels, quadratures}, delays, result.residual);
    resolve(result, fit[1], fit[2]);
    return result;
}

Sensitivity frequency_regression(const std::vector<double>& crossings, const std::vector<double>& t,
                                 const std::vector<double>& supply, double ripple_hz, std::size_t min_cycles) {
    if (crossings.size() < min_cycles + 1)
        throw std::runtime_error("frequency regression: " + std::to_string(crossings.size()) + " crossings, " +
                                 std::to_string(min_cycles + 1) + " needed");
    std::vector<double> frequency, levels, quadratures, ones, time;
    for (std::size_t k = 0; k + 1 < crossings.size(); ++k) {
        double period = crossings[k + 1] - crossings[k];
        if (!(period > 0)) throw std::runtime_error("frequency regression: crossings out of order");
        double middle = (crossings[k] + crossings[k + 1]) / 2;
        frequency.push_back(1 / period);
        levels.push_back(value_at(t, supply, middle));
        quadratures.push_back(quadrature(t, supply, middle, ripple_hz));
        ones.push_back(1.0);
        time.push_back(middle - crossings.front());
    }
    Sensitivity result;
    result.edges = frequency.size();
    result.supply_pp = swing(levels);
    if (result.supply_pp < min_supply_pp) throw std::runtime_error("frequency regression: the supply did not ripple");
    auto fit = least_squares({ones, time, levels, quadratures}, frequency, result.residual);
    resolve(result, fit[2], fit[3]);
    return result;
}

Sensitivity buffer_sensitivity(const Waveforms& waves, double period, double ripple_hz, double from) {
    const auto& t = waves.get("time");
    auto input = after(crossings(t, waves.get("path_in"), 0, Edge::rising), from);
    auto output = after(crossings(t, waves.get("path_out"), 0, Edge::rising), from);
    return delay_regression(input, output, period, t, waves.get("v(supply)"), ripple_hz, buffer_cycles * 3 / 4);
}

SampledPaths sampled_sensitivity(const Waveforms& waves, double period, double reference_period, double vdd,
                                 double ripple_hz, double from) {
    const auto& t = waves.get("time");
    const auto& supply = waves.get("v(supply)");
    auto tank = after(crossings(t, waves.get("tank"), 0, Edge::rising), from);
    auto ref = after(crossings(t, waves.get("v(ref)"), vdd / 2, Edge::rising), from);
    auto refr = after(crossings(t, waves.get("v(refr)"), vdd / 2, Edge::rising), from);
    auto divr = after(crossings(t, waves.get("v(divr)"), vdd / 2, Edge::rising), from);
    const std::size_t needed = sampled_cycles * 3 / 4;
    return {delay_regression(ref, refr, reference_period, t, supply, ripple_hz, needed),
            delay_regression(tank, divr, period, t, supply, ripple_hz, needed)};
}

BufferSwing buffer_swing(const Waveforms& waves, double from) {
    const auto& t = waves.get("time");
    const auto& p = waves.get("v(clk_p)");
    const auto& n = waves.get("v(clk_n)");
    if (p.size() != t.size() || n.size() != t.size()) throw std::runtime_error("buffer swing: clk_p, clk_n and time differ in length");
    BufferSwing swing;
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] < from) continue;
        swing.low_p = std::isnan(swing.low_p) ? p[k] : std::min(swing.low_p, p[k]);
        swing.high_p = std::isnan(swing.high_p) ? p[k] : std::max(swing.high_p, p[k]);
        swing.low_n = std::isnan(swing.low_n) ? n[k] : std::min(swing.low_n, n[k]);
        swing.high_n = std::isnan(swing.high_n) ? n[k] : std::max(swing.high_n, n[k]);
    }
    if (std::isnan(swing.low_p)) throw std::runtime_error("buffer swing: no points after " + number(from) + " s");
    return swing;
}

Sensitivity vco_sensitivity(const Waveforms& waves, double ripple_hz, double from) {
    const auto& t = waves.get("time");
    auto tank = after(crossings(t, waves.get("tank"), 0, Edge::rising), from);
    return frequency_regression(tank, t, waves.get("v(supply)"), ripple_hz, vco_cycles * 3 / 4);
}

ReferenceChain reference_chain(int stages) {
    if (stages < 0 || stages > max_reference_stages || stages % 2 != 0)
        throw std::runtime_error("the reference chain takes an even count of stages, 0 to " +
                                 std::to_string(max_reference_stages) + ", not " + std::to_string(stages));
    ReferenceChain chain{"", "ref"};
    for (int k = 1; k <= stages; ++k) {
        std::string node = "ref_chain" + std::to_string(k);
        chain.lines += "Xref_chain" + std::to_string(k) + " " + chain.input + " " + node + " vdd vss randomizer_slow\n";
        chain.input = node;
    }
    return chain;
}

namespace {

// The whole of text as a number, or a throw naming the option
double option_number(const std::string& option, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(option + " takes a number, not \"" + text + "\"");
    return value;
}

}  // namespace

PushingOptions pushing_options(const std::vector<std::string>& options) {
    PushingOptions result;
    for (std::size_t i = 0; i < options.size(); ++i) {
        const std::string& option = options[i];
        if (option != "--step" && option != "--reference-stages") throw std::runtime_error("unknown option " + option);
        if (i + 1 >= options.size()) throw std::runtime_error(option + " needs a value");
        double value = option_number(option, options[++i]);
        if (option == "--step") {
            result.step = value * 1e-12;
            if (!(result.step >= 0.25e-12 && result.step <= 5e-12))
                throw std::runtime_error("--step takes the tank decks' step in ps, 0.25 to 5");
        } else {
            if (value != std::floor(value) || std::fabs(value) > max_reference_stages)
                throw std::runtime_error("--reference-stages takes a whole count of stages, not " + options[i]);
            result.reference_stages = static_cast<int>(value);
            reference_chain(result.reference_stages);
            result.chain_given = true;
        }
    }
    return result;
}

namespace {

// Node of the oscillator deck that a printed start value of benches/loop/vco_point.sp belongs to
std::string start_node(const std::string& name) {
    static const std::map<std::string, std::string> nodes{
        {"start_tank_p_v", "tank_p"},
        {"start_tank_n_v", "tank_n"},
        {"start_vctrl_v", "vctrl"},
        {"start_gate0p_v", "xvco.xv0.gate_p"}, {"start_gate0n_v", "xvco.xv0.gate_n"},
        {"start_gate1p_v", "xvco.xv1.gate_p"}, {"start_gate1n_v", "xvco.xv1.gate_n"},
        {"start_gate2p_v", "xvco.xv2.gate_p"}, {"start_gate2n_v", "xvco.xv2.gate_n"},
        {"start_gate3p_v", "xvco.xv3.gate_p"}, {"start_gate3n_v", "xvco.xv3.gate_n"},
        {"start_xvco_vbias0_v", "xvco.vbias0"}, {"start_xvco_vbias1_v", "xvco.vbias1"},
        {"start_xvco_vbias2_v", "xvco.vbias2"}, {"start_xvco_vbias3_v", "xvco.vbias3"},
        {"start_xdiv32_gate_p_v", "xdiv32.gate_p"}, {"start_xdiv32_gate_n_v", "xdiv32.gate_n"},
        {"start_xclkbuf_xpath_p_gate_v", "xclkbuf.xpath_p.gate"},
        {"start_xclkbuf_xpath_n_gate_v", "xclkbuf.xpath_n.gate"},
    };
    auto found = nodes.find(name);
    if (found == nodes.end()) throw std::runtime_error("vco_point.sp printed a start value for no known node: " + name);
    return found->second;
}

PushingStart settled_point(const Corner& corner, int band, double vctrl, const std::string& warm) {
    auto keys = vco_keys(corner, band);
    keys["VCTRL"] = number(vctrl);
    keys["WARM_START"] = warm;
    std::string used, folder = corner.dir + "/point_" + number(vctrl) + (warm.empty() ? "" : "_warm");
    auto result = oscillator_point_run(folder, read_text(corner.root + "/benches/loop/vco_point.sp"), keys, used,
                                       lock_point_gmin_first(corner.name));
    auto point = pushing_start(printed_figures(result.log), vctrl, used != folder, result.cpu_seconds, used);
    point.warm = !warm.empty();
    return point;
}

// The forced start failed its first step both ways at tt, band 4, 0.983 V, so a stored vctrl whose
// point fails is moved by the oscillator bench's centre shift, up and then down. 20 mV moves the
// frequency by under 4 MHz, which leaves the pushing as it is. A warm start that fails is made
// once more from the operating point first. The failed tries' CPU counts.
PushingStart lock_point(const Corner& corner, const StoredCodes& codes, const std::string& warm) {
    std::vector<std::pair<double, std::string>> tries{{0.0, ""}, {vco_centre_shift, ""}, {-vco_centre_shift, ""}};
    if (!warm.empty()) tries.insert(tries.begin(), {0.0, warm});
    double failed_cpu = 0;
    std::string failures;
    for (const auto& [shift, start] : tries) {
        try {
            PushingStart point = settled_point(corner, codes.band, codes.vctrl + shift, start);
            point.cpu += failed_cpu;
            return point;
        } catch (const FailedRun& failure) {
            failed_cpu += failure.cpu_seconds;
            failures += std::string(failures.empty() ? "" : "; ") + failure.what();
        }
    }
    throw FailedRun("no settled oscillator point near the stored vctrl: " + failures, failed_cpu);
}

struct Run {
    Sensitivity first, second;
    double cpu = 0;
};

}  // namespace

bool lock_point_gmin_first(const std::string& corner) {
    if (corner == "tt" || corner == "ss") return false;
    if (corner == "ff") return true;
    throw std::invalid_argument("lock_point_gmin_first: no corner \"" + corner + "\"");
}

PushingStart pushing_start(const std::map<std::string, double>& figures, double vctrl, bool gmin, double cpu,
                           const std::string& folder) {
    if (figure(figures, "settled", folder) < 0.5) throw FailedRun("the oscillator point in " + folder + " did not settle", cpu);
    PushingStart point;
    point.vctrl = vctrl;
    point.frequency = figure(figures, "freq_hz", folder);
    point.swing = figure(figures, "amp_diff_v", folder);
    point.common_mode = figure(figures, "tank_cm_v", folder);
    point.cpu = cpu;
    point.start_option = gmin ? "gmin=1e-11" : "";
    point.attempts = static_cast<int>(figure(figures, "settle_attempts", folder));
    for (const auto& [name, value] : figures)
        if (name.rfind("start_", 0) == 0) point.start_ic += " v(" + start_node(name) + ")=" + number(value);
    if (point.start_ic.empty()) throw std::runtime_error("vco_point.sp printed no start values in " + folder);
    return point;
}

Pushing pushing(const Corner& corner, double step, int reference_stages, const std::string& warm) {
    auto chain = reference_chain(reference_stages);
    auto codes = stored_codes(corner.root, corner.name, true);
    PushingStart point = lock_point(corner, codes, warm);
    const double period = 1 / point.frequency;
    const double reference_period = 1 / reference_hz;

    Pushing result;
    result.vctrl = point.vctrl;
    result.frequency = point.frequency;
    result.swing = point.swing;
    result.point_cpu = point.cpu;
    result.point_warm = point.warm;
    result.point_attempts = point.attempts;
    result.step = step;
    result.reference_stages = reference_stages;
    result.ripple_pp = 2 * ripple_amplitude;
    result.vco_ripple_hz = point.frequency / vco_ripple_divisor;
    result.buffer_ripple_hz = point.frequency / buffer_ripple_divisor;
    result.sampled_ripple_hz = reference_hz / sampled_ripple_divisor;

    auto drive_keys = [&](double ripple_hz, double stop) {
        std::map<std::string, std::string> keys{
            {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"STDCELLS", standard_cells()}, {"STEP", number(step)}, {"STOP", number(stop)},
            {"RIPPLE_AMP", number(ripple_amplitude)}, {"RIPPLE_HZ", number(ripple_hz)},
        };
        auto drive = tank_drive_keys({point.swing, point.common_mode, point.frequency});
        keys.insert(drive.begin(), drive.end());
        return keys;
    };

    auto vco_run = [&]() {
        auto keys = vco_keys(corner, codes.band);
        double from = vco_lead_cycles * period;
        keys["VCTRL"] = number(point.vctrl);
        keys["START_IC"] = point.start_ic;
        keys["START_OPTION"] = point.start_option;
        keys["STEP"] = number(step);
        keys["STOP"] = number(from + (vco_cycles + 1.5) * period);
        keys["RIPPLE_AMP"] = number(ripple_amplitude);
        keys["RIPPLE_HZ"] = number(result.vco_ripple_hz);
        std::string folder = corner.dir + "/vco";
        auto run = checked_run(folder, fill_template(read_text(corner.root + "/benches/supply/vco.sp"), keys));
        return Run{vco_sensitivity(read_raw(folder + "/vco.raw"), result.vco_ripple_hz, from), {}, run.cpu_seconds};
    };
    auto buffer_run = [&]() {
        double from = buffer_lead_cycles * period;
        auto keys = drive_keys(result.buffer_ripple_hz, from + (buffer_cycles + 1.5) * period);
        std::string folder = corner.dir + "/buffer";
        auto run = checked_run(folder, fill_template(read_text(corner.root + "/benches/supply/buffer.sp"), keys));
        auto waves = read_raw(folder + "/buffer.raw");
        check_buffer_swing(buffer_swing(waves, from), corner.vdd, point.swing, folder);
        return Run{buffer_sensitivity(waves, period, result.buffer_ripple_hz, from), {}, run.cpu_seconds};
    };
    auto sampled_run = [&]() {
        double from = sampled_lead_cycles * reference_period;
        auto keys = drive_keys(result.sampled_ripple_hz, from + (sampled_cycles + 0.5) * reference_period);
        keys["REF_HZ"] = number(reference_hz);
        keys["REFERENCE_CHAIN"] = chain.lines;
        keys["REFERENCE_INPUT"] = chain.input;
        std::string folder = corner.dir + "/sampled";
        auto run = checked_run(folder, fill_template(read_text(corner.root + "/benches/supply/sampled.sp"), keys));
        auto paths = sampled_sensitivity(read_raw(folder + "/sampled.raw"), period, reference_period, corner.vdd,
                                         result.sampled_ripple_hz, from);
        return Run{paths.reference, paths.divider, run.cpu_seconds};
    };

    // Every run is waited for before a failure is passed on, so none outlives the bench.
    auto vco = std::async(std::launch::async, vco_run);
    auto buffer = std::async(std::launch::async, buffer_run);
    auto sampled = std::async(std::launch::async, sampled_run);
    std::string failures;
    auto collect = [&failures](std::future<Run>& future, const char* name) {
        try {
            return future.get();
        } catch (const std::exception& error) {
            failures += std::string(failures.empty() ? "" : "; ") + name + ": " + error.what();
            return Run{};
        }
    };
    Run vco_result = collect(vco, "vco");
    Run buffer_result = collect(buffer, "buffer");
    Run sampled_result = collect(sampled, "sampled paths");
    if (!failures.empty()) throw std::runtime_error(failures);

    result.vco = vco_result.first;
    result.vco_cpu = vco_result.cpu;
    result.buffer = buffer_result.first;
    result.buffer_cpu = buffer_result.cpu;
    result.reference = sampled_result.first;
    result.divider = sampled_result.second;
    result.sampled_cpu = sampled_result.cpu;
    return result;
}

int pushing_bench(const std::vector<std::string>& options) {
    auto settings = pushing_options(options);
    const double step = settings.step;
    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "supply pushing at " << corner.name << ", seed " << corner.seed << ", band " << codes.band
              << ", vctrl " << codes.vctrl << " V (warm start of " << codes.corner << "), schematic\n";
    auto result = pushing(corner, step, settings.reference_stages);
    std::cout << "estimate from transients with 20 mV pp on the supply of the block under test behind 0.2 ohm; "
                 "drivers and loads on a clean supply\n";
    std::cout << "step_ps = " << step * 1e12 << "\n";
    std::cout << "point_vctrl_v = " << result.vctrl << "\n";
    std::cout << "point_freq_ghz = " << result.frequency * 1e-9 << "\n";
    std::cout << "point_swing_v = " << result.swing << "\n";

    auto delay = [](const std::string& name, const Sensitivity& s, double ripple_hz) {
        std::cout << name << "_ps_per_mv = " << s.slope * 1e9 << "\n";
        std::cout << name << "_in_phase_ps_per_mv = " << s.in_phase * 1e9 << "\n";
        std::cout << name << "_lag_deg = " << s.lag << "\n";
        std::cout << name << "_fit_residual_fs = " << s.residual * 1e15 << "\n";
        std::cout << name << "_edges = " << s.edges << "\n";
        std::cout << name << "_supply_pp_mv = " << s.supply_pp * 1e3 << "\n";
        std::cout << name << "_ripple_mhz = " << ripple_hz * 1e-6 << "\n";
    };
    std::cout << "vco_mhz_per_v = " << result.vco.slope * 1e-6 << "\n";
    std::cout << "vco_in_phase_mhz_per_v = " << result.vco.in_phase * 1e-6 << "\n";
    std::cout << "vco_lag_deg = " << result.vco.lag << "\n";
    std::cout << "vco_fit_residual_khz = " << result.vco.residual * 1e-3 << "\n";
    std::cout << "vco_cycles = " << result.vco.edges << "\n";
    std::cout << "vco_supply_pp_mv = " << result.vco.supply_pp * 1e3 << "\n";
    std::cout << "vco_ripple_mhz = " << result.vco_ripple_hz * 1e-6 << "\n";
    delay("buffer", result.buffer, result.buffer_ripple_hz);
    delay("divider", result.divider, result.sampled_ripple_hz);
    delay("reference", result.reference, result.sampled_ripple_hz);
    std::cout << "reference_minus_divider_ps_per_mv = " << (result.reference.slope - result.divider.slope) * 1e9 << "\n";
    if (settings.chain_given) {
        std::cout << "reference_stages = " << result.reference_stages << "\n";
        std::cout << "reference_delay_ps = " << result.reference.delay * 1e12 << "\n";
    }
    std::cout << "point_cpu_s = " << result.point_cpu << "\n";
    std::cout << "vco_cpu_s = " << result.vco_cpu << "\n";
    std::cout << "buffer_cpu_s = " << result.buffer_cpu << "\n";
    std::cout << "sampled_cpu_s = " << result.sampled_cpu << "\n";
    std::cout << "cpu_s = " << result.point_cpu + result.vco_cpu + result.buffer_cpu + result.sampled_cpu << "\n";
    return 0;
}

}  // namespace pll
