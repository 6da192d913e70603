// The oscillator's phase noise by the linear time-variant model: the impulse sensitivity comes
// from charge kicks in one transient of the settled oscillator, and the device noise from
// .noise with the tank held at points of the same cycle. Each device's current is weighted by
// the sensitivity of the node it enters at each point, and flicker reaches the carrier through
// the mean of that weighted sensitivity.
#include "vco_noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "measure.hpp"
#include "pushing.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "vco_runs.hpp"

namespace pll {

namespace {

constexpr double pi = 3.141592653589793;

// kicked run
constexpr int tank_kicks = 20;
constexpr int common_kicks = 8;
const std::vector<int> linearity_kicks{2, 9, 15};   // tank kicks repeated at twice the charge, on request
constexpr double kick_fraction = 0.005;             // of qmax
constexpr double kick_edge = 1e-12;
constexpr double kick_top = 2e-12;
constexpr double start_lead = 1.5e-9;
constexpr int lead_cycles = 3;
constexpr int slot_cycles = 5;
constexpr int settle_cycles = 2;
constexpr int fit_crossings = 3;
constexpr int sections = 4;
constexpr double gate_kick = 25e-15;   // about 20 mV on a gate
constexpr int gate_slot_cycles = 8;
constexpr int gate_fit_crossings = 5;

// noise runs
constexpr int bias_points = 8;
constexpr double noise_low = 1e3;
constexpr double noise_high = 10e9;
constexpr int noise_per_decade = 5;
constexpr double grid_low = 1e3;
constexpr double grid_high = 100e6;
constexpr int grid_per_decade = 10;

double mean(const std::vector<double>& values) {
    double sum = 0;
    for (double value : values) sum += value;
    return sum / values.size();
}

struct Line {
    double offset = 0, period = 0;
};

Line fit_line(const std::vector<double>& crossings, int first, int count) {
    double n_mean = 0, t_mean = 0;
    for (int i = first; i < first + count; ++i) {
        n_mean += i;
        t_mean += crossings[i];
    }
    n_mean /= count;
    t_mean /= count;
    double top = 0, bottom = 0;
    for (int i = first; i < first + count; ++i) {
        top += (i - n_mean) * (crossings[i] - t_mean);
        bottom += (i - n_mean) * (i - n_mean);
    }
    Line line;
    line.period = top / bottom;
    line.offset = t_mean - line.period * n_mean;
    return line;
}

// log-log interpolation of an amplitude density, held flat beyond the ends
double density_at(const std::vector<double>& frequency, const std::vector<double>& amplitude, double at) {
    if (at <= frequency.front()) return amplitude.front();
    if (at >= frequency.back()) return amplitude.back();
    std::size_t i = std::upper_bound(frequency.begin(), frequency.end(), at) - frequency.begin();
    double a = amplitude[i - 1], b = amplitude[i];
    if (a <= 0 || b <= 0) return a + (b - a) * (at - frequency[i - 1]) / (frequency[i] - frequency[i - 1]);
    double s = std::log(at / frequency[i - 1]) / std::log(frequency[i] / frequency[i - 1]);
    return a * std::pow(b / a, s);
}

std::vector<double> log_grid(double low, double high, int per_decade) {
    std::vector<double> grid;
    int count = static_cast<int>(std::lround(std::log10(high / low) * per_decade));
    for (int i = 0; i <= count; ++i) grid.push_back(low * std::pow(10.0, static_cast<double>(i) / per_decade));
    return grid;
}

// ngspice names a device's vector onoise_ or onoise. and its generators with _ or . after it
bool noise_vector(const std::string& name) {
    return (name.rfind("onoise_", 0) == 0 || name.rfind("onoise.", 0) == 0) && name != "onoise_spectrum";
}

// "onoise.m.xvco.xm1.msky130_fd_pr__nfet_01v8" to "xvco.xm1", and the body, head and ends of a
// kit resistor ("onoise_r.xbias.xrs.rbody") to the resistor, "xbias.xrs"
std::string device_label(const std::string& vector) {
    std::string name = vector.substr(std::string("onoise_").size());
    if (name.size() > 2 && name[1] == '.') name = name.substr(2);
    auto kit = name.find(".msky130");
    if (kit != std::string::npos) return name.substr(0, kit);
    for (const char* part : {".rbody", ".rhead", ".rend1", ".rend2"}) {
        std::string suffix = part;
        if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
            return name.substr(0, name.size() - suffix.size());
    }
    return name;
}

struct Kick {
    double start = 0, charge = 0;
    int kind = 0;   // 0 tank, 1 linearity, 2 common, 3 + k the gate of section k
};

std::string pwl(const std::vector<Kick>& kicks, int kind_a, int kind_b) {
    std::ostringstream text;
    text << "0 0";
    for (const auto& kick : kicks) {
        if (kick.kind != kind_a && kick.kind != kind_b) continue;
        double level = kick.charge / (kick_top + kick_edge);
        text << " " << number(kick.start) << " 0 " << number(kick.start + kick_edge) << " " << number(level) << " "
             << number(kick.start + kick_edge + kick_top) << " " << number(level) << " "
             << number(kick.start + 2 * kick_edge + kick_top) << " 0";
    }
    return text.str();
}

double rms_of(const ImpulseSensitivity& isf) {
    double sum = 0;
    for (int i = 0; i < 360; ++i) sum += std::pow(gamma_at(isf, i / 360.0), 2);
    return std::sqrt(sum / 360);
}

double dc_of(const ImpulseSensitivity& isf) {
    double sum = 0;
    for (int i = 0; i < 360; ++i) sum += gamma_at(isf, i / 360.0);
    return sum / 360;
}

ImpulseSensitivity sorted(std::vector<PhaseStep> steps, double scale) {
    std::sort(steps.begin(), steps.end(), [](const PhaseStep& a, const PhaseStep& b) { return a.phase < b.phase; });
    ImpulseSensitivity isf;
    for (const auto& step : steps) {
        isf.phase.push_back(step.phase);
        isf.gamma.push_back(step.step * scale);
    }
    return isf;
}

}  // namespace

namespace {

// The crossings before a kick and after it, the later ones ending before the next kick
struct Windows {
    int last_before = 0, first_after = 0, after_count = 0;
};

Windows windows(const std::vector<double>& crossings, double kick_start, int skip, int window, double limit) {
    Windows found;
    found.last_before = static_cast<int>(std::upper_bound(crossings.begin(), crossings.end(), kick_start) - crossings.begin()) - 1;
    found.first_after = found.last_before + 1 + skip;
    int below_limit = static_cast<int>(std::lower_bound(crossings.begin(), crossings.end(), limit) - crossings.begin());
    found.after_count = std::min(window, below_limit - found.first_after);
    if (window < 2 || found.last_before - window + 1 < 0 || found.after_count < 2)
        throw std::runtime_error("too few crossings around the kick at " + number(kick_start) + " s");
    return found;
}

}  // namespace

PhaseStep phase_step(const std::vector<double>& crossings, double kick_start, double kick_centre, int skip, int window,
                     double limit) {
    auto found = windows(crossings, kick_start, skip, window, limit);
    int last_before = found.last_before;
    Line before = fit_line(crossings, last_before - window + 1, window);
    Line later = fit_line(crossings, found.first_after, found.after_count);
    double at = last_before + (kick_centre - crossings[last_before]) / before.period;
    PhaseStep step;
    step.phase = (kick_centre - crossings[last_before]) / before.period;
    step.phase -= std::floor(step.phase);
    step.step = 2 * pi * ((before.offset + before.period * at) - (later.offset + later.period * at)) / before.period;
    return step;
}

double frequency_step(const std::vector<double>& time, const std::vector<double>& node, const std::vector<double>& crossings,
                      double kick_start, int skip, int window, double limit) {
    auto found = windows(crossings, kick_start, skip, window, limit);
    int last_before = found.last_before, first_after = found.first_after;
    Line before = fit_line(crossings, last_before - window + 1, window);
    Line later = fit_line(crossings, first_after, found.after_count);
    auto average = [&](double from, double to) {
        if (from < time.front() || to > time.back()) throw std::runtime_error("frequency step: window outside the record");
        double sum = 0;
        for (std::size_t i = 1; i < time.size(); ++i) {
            double a = std::max(time[i - 1], from), b = std::min(time[i], to);
            if (b <= a) continue;
            double slope = (node[i] - node[i - 1]) / (time[i] - time[i - 1]);
            sum += (b - a) * (node[i - 1] + slope * ((a + b) / 2 - time[i - 1]));
        }
        return sum / (to - from);
    };
    double moved = average(crossings[first_after], crossings[first_after + found.after_count - 1]) -
                   average(crossings[last_before - window + 1], crossings[last_before]);
    if (std::abs(moved) < 1e-6) throw std::runtime_error("frequency step: the kicked node did not move");
    return (1 / later.period - 1 / before.period) / moved;
}

double gamma_at(const ImpulseSensitivity& isf, double phase) {
    std::size_t count = isf.phase.size();
    if (count == 0 || count != isf.gamma.size()) throw std::runtime_error("empty impulse sensitivity");
    for (std::size_t i = 1; i < count; ++i)
        if (!(isf.phase[i] > isf.phase[i - 1])) throw std::runtime_error("impulse sensitivity phases not ascending");
    phase -= std::floor(phase);
    std::size_t i = std::upper_bound(isf.phase.begin(), isf.phase.end(), phase) - isf.phase.begin();
    double x0, x1, g0, g1;
    if (i == 0) {
        x0 = isf.phase.back() - 1;
        g0 = isf.gamma.back();
        x1 = isf.phase.front();
        g1 = isf.gamma.front();
    } else if (i == count) {
        x0 = isf.phase.back();
        g0 = isf.gamma.back();
        x1 = isf.phase.front() + 1;
        g1 = isf.gamma.front();
    } else {
        x0 = isf.phase[i - 1];
        g0 = isf.gamma[i - 1];
        x1 = isf.phase[i];
        g1 = isf.gamma[i];
    }
    if (x1 == x0) return g0;
    return g0 + (g1 - g0) * (phase - x0) / (x1 - x0);
}

std::vector<double> device_phase_noise(const LtvInput& input, const DeviceNoise& device, const std::vector<double>& offsets) {
    std::size_t points = input.points.size();
    if (points == 0 || device.into_p.size() != points || device.into_n.size() != points || device.into_c.size() != points)
        throw std::runtime_error("device " + device.name + ": noise not given at every bias point");
    if (!(input.qmax > 0) || !(input.carrier > 0)) throw std::runtime_error("device noise needs qmax and the carrier");

    // signs of a floating source
    const std::vector<std::vector<double>>* nodes[3] = {&device.into_p, &device.into_n, &device.into_c};
    double size[3] = {0, 0, 0};
    for (int m = 0; m < 3; ++m)
        for (std::size_t j = 0; j < points; ++j) size[m] += density_at(input.noise_frequency, (*nodes[m])[j], input.carrier);
    int largest = static_cast<int>(std::max_element(size, size + 3) - size);
    double sign[3];
    for (int m = 0; m < 3; ++m) sign[m] = m == largest ? 1.0 : -1.0;

    auto weighted = [&](double frequency) {
        std::vector<double> values(points);
        for (std::size_t j = 0; j < points; ++j) {
            double x = input.points[j];
            double gamma[3] = {gamma_at(input.tank, x), gamma_at(input.tank, x + 0.5), gamma_at(input.common, x)};
            double sum = 0;
            for (int m = 0; m < 3; ++m) sum += sign[m] * gamma[m] * density_at(input.noise_frequency, (*nodes[m])[j], frequency);
            values[j] = sum;
        }
        return values;
    };

    auto at_carrier = weighted(input.carrier);
    double square = 0;
    for (double value : at_carrier) square += value * value;
    square /= points;
    double carrier_mean = mean(at_carrier);
    double white = square - carrier_mean * carrier_mean;

    std::vector<double> result;
    for (double offset : offsets) {
        double low_mean = device.series_source ? carrier_mean : mean(weighted(offset));
        double omega = 2 * pi * offset;
        result.push_back((white + low_mean * low_mean) / (2 * input.qmax * input.qmax * omega * omega));
    }
    return result;
}

std::map<std::string, std::vector<double>> read_noise_raw(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("noise raw file " + path + " is missing");
    std::string line;
    int variables = -1, count = -1;
    std::vector<std::string> names;
    bool values = false;
    while (std::getline(file, line)) {
        if (line.rfind("No. Variables:", 0) == 0) variables = std::stoi(line.substr(14));
        else if (line.rfind("No. Points:", 0) == 0) count = std::stoi(line.substr(11));
        else if (line.rfind("Flags:", 0) == 0 && line.find("real") == std::string::npos)
            throw std::runtime_error(path + ": not real data");
        else if (line.rfind("Variables:", 0) == 0) {
            if (variables <= 0) throw std::runtime_error(path + ": no variable count");
            for (int i = 0; i < variables; ++i) {
                if (!std::getline(file, line)) throw std::runtime_error(path + ": truncated variable list");
                std::istringstream fields(line);
                int index;
                std::string name;
                if (!(fields >> index >> name) || index != i) throw std::runtime_error(path + ": bad variable line: " + line);
                names.push_back(name);
            }
        } else if (line.rfind("Values:", 0) == 0) {
            values = true;
            break;
        }
    }
    if (!values || names.empty() || count <= 0) throw std::runtime_error(path + ": no values");
    std::map<std::string, std::vector<double>> vectors;
    for (int p = 0; p < count; ++p) {
        int index;
        if (!(file >> index) || index != p) throw std::runtime_error(path + ": bad point index at point " + std::to_string(p));
        for (const auto& name : names) {
            std::string text;
            if (!(file >> text)) throw std::runtime_error(path + ": truncated at point " + std::to_string(p));
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != text.size() || !std::isfinite(value)) throw std::runtime_error(path + ": garbled value " + text);
            vectors[name].push_back(value);
        }
    }
    std::string rest;
    if (file >> rest) throw std::runtime_error(path + ": data after the last point");
    if (!vectors.count("frequency")) throw std::runtime_error(path + ": no frequency vector");
    return vectors;
}

