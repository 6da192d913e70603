#include "pump_offsets.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "benches.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"
#include "skew_deck.hpp"

namespace pll {

namespace {

constexpr double period = reference_period;
constexpr double first_edge = 1e-9, edge_time = 50e-12;

// t(divr) - t(refr) of each cycle at the sources. The first cycle lets the PFD and pump settle
// and is not measured. The pump's charge in a short pulse is not Icp times its width, so the
// zero is found between measured spacings rather than from the current.
const std::vector<double> spacings{0, 0, -40e-12, 40e-12, -100e-12, 100e-12};
const int cycles = static_cast<int>(spacings.size());

// A tenth of the old grid's spacing. The charge of one cycle stays mostly on Cp until it leaks
// through R into Cz (35 ns), so a large offset moves vctrl by several mV a cycle.
constexpr double drift_limit = 25e-3;

double edge_at(int k) { return first_edge + k * period; }
double stop_time() { return edge_at(cycles - 1) + period / 2 + 0.2e-9; }

void require_finite(double value, const std::string& what) {
    if (!std::isfinite(value)) throw std::invalid_argument(what + " is not finite");
}

std::string transient_runs(const std::vector<double>& vctrl, double step) {
    std::string text;
    for (std::size_t p = 0; p < vctrl.size(); ++p) {
        text += "alterparam vstart = " + number(vctrl[p]) + "\nreset\n";
        text += "tran 5p " + number(stop_time()) + " 0 " + number(step) + "\n";
        text += "write pump_" + std::to_string(p) + ".raw\n";
    }
    return text;
}

// A source falls at each edge, so its inverter's output rises there, and returns half a period later
std::string edges(double vdd, bool divider) {
    std::vector<std::pair<double, double>> points{{0, vdd}};
    for (int k = 0; k < cycles; ++k) {
        double fall = edge_at(k) + (divider ? spacings[static_cast<std::size_t>(k)] : 0.0);
        points.insert(points.end(), {{fall, vdd}, {fall + edge_time, 0}, {fall + period / 2, 0},
                                     {fall + period / 2 + edge_time, vdd}});
    }
    return pwl(points);
}

std::string current_points(const std::vector<double>& vctrl, double vdd) {
    std::string text, v = number(vdd);
    for (std::size_t p = 0; p < vctrl.size(); ++p) {
        std::string k = std::to_string(p);
        text += "alter vc dc = " + number(vctrl[p]) + "\n";
        text += "alter vup dc = 0\nalter vupb dc = " + v + "\nalter vdn dc = 0\nalter vdnb dc = " + v + "\n";
        text += "op\nset idle = $&vc#branch\n";
        text += "alter vup dc = " + v + "\nalter vupb dc = 0\n";
        text += "op\nset up_on = $&vc#branch\n";
        text += "alter vup dc = 0\nalter vupb dc = " + v + "\nalter vdn dc = " + v + "\nalter vdnb dc = 0\n";
        text += "op\nlet up_ua = ($up_on - $idle) * 1e6\nlet dn_ua = ($idle - vc#branch) * 1e6\n";
        text += "echo \"icp_up_ua_" + k + " = $&up_ua\"\necho \"icp_dn_ua_" + k + " = $&dn_ua\"\n";
    }
    return text;
}

std::map<std::string, std::string> common_keys(const Corner& corner, int icp_code) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root}};
    code_bits(keys, "ICP", icp_code, 5);
    return keys;
}

void check_vctrl(const std::vector<double>& vctrl) {
    if (vctrl.empty()) throw std::invalid_argument("pump offsets: no vctrl given");
    for (double v : vctrl)
        if (!std::isfinite(v) || v < 0) throw std::invalid_argument("pump offsets: vctrl " + number(v) + " is not a control voltage");
}

struct Cycles {
    std::vector<double> charge, spacing;
    double drift = 0;
};

