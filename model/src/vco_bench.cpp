#include <algorithm>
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
#include "tuning.hpp"
#include "vco_runs.hpp"

namespace pll {

namespace {

constexpr int band_count = vco_bands;
constexpr double window_low = vco_window_low;
constexpr double window_high = vco_window_high;
constexpr double window_centre = vco_window_centre;
// the logic calibrates Icp·Kvco from counts with vctrl forced to these two
constexpr double chord_low = 0.6;
constexpr double chord_high = 1.2;

// need run: differential peak amplitudes, each held for need_hold after need_lead at the first
// The 25 mV steps from 0.5 V down resolve a buffer need near 0.8 of the least tank swing at ss.
const std::vector<double> need_amplitudes{1.0,  0.9,  0.8,   0.7, 0.6,   0.5,  0.475, 0.45, 0.425, 0.4,
                                          0.375, 0.35, 0.325, 0.3, 0.275, 0.25, 0.2,   0.15, 0.1};
constexpr double need_frequency = 3.2e9;
constexpr double need_lead = 3e-9;
constexpr double need_hold = 2.5e-9;
constexpr int need_judged_periods = 4;
constexpr double need_common_mode = 0.65;

struct Need {
    double divider = 0, buffer = 0, cpu = 0;
};

// Least differential peak at which the divider's first stage toggles every second period and
// both buffer outputs swing rail to rail every period, judged over the last periods of a step.
Need need_run(const Corner& corner) {
    std::string pwl = "0 " + number(need_amplitudes.front());
    double at = need_lead;
    for (std::size_t i = 1; i < need_amplitudes.size(); ++i) {
        pwl += " " + number(at + need_hold * static_cast<double>(i - 1)) + " " + number(need_amplitudes[i - 1]);
        pwl += " " + number(at + need_hold * static_cast<double>(i - 1) + 20e-12) + " " + number(need_amplitudes[i]);
    }
    double stop = need_lead + need_hold * static_cast<double>(need_amplitudes.size() - 1);
    auto keys = vco_keys(corner, 0);
    keys["AMP_PWL"] = pwl;
    keys["CM"] = number(need_common_mode);
    keys["TSTOP"] = number(stop);
    std::string folder = corner.dir + "/need";
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/loop/vco_need.sp"), keys));
    auto waves = read_raw(folder + "/need.raw");
    const auto& t = waves.get("time");
    double half = 0.5 * corner.vdd;
    auto stage = crossings(t, waves.get("v(xdiv32.q1)"), half, Edge::rising);
    auto clock_p = crossings(t, waves.get("v(clk_p)"), half, Edge::rising);
    auto clock_n = crossings(t, waves.get("v(clk_n)"), half, Edge::rising);

    std::vector<bool> divider_works, buffer_works;
    for (std::size_t i = 0; i < need_amplitudes.size(); ++i) {
        double end = i == 0 ? need_lead : need_lead + need_hold * static_cast<double>(i);
        double begin = end - need_judged_periods / need_frequency;
        auto count = [begin, end](const std::vector<double>& edges) {
            return std::count_if(edges.begin(), edges.end(), [=](double e) { return e >= begin && e < end; });
        };
        auto full_swing = [&](const std::string& name) {
            const auto& v = waves.get(name);
            double low = INFINITY, high = -INFINITY;
            for (std::size_t k = 0; k < t.size(); ++k)
                if (t[k] >= begin && t[k] < end) low = std::min(low, v[k]), high = std::max(high, v[k]);
            // The spine's receivers are inverters with their threshold near mid-supply, so the
            // buffer must take the spine past a quarter of the supply either side of it.
            return buffer_follows(low, high, corner.vdd);
        };
        divider_works.push_back(count(stage) == need_judged_periods / 2);
        buffer_works.push_back(count(clock_p) == need_judged_periods && count(clock_n) == need_judged_periods &&
                               full_swing("v(clk_p)") && full_swing("v(clk_n)"));
    }
    return {least_working(need_amplitudes, divider_works), least_working(need_amplitudes, buffer_works), result.cpu_seconds};
}

}  // namespace

// Range from settled transistor points at band 0, 0.4 V and band 7, 1.4 V, which the table
// shows to be the ends. Overlap and slopes from the table, which is the drive run's capacitance
// spread over the bands by a tank model and pinned to those two points and the stored band at
// 0.9 V (0.92 V when the point at 0.9 V fails). Swing, vctrl capacitance and common mode from
// the stored band's point; gate and terminal voltages the highest of the three points and the
// drive run.
int vco_bench(const std::vector<std::string>& options) {
    if (!options.empty()) throw std::runtime_error("vco takes no options");
    auto corner = corner_from_env();
    int centre_band = stored_codes(corner.root, corner.name, true).band;
    if (centre_band < 1 || centre_band > band_count - 2) throw std::runtime_error("stored band must lie inside the bank");

    auto need = std::async(std::launch::async, need_run, corner);
    auto runs = tuning_runs(corner, centre_band);
    Need least = need.get();
    const auto& centre = runs.centre;
    const auto& low_end = runs.low_end;
    const auto& high_end = runs.high_end;
    const auto& drive = runs.drive;
    const auto& model = runs.model;
    const auto& table = runs.table;
    write_tuning_table(corner.dir + "/tuning.txt", corner.name + ", tank model pinned to the settled points", table);
    auto range = frequency_range(table);
    auto overlap = least_overlap(table, window_low, window_high, window_centre);

    std::cout << "vco bench at " << corner.name << ": settled transistor points (schematic, divider, buffer and spine as load, "
              << "vctrl on the filter) at band 0, 0.4 V, band " << centre_band << ", " << number(centre.tank.vctrl)
              << " V and band 7, 1.4 V\n";
    std::cout << "fmin_ghz = " << range.low * 1e-9 << "\n";
    std::cout << "fmax_ghz = " << range.high * 1e-9 << "\n";
    std::cout << "fmin_band = " << range.low_band << "\n";
    std::cout << "fmax_band = " << range.high_band << "\n";
    std::cout << "overlap_pct = " << 100 * overlap.fraction << "\n";
    std::cout << "overlap_lower_band = " << overlap.lower_band << "\n";
    std::cout << "model_low_end_error_mhz = " << model.low_end_error * 1e-6 << "\n";
    std::cout << "model_high_end_error_mhz = " << model.high_end_error * 1e-6 << "\n";
    std::cout << "model_extra_ff = " << model.extra * 1e15 << "\n";
    std::cout << "model_band_step_ff = " << model.step * 1e15 << "\n";
    for (const auto& row : table) {
        auto ratio = slope_to_chord(row, chord_low, chord_high);
        std::string band = "band" + std::to_string(row.band);
        std::cout << band << "_low_ghz = " << frequency_at(row, window_low) * 1e-9 << "\n";
        std::cout << band << "_high_ghz = " << frequency_at(row, window_high) * 1e-9 << "\n";
        std::cout << band << "_slope_ratio_least = " << ratio.least << "\n";
        std::cout << band << "_slope_ratio_greatest = " << ratio.greatest << "\n";
    }
    std::cout << "centre_band = " << centre_band << "\n";
    std::cout << "centre_ghz = " << centre.tank.frequency * 1e-9 << "\n";
    std::cout << "vctrl_cap_pf = " << centre.vctrl_cap * 1e12 << "\n";
    std::cout << "tank_swing_v = " << centre.swing << "\n";
    std::cout << "low_end_swing_v = " << low_end.swing << "\n";
    std::cout << "high_end_swing_v = " << high_end.swing << "\n";
    std::cout << "divider_need_v = " << least.divider << "\n";
    std::cout << "buffer_need_v = " << least.buffer << "\n";
    double smallest_swing = std::min({centre.swing, low_end.swing, high_end.swing});
    std::cout << "swing_margin = " << smallest_swing / std::max(least.divider, least.buffer) << "\n";
    std::cout << "buffer_need_over_least_swing = "
              << need_over_least_swing(least.buffer, {centre.swing, low_end.swing, high_end.swing}) << "\n";
    std::cout << "clkbuf_power_mw = " << centre.buffer_power * 1e3 << "\n";
    std::cout << "low_end_clkbuf_power_mw = " << low_end.buffer_power * 1e3 << "\n";
    std::cout << "high_end_clkbuf_power_mw = " << high_end.buffer_power * 1e3 << "\n";
    double gate_max = std::max({centre.gate_max, low_end.gate_max, high_end.gate_max, drive.curve.gate_max});
    double pair_max = std::max({centre.pair_max, low_end.pair_max, high_end.pair_max, gate_max});
    std::cout << "varactor_gate_max_v = " << gate_max << "\n";
    std::cout << "device_pair_max_v = " << pair_max << "\n";
    double cpu = runs.cpu + least.cpu;
    std::cout << "cpu_s = " << cpu << "\n";
    return 0;
}

}  // namespace pll