VcoNoise vco_noise(const Corner& corner, int band, double vctrl, double max_step, bool linearity,
                   const std::function<void(const TankDrive&)>& on_point) {
    VcoNoise out;
    out.step = max_step;

    // settled start state
    // The forced start can fail its first step at one vctrl on the solver's path alone (tt, band 4,
    // 0.983 V, a varactor's cosh out of range), so a failed point moves 20 mV up, as the tuning
    // runs' centre point does. A point whose attempts end without settling moves up the same way
    // (ff seed 1, 0.765 V, with the two-stage clock buffer). At ff the plain start at the stored
    // codes fails as the pushing bench's does (seed 2), so there the gmin try runs first.
    auto keys = vco_keys(corner, band);
    std::string folder;
    std::string deck = read_text(corner.root + "/benches/loop/vco_point.sp");
    RunResult point;
    try {
        keys["VCTRL"] = number(vctrl);
        point = oscillator_point_run(corner.dir + "/noise_point", deck, keys, folder, lock_point_gmin_first(corner.name));
        if (figure(printed_figures(point.log), "settled", folder) < 0.5)
            throw FailedRun("the oscillator point in " + folder + " did not settle", point.cpu_seconds);
    } catch (const FailedRun& failure) {
        out.cpu += failure.cpu_seconds;
        vctrl += vco_centre_shift;
        keys["VCTRL"] = number(vctrl);
        try {
            point = oscillator_point_run(corner.dir + "/noise_point_shifted", deck, keys, folder);
        } catch (const FailedRun& second) {
            throw FailedRun(second.what(), second.cpu_seconds + out.cpu);
        }
    }
    out.vctrl = vctrl;
    out.cpu += point.cpu_seconds;
    out.point_cpu = out.cpu;
    auto figures = printed_figures(point.log);
    if (figure(figures, "settled", folder) < 0.5) throw FailedRun("the oscillator point in " + folder + " did not settle", out.cpu);
    out.carrier = figure(figures, "freq_hz", folder);
    out.swing = figure(figures, "amp_diff_v", folder) / 2;
    if (on_point) on_point({2 * out.swing, figure(figures, "tank_cm_v", folder), out.carrier});
    out.point_figures = figures;

    // qmax of tank_p against the differential mode's virtual ground
    double node_capacitance = 1 / (std::pow(2 * pi * out.carrier, 2) * coil_inductance / 2);
    out.qmax = node_capacitance * out.swing;
    out.kick_charge = kick_fraction * out.qmax;

    // kicks, one a slot of slot_cycles
    double period = 1 / out.carrier;
    std::vector<Kick> kicks;
    int cycle = lead_cycles;
    auto add = [&](int kind, double phase, double charge, int cycles) {
        Kick kick;
        kick.kind = kind;
        kick.charge = charge;
        double centre = start_lead + (cycle + phase) * period;
        kick.start = centre - kick_edge - kick_top / 2;
        kicks.push_back(kick);
        cycle += cycles;
    };
    std::vector<double> tank_phases;
    for (int k = 0; k < tank_kicks; ++k) tank_phases.push_back((k + 0.5) / tank_kicks);
    for (double phase : tank_phases) add(0, phase, out.kick_charge, slot_cycles);
    if (linearity)
        for (int k : linearity_kicks) add(1, tank_phases[k], 2 * out.kick_charge, slot_cycles);
    for (int k = 0; k < common_kicks; ++k) add(2, (k + 0.25) / common_kicks, out.kick_charge, slot_cycles);
    for (int k = 0; k < sections; ++k) add(3 + k, 0.5, gate_kick, gate_slot_cycles);
    double stop = start_lead + (cycle + slot_cycles) * period;

    auto isf_keys = keys;
    isf_keys["START_OPTION"] = folder.size() > 5 && folder.substr(folder.size() - 5) == "_gmin" ? "gmin=1e-11" : "";
    const std::pair<const char*, const char*> starts[] = {
        {"START_TANK_P", "start_tank_p_v"},         {"START_TANK_N", "start_tank_n_v"},
        {"START_VCTRL", "start_vctrl_v"},           {"START_GATE0P", "start_gate0p_v"},
        {"START_GATE0N", "start_gate0n_v"},         {"START_GATE1P", "start_gate1p_v"},
        {"START_GATE1N", "start_gate1n_v"},         {"START_GATE2P", "start_gate2p_v"},
        {"START_GATE2N", "start_gate2n_v"},         {"START_GATE3P", "start_gate3p_v"},
        {"START_GATE3N", "start_gate3n_v"},         {"START_TAP0", "start_xvco_vbias0_v"},
        {"START_TAP1", "start_xvco_vbias1_v"},      {"START_TAP2", "start_xvco_vbias2_v"},
        {"START_TAP3", "start_xvco_vbias3_v"},      {"START_DIV_P", "start_xdiv32_gate_p_v"},
        {"START_DIV_N", "start_xdiv32_gate_n_v"},   {"START_BUF_P", "start_xclkbuf_xpath_p_gate_v"},
        {"START_BUF_N", "start_xclkbuf_xpath_n_gate_v"},
    };
    for (const auto& [key, name] : starts) isf_keys[key] = number(figure(figures, name, folder));
    isf_keys["KICKS_P"] = pwl(kicks, 0, 1);
    isf_keys["KICKS_C"] = pwl(kicks, 2, 2);
    for (int k = 0; k < sections; ++k) isf_keys["KICKS_G" + std::to_string(k)] = pwl(kicks, 3 + k, 3 + k);
    isf_keys["STEP"] = number(max_step);
    isf_keys["STOP"] = number(stop);
    // A kicked run that stops short (a time step too small at a band switch, seen at tt with
    // mismatch at 3 ps) or fails is run once more at half the step, and both runs' CPU counts.
    std::string isf_folder = corner.dir + "/noise_isf";
    RunResult isf_run;
    for (int attempt = 0;; ++attempt) {
        try {
            isf_run = checked_run(isf_folder, fill_template(read_text(corner.root + "/benches/noise/vco_isf.sp"), isf_keys));
            out.cpu += isf_run.cpu_seconds;
            out.isf_cpu += isf_run.cpu_seconds;
            if (figure(printed_figures(isf_run.log), "reached", isf_folder) >= stop - 1e-12) break;
            if (attempt > 0) throw FailedRun("the kicked run in " + isf_folder + " stopped early", out.cpu);
        } catch (const FailedRun& failure) {
            if (attempt > 0) throw FailedRun(failure.what(), failure.cpu_seconds + out.cpu);
            out.cpu += failure.cpu_seconds;
            out.isf_cpu += failure.cpu_seconds;
            // A run that failed outright most often lost its operating point on a varactor's cosh
            // (ff seed 2, two-stage clock buffer), which gmin at 1e-11 gets past.
            isf_keys["START_OPTION"] = "gmin=1e-11";
        }
        isf_keys["STEP"] = number(0.5 * max_step);
        isf_folder = corner.dir + "/noise_isf_half";
        out.isf_retried = true;
        out.step = 0.5 * max_step;
    }

    // phase steps
    auto waves = read_raw(isf_folder + "/isf.raw");
    const auto& time = waves.get("time");
    const auto& tank_p = waves.get("v(tank_p)");
    const auto& tank_n = waves.get("v(tank_n)");
    const auto& ctap = waves.get("v(ctap)");
    std::vector<double> differential(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) differential[i] = tank_p[i] - tank_n[i];
    auto rising = crossings(time, differential, 0.0, Edge::rising);
    std::vector<PhaseStep> tank_steps, common_steps, linearity_steps;
    for (std::size_t i = 0; i < kicks.size(); ++i) {
        const auto& kick = kicks[i];
        double limit = i + 1 < kicks.size() ? kicks[i + 1].start : stop;
        if (kick.kind >= 3) {
            auto gate = waves.get("v(xvco.xv" + std::to_string(kick.kind - 3) + ".gate_p)");
            out.gate_gain.push_back(frequency_step(time, gate, rising, kick.start, settle_cycles, gate_fit_crossings, limit));
            continue;
        }
        auto step = phase_step(rising, kick.start, kick.start + kick_edge + kick_top / 2, settle_cycles, fit_crossings, limit);
        if (kick.kind == 0) tank_steps.push_back(step);
        else if (kick.kind == 1) linearity_steps.push_back(step);
        else common_steps.push_back(step);
    }
    LtvInput input;
    input.tank = sorted(tank_steps, out.qmax / out.kick_charge);
    input.common = sorted(common_steps, out.qmax / out.kick_charge);
    input.carrier = out.carrier;
    input.qmax = out.qmax;
    out.kicks_tank = tank_kicks;
    out.kicks_common = common_kicks;
    out.gamma_rms_tank = rms_of(input.tank);
    out.gamma_dc_tank = dc_of(input.tank);
    out.gamma_rms_common = rms_of(input.common);
    out.gamma_dc_common = dc_of(input.common);
    std::ofstream table(isf_folder + "/isf.txt");
    table << "# node phase gamma, kicks of " << number(out.kick_charge) << " C (twice that for tank2x), qmax " << number(out.qmax) << " C\n";
    for (const auto& step : tank_steps) table << "tank_p " << number(step.phase) << " " << number(step.step * out.qmax / out.kick_charge) << "\n";
    for (const auto& step : linearity_steps)
        table << "tank2x " << number(step.phase) << " " << number(step.step * out.qmax / (2 * out.kick_charge)) << "\n";
    for (const auto& step : common_steps) table << "ctap " << number(step.phase) << " " << number(step.step * out.qmax / out.kick_charge) << "\n";

    double peak = *std::max_element(input.tank.gamma.begin(), input.tank.gamma.end(),
                                    [](double a, double b) { return std::abs(a) < std::abs(b); });
    for (const auto& step : linearity_steps) {
        double twice = step.step * out.qmax / (2 * out.kick_charge);
        out.linearity = std::max(out.linearity, std::abs(twice - gamma_at(input.tank, step.phase)) / std::abs(peak));
    }

    // bias points on the clean cycle before the first kick
    double cycle_start = *(std::upper_bound(rising.begin(), rising.end(), kicks.front().start) - 2);
    double cycle_period = *(std::upper_bound(rising.begin(), rising.end(), kicks.front().start) - 1) - cycle_start;
    std::ostringstream control;
    for (int j = 0; j < bias_points; ++j) {
        double x = static_cast<double>(j) / bias_points;
        double at = cycle_start + x * cycle_period;
        input.points.push_back(x);
        control << "alter vhold_p dc = " << number(value_at(time, tank_p, at)) << "\n"
                << "alter vhold_n dc = " << number(value_at(time, tank_n, at)) << "\n"
                << "alter vhold_c dc = " << number(value_at(time, ctap, at)) << "\n";
        for (const char* node : {"p", "n", "c"}) {
            control << "noise v(read_" << node << ") vhold_p dec " << noise_per_decade << " " << number(noise_low) << " "
                    << number(noise_high) << " 1\n"
                    << "setplot noise1\n"
                    << "write noise_" << j << "_" << node << ".raw all\n"
                    << "destroy all\n";
        }
    }
    for (int k = 0; k < sections; ++k)
        control << "noise v(xvco.xv" << k << ".gate_p) vhold_p dec " << noise_per_decade << " " << number(noise_low) << " "
                << number(noise_high) << " 1\n"
                << "setplot noise1\n"
                << "write noise_gate" << k << ".raw all\n"
                << "destroy all\n";
    out.points = bias_points;
    auto noise_keys = keys;
    noise_keys["POINTS"] = control.str();
    std::string noise_folder = corner.dir + "/noise_devices";
    RunResult noise_run;
    try {
        noise_run = checked_run(noise_folder, fill_template(read_text(corner.root + "/benches/noise/vco_noise.sp"), noise_keys));
    } catch (const FailedRun& failure) {
        throw FailedRun(failure.what(), failure.cpu_seconds + out.cpu);
    }
    out.cpu += noise_run.cpu_seconds;
    out.noise_cpu = noise_run.cpu_seconds;

    // device densities
    std::map<std::string, DeviceNoise> devices;
    for (int j = 0; j < bias_points; ++j) {
        for (const char* node : {"p", "n", "c"}) {
            auto vectors = read_noise_raw(noise_folder + "/noise_" + std::to_string(j) + "_" + node + ".raw");
            const auto& frequency = vectors.at("frequency");
            if (input.noise_frequency.empty()) input.noise_frequency = frequency;
            else if (frequency != input.noise_frequency) throw std::runtime_error("noise runs on different grids");
            std::set<std::string> totals;
            for (const auto& [name, values] : vectors) {
                if (!noise_vector(name)) continue;
                bool part = false;
                for (const auto& [other, unused] : vectors)
                    if (other != name && noise_vector(other) &&
                        (name.rfind(other + "_", 0) == 0 || name.rfind(other + ".", 0) == 0))
                        part = true;
                if (!part) totals.insert(name);
            }
            if (totals.empty()) throw std::runtime_error("no device contributions in " + noise_folder);
            for (const auto& name : totals) {
                auto& device = devices[name];
                device.name = device_label(name);
                device.series_source = name.find("xcoil") != std::string::npos;
                auto& into = node[0] == 'p' ? device.into_p : node[0] == 'n' ? device.into_n : device.into_c;
                into.resize(bias_points);
                into[j] = vectors.at(name);
            }
        }
    }

    // L by device and in total
    auto grid = log_grid(grid_low, grid_high, grid_per_decade);
    const std::vector<double> marks{100e3, 1e6, 10e6};
    std::vector<double> total(grid.size(), 0.0), total_marks(marks.size(), 0.0);
    std::map<std::string, std::pair<DeviceShare, std::vector<double>>> shares;
    for (auto& [name, device] : devices) {
        for (auto* into : {&device.into_p, &device.into_n, &device.into_c})
            if (into->size() != static_cast<std::size_t>(bias_points))
                throw std::runtime_error("device " + device.name + " missing from a noise run");
        auto density = device_phase_noise(input, device, grid);
        for (std::size_t i = 0; i < grid.size(); ++i) total[i] += density[i];
        auto at_marks = device_phase_noise(input, device, marks);
        for (std::size_t i = 0; i < marks.size(); ++i) total_marks[i] += at_marks[i];
        DeviceNoise white_only = device;
        white_only.series_source = true;
        double flicker = std::max(at_marks[0] - device_phase_noise(input, white_only, {marks[0]})[0], 0.0);
        auto& entry = shares[device.name];
        entry.first.name = device.name;
        entry.first.flicker_100k += flicker;
        entry.second.resize(marks.size(), 0.0);
        for (std::size_t i = 0; i < marks.size(); ++i) entry.second[i] += at_marks[i];
    }
    // Each gate's low-frequency noise moves the frequency by its section's gain. The n side
    // mirrors the p side, so each section counts twice: S_phi = 2 K^2 S_v / f^2 and L = S_phi / 2.
    for (int k = 0; k < sections; ++k) {
        auto vectors = read_noise_raw(noise_folder + "/noise_gate" + std::to_string(k) + ".raw");
        const auto& frequency = vectors.at("frequency");
        if (!vectors.count("onoise_spectrum")) throw std::runtime_error("no gate noise in " + noise_folder);
        const auto& amplitude = vectors.at("onoise_spectrum");
        double gain = out.gate_gain.at(k);
        auto fm = [&](double offset) { return gain * gain * std::pow(density_at(frequency, amplitude, offset), 2) / (offset * offset); };
        for (std::size_t i = 0; i < grid.size(); ++i) total[i] += fm(grid[i]);
        auto& entry = shares["xvco.xv" + std::to_string(k) + " gates"];
        entry.first.name = "xvco.xv" + std::to_string(k) + " gates";
        entry.second = {fm(marks[0]), fm(marks[1]), fm(marks[2])};
        entry.first.flicker_100k = entry.second[0];
        for (std::size_t i = 0; i < marks.size(); ++i) total_marks[i] += entry.second[i];
    }
    for (auto& [label, entry] : shares) {
        auto& [share, at_marks] = entry;
        share.flicker_100k = at_marks[0] > 0 ? share.flicker_100k / at_marks[0] : 0;
        share.share_100k = at_marks[0] / total_marks[0];
        share.share_1m = at_marks[1] / total_marks[1];
        share.share_10m = at_marks[2] / total_marks[2];
        out.devices.push_back(share);
    }
    std::sort(out.devices.begin(), out.devices.end(),
              [](const DeviceShare& a, const DeviceShare& b) { return a.share_1m > b.share_1m; });

    out.source.name = "vco";
    out.source.entry = loop::NoiseEntry::vco_phase;
    out.source.frequency = grid;
    for (double value : total) out.source.density.push_back(2 * value);
    return out;
}