// Net charge into the filter and t(divr) - t(refr) at the PFD's pins in every cycle but the first
Cycles read_cycles(const std::string& raw, double vctrl, double vdd) {
    auto waves = read_raw(raw);
    const auto& t = waves.get("time");
    const auto& vc = waves.get("v(vctrl)");
    const auto& current = waves.get("i(vsense)");
    double half = 0.5 * vdd;
    std::vector<double> starts;
    for (int k = 0; k < cycles; ++k) starts.push_back(edge_at(k) - 0.5e-9);
    auto refr = edges_by_cycle(starts, crossings(t, waves.get("v(refr)"), half, Edge::rising), period / 2);
    auto divr = edges_by_cycle(starts, crossings(t, waves.get("v(divr)"), half, Edge::rising), period / 2);

    Cycles out;
    for (int k = 1; k < cycles; ++k) {
        double from = edge_at(k) - period / 2, to = edge_at(k) + period / 2;
        out.charge.push_back(net_charge(t, current, from, to));
        out.spacing.push_back(divr[k] - refr[k]);
        for (double at : {from, to}) out.drift = std::max(out.drift, std::fabs(value_at(t, vc, at) - vctrl));
    }
    return out;
}

}  // namespace

ChargeZero zero_charge(const std::vector<double>& spacing, const std::vector<double>& charge) {
    if (spacing.size() < 2 || spacing.size() != charge.size())
        throw std::invalid_argument("zero_charge: " + std::to_string(charge.size()) + " charges for " + std::to_string(spacing.size()) +
                                    " spacings");
    for (double value : spacing) require_finite(value, "a spacing");
    for (double value : charge) require_finite(value, "a charge");
    std::vector<std::size_t> order(spacing.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return spacing[a] < spacing[b]; });

    // The charge must rise with the spacing, or there is no single zero to report.
    for (std::size_t i = 1; i < order.size(); ++i)
        if (!(spacing[order[i]] > spacing[order[i - 1]]) || !(charge[order[i]] > charge[order[i - 1]]))
            throw std::runtime_error("zero_charge: the charge does not rise with the spacing between " +
                                     number(spacing[order[i - 1]] * 1e12) + " and " + number(spacing[order[i]] * 1e12) + " ps");
    for (std::size_t i = 1; i < order.size(); ++i) {
        std::size_t low = order[i - 1], high = order[i];
        if (charge[low] <= 0 && charge[high] >= 0) {
            ChargeZero zero;
            zero.slope = (charge[high] - charge[low]) / (spacing[high] - spacing[low]);
            zero.spacing = spacing[low] - charge[low] / zero.slope;
            return zero;
        }
    }
    throw std::runtime_error("zero_charge: the charge keeps one sign from " + number(spacing[order.front()] * 1e12) + " to " +
                             number(spacing[order.back()] * 1e12) + " ps, so its zero lies outside the measured spacings");
}

PumpOffsets summarize_pump_offsets(const std::vector<double>& vctrl, const std::vector<double>& offset) {
    if (vctrl.empty() || vctrl.size() != offset.size())
        throw std::invalid_argument("pump offsets: " + std::to_string(offset.size()) + " offsets for " + std::to_string(vctrl.size()) +
                                    " vctrl points");
    for (double v : vctrl) require_finite(v, "a vctrl point");
    for (double o : offset) require_finite(o, "a pump offset");
    PumpOffsets out;
    out.vctrl = vctrl;
    out.offset = offset;
    out.worst = signed_worst(offset);
    return out;
}

std::vector<LockVctrl> lock_points(double point_vctrl, double point_hz, double kvco) {
    require_finite(point_vctrl, "the oscillator point's vctrl");
    require_finite(point_hz, "the oscillator point's frequency");
    require_finite(kvco, "Kvco");
    if (!(point_hz > 0)) throw std::invalid_argument("lock points: the oscillator point's frequency must be positive");
    if (!(kvco > 0)) throw std::invalid_argument("lock points: Kvco must be positive");
    std::vector<LockVctrl> points;
    for (double hz : lock_frequencies) {
        LockVctrl point;
        point.hz = hz;
        point.wanted = point_vctrl + (hz - point_hz) / kvco;
        point.vctrl = std::clamp(point.wanted, vctrl_lowest, vctrl_highest);
        point.clamped = point.vctrl != point.wanted;
        points.push_back(point);
    }
    return points;
}

