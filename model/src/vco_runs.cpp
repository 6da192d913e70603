#include "vco_runs.hpp"

#include <cmath>
#include <future>
#include <stdexcept>

#include "raw.hpp"
#include "run.hpp"

namespace pll {

std::map<std::string, std::string> vco_keys(const Corner& corner, int band) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"ROOT", corner.root},
        {"STDCELLS", standard_cells()},
        {"WARM_START", ""},
    };
    code_bits(keys, "BAND", band, 3);
    return keys;
}

std::string warm_start(const std::map<std::string, double>& figures, double vctrl_shift) {
    auto get = [&figures](const std::string& name) {
        auto found = figures.find(name);
        if (found == figures.end()) throw std::runtime_error("warm start: the settled point printed no " + name);
        if (!std::isfinite(found->second)) throw std::runtime_error("warm start: " + name + " is not finite");
        return found->second;
    };
    if (get("settled") < 0.5) throw std::runtime_error("warm start: the point it would start from did not settle");
    if (!std::isfinite(vctrl_shift) || std::fabs(vctrl_shift) > 0.2) throw std::runtime_error("warm start: vctrl shift out of range");
    double tank_p = get("start_tank_p_v"), tank_n = get("start_tank_n_v");
    std::string lines;
    auto let = [&lines](const std::string& name, double value) { lines += "let " + name + " = " + number(value) + "\n"; };
    let("cm_start", (tank_p + tank_n) / 2);
    let("kick", (tank_p - tank_n) / 2);
    let("vc_start", get("start_vctrl_v") + vctrl_shift);
    let("fprev", get("freq_hz"));
    const char* gates[] = {"0p", "0n", "1p", "1n", "2p", "2n", "3p", "3n"};
    for (int i = 0; i < 8; ++i) let("gstart[" + std::to_string(i) + "]", get(std::string("start_gate") + gates[i] + "_v"));
    const char* inputs[] = {"xdiv32_gate_p", "xdiv32_gate_n", "xclkbuf_xpath_p_gate", "xclkbuf_xpath_n_gate"};
    for (int i = 0; i < 4; ++i) {
        std::string index = std::to_string(i);
        let("bstart[" + index + "]", get(std::string("start_") + inputs[i] + "_v"));
        let("bbase[" + index + "]", get("input_bias_mean_" + index + "_v"));
    }
    return lines;
}

OscillatorPoint oscillator_point(const Corner& corner, int band, double vctrl, const std::string& start) {
    auto keys = vco_keys(corner, band);
    keys["VCTRL"] = number(vctrl);
    keys["WARM_START"] = start;
    std::string folder = corner.dir + "/point_b" + std::to_string(band) + "_" + number(vctrl) + (start.empty() ? "" : "_warm");
    std::string used;
    auto result = oscillator_point_run(folder, read_text(corner.root + "/benches/loop/vco_point.sp"), keys, used);
    folder = used;
    auto figures = printed_figures(result.log);
    if (figure(figures, "settled", folder) < 0.5)
        throw FailedRun("the oscillator point in " + folder + " did not settle", result.cpu_seconds);
    OscillatorPoint point;
    point.tank = {band, vctrl, figure(figures, "freq_hz", folder)};
    point.swing = figure(figures, "amp_diff_v", folder);
    point.common_mode = figure(figures, "tank_cm_v", folder);
    point.vctrl_cap = figure(figures, "vctrl_cap_f", folder);
    point.gate_max = figure(figures, "varactor_gate_max_v", folder);
    point.pair_max = figure(figures, "device_pair_max_v", folder);
    point.buffer_power = figure(figures, "clkbuf_power_w", folder);
    point.cpu = result.cpu_seconds;
    point.figures = figures;
    return point;
}

TankDrive tank_drive(const OscillatorPoint& point) {
    return {point.swing, point.common_mode, point.tank.frequency};
}

std::map<std::string, std::string> tank_drive_keys(const TankDrive& drive) {
    auto positive = [](double value) { return value > 0 && std::isfinite(value); };
    if (!positive(drive.swing) || !positive(drive.common_mode) || !positive(drive.frequency))
        throw std::runtime_error("tank drive: swing, common mode and frequency must be positive numbers");
    return {{"CM", number(drive.common_mode)}, {"AMP", number(drive.swing / 2)}, {"FREQ", number(drive.frequency)}};
}