int vco_noise_bench(const std::vector<std::string>& options) {
    double step = 1.5e-12;
    bool linearity = false;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--linearity") {
            linearity = true;
            continue;
        }
        if (options[i] == "--step" && i + 1 < options.size()) {
            step = std::stod(options[++i]) * 1e-12;
            if (!(step >= 0.1e-12 && step <= 5e-12)) throw std::runtime_error("--step takes the kicked run's maximum step in ps, 0.1 to 5");
        } else {
            throw std::runtime_error("unknown option " + options[i]);
        }
    }
    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    auto noise = vco_noise(corner, codes.band, codes.vctrl, step, linearity);

    auto dbc = [&](double offset) {
        return 10 * std::log10(density_at(noise.source.frequency, noise.source.density, offset) / 2);
    };
    std::cout << "VCO phase noise: an estimate from the impulse sensitivity of one kicked transient and .noise at "
              << noise.points << " points of the cycle, band " << codes.band << ", vctrl " << number(noise.vctrl)
              << " V (stored " << number(codes.vctrl) << " V for " << codes.corner << "), corner " << corner.name << ", seed " << corner.seed << "\n";
    std::cout << "L_100k_dbc_hz = " << number(dbc(100e3)) << "\n";
    std::cout << "L_1m_dbc_hz = " << number(dbc(1e6)) << "\n";
    std::cout << "L_10m_dbc_hz = " << number(dbc(10e6)) << "\n";
    std::cout << "gamma_rms_tank = " << number(noise.gamma_rms_tank) << "\n";
    std::cout << "gamma_dc_tank = " << number(noise.gamma_dc_tank) << "\n";
    std::cout << "gamma_rms_ctap = " << number(noise.gamma_rms_common) << "\n";
    std::cout << "gamma_dc_ctap = " << number(noise.gamma_dc_common) << "\n";
    std::cout << "qmax_c = " << number(noise.qmax) << "\n";
    std::cout << "kick_c = " << number(noise.kick_charge) << "\n";
    if (linearity) std::cout << "linearity_rel = " << number(noise.linearity) << "\n";
    std::cout << "carrier_hz = " << number(noise.carrier) << "\n";
    std::cout << "swing_v = " << number(noise.swing) << "\n";
    std::cout << "vctrl_v = " << number(noise.vctrl) << "\n";
    for (std::size_t k = 0; k < noise.gate_gain.size(); ++k)
        std::cout << "gate" << k << "_hz_per_v = " << number(noise.gate_gain[k]) << "\n";
    std::cout << "step_ps = " << number(noise.step * 1e12) << "\n";
    for (std::size_t i = 0; i < noise.devices.size() && i < 6; ++i) {
        const auto& device = noise.devices[i];
        std::cout << "device " << i + 1 << ": " << device.name << "\n";
        std::string key = "device" + std::to_string(i + 1);
        std::cout << key << "_share_100k = " << number(device.share_100k) << "\n";
        std::cout << key << "_share_1m = " << number(device.share_1m) << "\n";
        std::cout << key << "_share_10m = " << number(device.share_10m) << "\n";
        std::cout << key << "_flicker_at_100k = " << number(device.flicker_100k) << "\n";
    }
    std::cout << "point_cpu_s = " << number(noise.point_cpu) << "\n";
    std::cout << "isf_cpu_s = " << number(noise.isf_cpu) << "\n";
    std::cout << "noise_cpu_s = " << number(noise.noise_cpu) << "\n";
    std::cout << "cpu_s = " << number(noise.cpu) << "\n";
    return 0;
}

}  // namespace pll