std::vector<double> lock_vctrls(double point_vctrl, double point_hz, double kvco) {
    std::vector<double> vctrl;
    for (const auto& point : lock_points(point_vctrl, point_hz, kvco)) vctrl.push_back(point.vctrl);
    return vctrl;
}

std::string frequency_tag(double hz) {
    std::ostringstream text;
    text << std::round(hz * 1e-7) / 100;
    std::string tag = text.str();
    std::replace(tag.begin(), tag.end(), '.', 'p');
    return tag + "ghz";
}

std::string pump_offset_deck(const Corner& corner, int icp_code, const std::vector<double>& vctrl, double step) {
    check_vctrl(vctrl);
    auto keys = common_keys(corner, icp_code);
    keys["REF_PWL"] = edges(corner.vdd, false);
    keys["DIV_PWL"] = edges(corner.vdd, true);
    keys["RUNS"] = transient_runs(vctrl, step);
    return fill_template(read_text(corner.root + "/benches/phase/pump_offset.sp"), keys);
}

std::string pump_current_deck(const Corner& corner, int icp_code, const std::vector<double>& vctrl) {
    check_vctrl(vctrl);
    auto keys = common_keys(corner, icp_code);
    keys["POINTS"] = current_points(vctrl, corner.vdd);
    return fill_template(read_text(corner.root + "/benches/phase/pump_current.sp"), keys);
}

PumpOffsets read_pump_offsets(const std::string& offset_folder, const std::string& current_log, const std::string& current_folder,
                              const std::vector<double>& vctrl, double vdd) {
    check_vctrl(vctrl);
    auto currents = printed_figures(current_log);
    std::vector<double> offset, up, down, charge, slope, drift;
    for (std::size_t p = 0; p < vctrl.size(); ++p) {
        std::string k = std::to_string(p);
        up.push_back(figure(currents, "icp_up_ua_" + k, current_folder) * 1e-6);
        down.push_back(figure(currents, "icp_dn_ua_" + k, current_folder) * 1e-6);
        auto measured = read_cycles(offset_folder + "/pump_" + k + ".raw", vctrl[p], vdd);
        if (measured.drift > drift_limit)
            throw std::runtime_error("vctrl moved " + number(measured.drift * 1e3) + " mV from " + number(vctrl[p]) +
                                     " V in the measured cycles (" + offset_folder + ")");
        auto zero = zero_charge(measured.spacing, measured.charge);
        charge.push_back(measured.charge.front());
        slope.push_back(zero.slope);
        drift.push_back(measured.drift);
        offset.push_back(-zero.spacing);
    }
    auto out = summarize_pump_offsets(vctrl, offset);
    out.up = up;
    out.down = down;
    out.charge = charge;
    out.slope = slope;
    out.drift = drift;
    return out;
}

PumpOffsets pump_offsets(const Corner& corner, const StoredCodes& codes, const std::vector<double>& vctrl, double step,
                         const std::string& suffix) {
    std::string offset_folder = corner.dir + "/pump_offsets" + suffix;
    std::string current_folder = corner.dir + "/pump_currents" + suffix;
    auto offset_run = checked_run(offset_folder, pump_offset_deck(corner, codes.icp, vctrl, step));
    auto current_run = checked_run(current_folder, pump_current_deck(corner, codes.icp, vctrl));
    auto out = read_pump_offsets(offset_folder, current_run.log, current_folder, vctrl, corner.vdd);
    out.cpu = offset_run.cpu_seconds + current_run.cpu_seconds;
    out.step = step;
    return out;
}