OscillatorPoint stored_point(const Corner& corner, int band, double vctrl) {
    try {
        return oscillator_point(corner, band, vctrl);
    } catch (const FailedRun& failure) {
        auto point = oscillator_point(corner, band, vctrl + vco_centre_shift);
        point.cpu += failure.cpu_seconds;
        return point;
    }
}

bool buffer_follows(double low, double high, double vdd) {
    return low < 0.25 * vdd && high > 0.75 * vdd;
}

void check_buffer_swing(const BufferSwing& outputs, double vdd, double tank_swing, const std::string& deck) {
    for (double value : {outputs.low_p, outputs.high_p, outputs.low_n, outputs.high_n})
        if (!std::isfinite(value)) throw std::runtime_error(deck + ": no swing of clk_p or clk_n");
    if (!buffer_follows(outputs.low_p, outputs.high_p, vdd) || !buffer_follows(outputs.low_n, outputs.high_n, vdd))
        throw std::runtime_error(deck + ": the settled tank swing of " + number(tank_swing) +
                                 " V is below the clock buffer's need (clk_p " + number(outputs.low_p) + " to " +
                                 number(outputs.high_p) + " V, clk_n " + number(outputs.low_n) + " to " +
                                 number(outputs.high_n) + " V)");
}

DriveRun drive_run(const Corner& corner, const OscillatorPoint& centre) {
    auto keys = vco_keys(corner, centre.tank.band);
    keys["CM"] = number(centre.common_mode);
    keys["AMP"] = number(centre.swing / 2);
    keys["FREQ"] = number(centre.tank.frequency);
    keys["POINTS"] = number(std::lround((vco_window_high - vco_window_low) / vco_grid_step) + 1);
    keys["FIRST"] = number(vco_window_low);
    keys["STEP"] = number(vco_grid_step);
    std::string folder = corner.dir + "/drive";
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/loop/vco_cv.sp"), keys));
    return {read_capacitance(printed_figures(result.log)), result.cpu_seconds};
}

TuningRuns tuning_runs(const Corner& corner, int centre_band, const std::function<void(const OscillatorPoint&)>& centre_settled) {
    if (centre_band < 1 || centre_band > vco_bands - 2) throw std::runtime_error("stored band must lie inside the bank");
    auto low = std::async(std::launch::async, [&corner] { return oscillator_point(corner, 0, vco_window_low); });
    auto high = std::async(std::launch::async, [&corner] { return oscillator_point(corner, vco_bands - 1, vco_window_high); });

    // The end points are waited for even when the centre fails, so no run outlives the bench.
    TuningRuns runs;
    std::exception_ptr failure;
    double failed_cpu = 0;
    try {
        // The forced start at exactly 0.9 V failed its first time step both ways at ss, seed 1,
        // band 5 (a varactor's cosh out of range) and started 20 mV higher, so a centre point
        // that fails runs once more there. The tank model takes the point where it was made.
        try {
            runs.centre = oscillator_point(corner, centre_band, vco_window_centre);
        } catch (const FailedRun& failure) {
            failed_cpu = failure.cpu_seconds;
            runs.centre = oscillator_point(corner, centre_band, vco_window_centre + vco_centre_shift);
        }
        runs.centre.cpu += failed_cpu;
        if (centre_settled) centre_settled(runs.centre);
        runs.drive = drive_run(corner, runs.centre);
    } catch (...) {
        failure = std::current_exception();
    }
    low.wait();
    high.wait();
    if (failure) std::rethrow_exception(failure);
    runs.low_end = low.get();
    runs.high_end = high.get();

    runs.model = fit_tank(runs.drive.curve, coil_inductance, runs.centre.tank, runs.low_end.tank, runs.high_end.tank);
    runs.table = tuning_table(runs.model, runs.drive.curve, vco_bands, vco_window_low, vco_window_high, vco_grid_step);
    runs.cpu = runs.centre.cpu + runs.low_end.cpu + runs.high_end.cpu + runs.drive.cpu;
    return runs;
}

}  // namespace pll