int pump_offsets_bench(const std::vector<std::string>& options) {
    double step = 20e-12, kvco = 0;
    bool half_step = false;
    std::vector<double> given;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--step" && i + 1 < options.size()) {
            step = std::stod(options[++i]) * 1e-12;
            if (!(step >= 2e-12 && step <= 100e-12)) throw std::runtime_error("--step takes 2 to 100 ps");
        } else if (options[i] == "--half-step") {
            half_step = true;
        } else if (options[i] == "--kvco" && i + 1 < options.size()) {
            kvco = std::stod(options[++i]) * 1e6;
        } else if (options[i] == "--vctrl" && i + 1 < options.size()) {
            std::istringstream fields(options[++i]);
            std::string field;
            while (std::getline(fields, field, ',')) given.push_back(std::stod(field));
        } else {
            throw std::runtime_error("pump-offsets: unknown option " + options[i] +
                                     " (--kvco MHZ_PER_V | --vctrl V,V,..., --step PS, --half-step)");
        }
    }
    if (given.empty() && !(kvco > 0)) throw std::runtime_error("pump-offsets needs --kvco MHZ_PER_V or --vctrl V,V,...");

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "pump offsets at " << corner.name << ", seed " << corner.seed << ", Icp code " << codes.icp << " of " << codes.corner
              << "; PFD, pump and filter on transistors, refr and divr from their own sources through kit inverters\n";

    std::vector<std::string> tags;
    if (given.empty()) {
        std::cout << "lock points on a line through the stored vctrl (" << number(codes.vctrl) << " V at 3.2 GHz) with Kvco "
                  << number(kvco * 1e-6) << " MHz/V\n";
        for (const auto& point : lock_points(codes.vctrl, 3.2e9, kvco)) {
            given.push_back(point.vctrl);
            tags.push_back(frequency_tag(point.hz));
            std::cout << "vctrl_v_" << tags.back() << " = " << number(point.vctrl) << "\n";
            std::cout << "vctrl_clamped_" << tags.back() << " = " << (point.clamped ? 1 : 0) << "\n";
        }
    } else {
        for (double v : given) {
            std::string tag = "v" + number(v);
            std::replace(tag.begin(), tag.end(), '.', 'p');
            tags.push_back(tag);
        }
    }

    auto offsets = pump_offsets(corner, codes, given, step);
    std::cout << "step_ps = " << number(step * 1e12) << "\n";
    for (std::size_t p = 0; p < given.size(); ++p) {
        const std::string& tag = tags[p];
        std::cout << "icp_up_ua_" << tag << " = " << number(offsets.up[p] * 1e6) << "\n";
        std::cout << "icp_dn_ua_" << tag << " = " << number(offsets.down[p] * 1e6) << "\n";
        std::cout << "pump_charge_fc_" << tag << " = " << number(offsets.charge[p] * 1e15) << "\n";
        std::cout << "charge_slope_ua_" << tag << " = " << number(offsets.slope[p] * 1e6) << "\n";
        std::cout << "vctrl_drift_mv_" << tag << " = " << number(offsets.drift[p] * 1e3) << "\n";
        std::cout << "pump_offset_ps_" << tag << " = " << number(offsets.offset[p] * 1e12) << "\n";
    }
    std::cout << "pump_offset_worst_ps = " << number(offsets.worst * 1e12) << "\n";
    std::cout << "cpu_s = " << number(offsets.cpu) << "\n";

    if (half_step) {
        auto halved = pump_offsets(corner, codes, given, step / 2, "_half");
        for (std::size_t p = 0; p < given.size(); ++p)
            std::cout << "pump_offset_halving_change_ps_" << tags[p] << " = " << number((halved.offset[p] - offsets.offset[p]) * 1e12)
                      << "\n";
        std::cout << "cpu_s_half = " << number(halved.cpu) << "\n";
    }
    return 0;
}

}  // namespace pll
