#include <algorithm>
#include <cmath>
#include <complex>
#include <ctime>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "block_noise.hpp"
#include "line_trim.hpp"
#include "linear.hpp"
#include "model_inputs.hpp"
#include "model_loop.hpp"
#include "noise.hpp"
#include "pair_charges.hpp"
#include "pushing.hpp"
#include "randomizer_ripple.hpp"
#include "supply.hpp"
#include "parameters.hpp"
#include "pump_offsets.hpp"
#include "run.hpp"
#include "sample_figures.hpp"
#include "skew.hpp"
#include "span.hpp"
#include "spectrum.hpp"
#include "spurs.hpp"
#include "tap_skews.hpp"
#include "tuning.hpp"
#include "vco_noise.hpp"
#include "vco_runs.hpp"

namespace pll {

namespace {

constexpr double reference_hz = 100e6;
constexpr int divide_ratio = 32;
constexpr int tap_count = 8;
// Cw_vctrl of the loop decks
constexpr double vctrl_wire = 15e-15;
// the settling run's maximum step, at which the loop bench reads the line too
constexpr double line_step_limit = 40e-12;
const std::vector<double> pump_levels{0.6, 0.9, 1.2};
// two codes beside the stored one, the first two of these that differ from it
const std::vector<int> spare_codes{8, 31, 24, 4};
// the references of the allowed range, and the one of the spur runs
const std::vector<double> model_references{97.5e6, 100e6, 102.5e6};
constexpr double spur_reference = 100e6;
constexpr double bandwidth_low = 1.5e6, bandwidth_high = 4.0e6;
constexpr double peaking_limit_db = 1.5;

struct PumpCode {
    int code = 0;
    std::vector<double> vctrl, up, down, idle;
    double low_hz = 0, high_hz = 0;
    std::complex<double> low_admittance, high_admittance;
    double cpu = 0;
};

// up, down and idle currents of one code at each level of the window, and the filter's admittance
PumpCode pump_code(const Corner& corner, int code) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"STDCELLS", standard_cells()},
        {"VDD", number(corner.vdd)},
    };
    code_bits(keys, "ICP", code, 5);
    std::string levels;
    for (double level : pump_levels) levels += (levels.empty() ? "" : " ") + number(level);
    keys["LEVELS"] = levels;
    std::string folder = corner.dir + "/cp_table_code" + std::to_string(code);
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/loop/cp_table.sp"), keys));
    auto figures = printed_figures(result.log);

    PumpCode pump;
    pump.code = code;
    pump.cpu = result.cpu_seconds;
    if (figure(figures, "levels", folder) != static_cast<double>(pump_levels.size()))
        throw std::runtime_error("cp_table.sp in " + folder + " ran a different number of levels");
    for (std::size_t i = 0; i < pump_levels.size(); ++i) {
        std::string index = std::to_string(i);
        double level = figure(figures, "vctrl_v_" + index, folder);
        if (std::fabs(level - pump_levels[i]) > 1e-6) throw std::runtime_error("cp_table.sp in " + folder + " ran at another vctrl");
        pump.vctrl.push_back(level);
        pump.up.push_back(figure(figures, "icp_up_ua_" + index, folder) * 1e-6);
        pump.down.push_back(figure(figures, "icp_dn_ua_" + index, folder) * 1e-6);
        pump.idle.push_back(figure(figures, "leak_na_" + index, folder) * 1e-9);
    }
    pump.low_hz = figure(figures, "f_low_hz", folder);
    pump.high_hz = figure(figures, "f_high_hz", folder);
    pump.low_admittance = {figure(figures, "y_low_re", folder), figure(figures, "y_low_im", folder)};
    pump.high_admittance = {figure(figures, "y_high_re", folder), figure(figures, "y_high_im", folder)};
    return pump;
}

struct LineSpan {
    int code = 0;
    double span = 0, cpu = 0;
    bool seeded = false;
    std::string nodeset;   // this run's operating point, for a run at a code beside it
};

// The line in trim mode with the PFD and pump as load (benches/loop/line_step.sp), measured on
// the pulse after the one that lets the bias take up the line's load
LineSpan line_span(const Corner& corner, const StoredCodes& stored, int code, const std::string& nodeset_file) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"STDCELLS", standard_cells()},
        {"TMAX", number(line_step_limit)},
        {"HALF", number(0.5 * corner.vdd)},
        {"LAST", "1"},
    };
    code_bits(keys, "ICP", stored.icp, 5);
    trim_bits(keys, code);
    std::string deck = read_text(corner.root + "/benches/loop/line_step.sp");
    std::string folder = corner.dir + "/line_step_code" + std::to_string(code);
    LineSpan line;
    line.code = code;

    // A run seeded from the stored code's operating point skips most of ngspice's gmin stepping.
    // Should the seed lead it astray, the run is made once more unseeded. An unseeded run takes the
    // randomizer decks' full start, which leaves out gmin stepping at ff.
    RunResult result;
    keys["OPTRAN"] = "";
    if (!nodeset_file.empty()) {
        keys["NODESET"] = ".include " + nodeset_file;
        try {
            result = checked_run(folder + "_seeded", fill_template(deck, keys));
            folder += "_seeded";
            line.seeded = true;
        } catch (const FailedRun& failure) {
            line.cpu += failure.cpu_seconds;
        }
    }
    if (!line.seeded) {
        keys["NODESET"] = "";
        keys["OPTRAN"] = full_start_optran(corner.name);
        result = checked_run(folder, fill_template(deck, keys));
    }
    line.cpu += result.cpu_seconds;
    line.span = figure(printed_figures(result.log), "span_ns", folder) * 1e-9;
    if (nodeset_file.empty()) line.nodeset = operating_point_nodeset(result.log);
    return line;
}

// The stored code's run first, then the codes either side of it from its operating point
std::vector<LineSpan> line_spans_run(const Corner& corner, const StoredCodes& stored) {
    if (stored.trim < 1 || stored.trim > 126) throw std::runtime_error("the stored trim code has no code on both sides");
    auto centre = line_span(corner, stored, stored.trim, "");
    std::string file = corner.dir + "/line_step_code" + std::to_string(stored.trim) + "_nodeset.spice";
    std::ofstream out(file);
    out << centre.nodeset;
    if (!out) throw std::runtime_error("cannot write " + file);
    out.close();
    auto below = std::async(std::launch::async, line_span, corner, stored, stored.trim - 1, file);
    auto above = line_span(corner, stored, stored.trim + 1, file);
    return {below.get(), centre, above};
}

struct Capacitance {
    double value = 0, cpu = 0;
};

// The varactors' share of the capacitance on vctrl at one band and vctrl (benches/loop/vco_cap.sp)
Capacitance vctrl_capacitance(const Corner& corner, int band, double vctrl) {
    auto keys = vco_keys(corner, band);
    keys["VCTRL"] = number(vctrl);
    std::string folder = corner.dir + "/vctrl_cap_b" + std::to_string(band);
    auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/loop/vco_cap.sp"), keys));
    double value = figure(printed_figures(result.log), "vctrl_cap_f", folder);
    if (!(value > 0)) throw std::runtime_error("no positive vctrl capacitance in " + folder);
    return {value, result.cpu_seconds};
}

void print(const std::string& name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::cout << name << " = " << number(value) << "\n";
}

std::string level_name(double level) { return std::to_string(std::lround(level * 1e3)) + "mv"; }

// 97.5e6 as 97p5mhz
std::string reference_name(double hz) {
    std::string text = number(hz * 1e-6);
    auto point = text.find('.');
    if (point != std::string::npos) text[point] = 'p';
    return text + "mhz";
}

double process_cpu_seconds() {
    timespec now{};
    if (clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now) != 0) throw std::runtime_error("cannot read the process CPU time");
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

// The oscillator's gain at the lock point from its noise point and a second settled point 50 mV
// above it, the chord's slope standing in for the slope at the lock point
constexpr double kvco_chord = 0.05;

// The kicked transient's step. Against 1.5 ps at tt it moved L by 1.1 to 1.7 dB and Gamma_rms by
// 0.1%, worth under 0.1 ps of the estimate, and saves about a minute a sample.
constexpr double vco_noise_step = 3e-12;

// The pushing figures as the loop model takes them, with the randomizer's ripple at each measured
// frequency as the worst of its two taps
loop::SupplySensitivities supply_sensitivities(const Pushing& push, const RandomizerRipple& ripple) {
    loop::SupplySensitivities s;
    s.ripple_pp = 0.02;
    s.vco_hz_per_v = push.vco.slope;
    s.reference_s_per_v = push.reference.slope;
    s.divider_s_per_v = push.divider.slope;
    s.buffer_s_per_v = push.buffer.slope;
    std::map<double, double> worst;
    for (const auto& tap : ripple.taps) worst[tap.frequency] = std::max(worst[tap.frequency], tap.peak_to_peak);
    for (const auto& [frequency, pp] : worst) s.randomizer.push_back({frequency, pp});
    if (s.randomizer.size() != 2) throw std::runtime_error("the randomizer's ripple deck gave " + std::to_string(s.randomizer.size()) +
                                                            " frequencies, not 2");
    loop::check_sensitivities(s);
    return s;
}

// A lock of the start-up as the supply sweep takes it: its linear view, the tuning table, and a
// start at its codes and lock vctrl with no phase error
loop::LockPoint supply_lock(const ModelLock& lock, const std::vector<BandCurve>& table) {
    loop::LockPoint point;
    point.parameters = lock.locked;
    point.table = table;
    point.start.codes = lock.codes;
    point.start.vctrl = point.start.vctrl_zero = lock.vctrl;
    point.start.phase_error = 0;
    return point;
}

// Sum and breakdown of the jitter estimate, and the phase noise table for the plot. The two
// ping-pong sets' offset alternates every cycle, so it is a line at fr / 2 at the band's top
// rather than noise, and it is added to the sum as the line's rms at the output.
void print_jitter(const Corner& corner, const loop::Parameters& p, const std::vector<loop::NoiseSource>& sources,
                  double set_offset) {
    auto estimate = loop::integrated_jitter(p, sources);
    double line = set_offset_line_rms(p, set_offset);
    std::cout << "jitter estimate, 10 kHz to 50 MHz at the output: each source's density through the linear view at the "
              << "stored codes (" << number(loop::loop_delay(p) * 1e9) << " ns of delay); an estimate from simulated device "
              << "noise, sensitivities and this sample's tap skews, since ngspice has no periodic noise analysis\n";
    for (const auto& source : estimate.sources) print("jitter_ps_" + source.name, source.rms * 1e12);
    print("jitter_ps_set_offset_line", line * 1e12);
    print("jitter_ps", std::hypot(estimate.total, line) * 1e12);

    std::ostringstream table;
    table << "# output phase noise in dBc/Hz by source, model bench at " << corner.name << ", mismatch seed " << corner.seed
          << ", schematic, generated by pllchar model\n";
    loop::write_phase_noise(table, p, sources);
    std::string path = corner.dir + "/phase_noise.txt";
    std::ofstream out(path);
    out << table.str();
    if (!out) throw std::runtime_error("cannot write " + path);
    std::cout << "output phase noise by source written to " << path << "\n";
}

// The worst of every pump offset with every pair's skew. Without offsets phase_error_ps is not
// printed, so its row fails rather than passing on the skews alone.
void print_phase_error(const TapSkews& skew, const std::vector<double>& pump_offsets) {
    if (pump_offsets.empty()) {
        std::cout << "no pump offsets measured, so phase_error_ps is not printed\n";
        return;
    }
    auto worst = worst_phase_error(pump_offsets, skew.set_a, skew.set_b);
    std::cout << "worst static phase error with pump offset " << worst.offset_index << " at tap " << worst.tap << " of set "
              << set_name(worst.set) << "\n";
    print("phase_error_ps", worst.value * 1e12);
}

// Icp(fr) over two periods of the PRBS with each pair at its tap's place at `span`, and with
// every cycle on tap 0, both after the loop has nulled the mean charge
void print_spur(const loop::Parameters& p, const std::vector<PairCharge>& charges, double span, const PumpCurrents& pump) {
    auto sorted = charges;
    std::sort(sorted.begin(), sorted.end(), [](const PairCharge& a, const PairCharge& b) {
        return std::make_pair(a.set, a.tap) < std::make_pair(b.set, b.tap);
    });
    for (const auto& pair : sorted) {
        std::string tag = "_set_" + set_name(pair.set) + "_tap" + std::to_string(pair.tap);
        print("pair_charge_fc" + tag, pair.charge * 1e15);
        print("pair_line_fc" + tag, std::abs(pair.coefficient) * 1e15);
    }
    auto on = compose_line(charges, alternating_cycles(prbs_taps(prbs_seed, prbs_length)), span, pump, p.fr, true);
    auto off = compose_line(charges, alternating_cycles(std::vector<int>(prbs_length, 0)), span, pump, p.fr, true);
    std::cout << "reference line composed from this sample's pairs over two periods of the PRBS at a span of "
              << number(span * 1e9) << " ns, after the common shift that nulls the mean charge, and with every cycle on tap 0\n";
    print("compose_span_ns", span * 1e9);
    print("mean_charge_on_fc", on.mean_charge * 1e15);
    print("nulling_shift_on_ps", on.shift * 1e12);
    print("mean_charge_off_fc", off.mean_charge * 1e15);
    print("nulling_shift_off_ps", off.shift * 1e12);
    print("icp_fr_on_na", on.amplitude * 1e9);
    print("icp_fr_off_na", off.amplitude * 1e9);
    print("filter_zlp_fr_ohm", std::abs(loop::filter_impedance(p, p.fr)));
    print("spur_dbc", loop::reference_spur_dbc(p, on.amplitude));
    print("spur_off_dbc", loop::reference_spur_dbc(p, off.amplitude));
}

// A mismatch sample serves the rows judged under mismatch: the jitter estimate (the pump and
// filter at the stored Icp code, the oscillator at the stored band and vctrl with its phase
// noise, the device noise of the other blocks and this sample's skews), the static phase error
// (the skews with the pump offsets at the lock points), the span after the sample's own trim, and
// the reference spur composed from the skew runs' pair charges at that span.
int jitter_sample(const Corner& corner, const StoredCodes& codes) {
    // The block runs drive div32 and clkbuf at the noise point's tank, which the block noise's tank
    // runs wait for. A failed noise point fails them too, so the block noise ends and is waited for.
    std::promise<TankDrive> noise_point;
    auto tank = noise_point.get_future().share();

    // one tap-skew run, whose operating point starts the trim
    TapSkewOptions skew_options;
    skew_options.runs = 1;
    auto skews = std::async(std::launch::async, [&] { return tap_skews(corner, codes, skew_options); }).share();
    auto trim = std::async(std::launch::async, [&] {
        LineTrimOptions trim_options;
        trim_options.start_seed = tap_skew_seed(skews.get());
        return trim_line(corner, codes, trim_options);
    });
    auto blocks = std::async(std::launch::async, [&] { return block_noise(corner, [tank] { return tank.get(); }); });
    auto pump = std::async(std::launch::async, pump_code, corner, codes.icp);
    auto vco = [&] {
        try {
            return vco_noise(corner, codes.band, codes.vctrl, vco_noise_step, false,
                             [&](const TankDrive& drive) { noise_point.set_value(drive); });
        } catch (...) {
            try {
                noise_point.set_exception(std::current_exception());
            } catch (const std::future_error&) {
            }
            throw;
        }
    }();

    // The second point starts from the noise point's learned start, and from the operating point
    // should that fail.
    double upper_vctrl = codes.vctrl + kvco_chord;
    OscillatorPoint above;
    bool upper_warm = true;
    try {
        above = oscillator_point(corner, codes.band, upper_vctrl, warm_start(vco.point_figures, upper_vctrl - vco.vctrl));
    } catch (const FailedRun& failure) {
        std::cout << "the second oscillator point failed from the noise point's start: " << failure.what() << "\n";
        upper_warm = false;
        above = oscillator_point(corner, codes.band, upper_vctrl);
        above.cpu += failure.cpu_seconds;
    }
    auto stored = pump.get();
    auto block = blocks.get();
    auto skew = skews.get();

    std::cout << "model bench at " << corner.name << ", mismatch seed " << corner.seed << ", stored codes of " << codes.corner
              << " (band " << codes.band << ", Icp " << codes.icp << ", trim " << codes.trim << "), schematic; the sample "
              << "serves the rows judged under mismatch\n";

    if (std::fabs(vco.vctrl - codes.vctrl) > 1e-9)
        std::cout << "the noise point settled at " << number(vco.vctrl) << " V, 20 mV above the stored vctrl\n";
    double chord = above.tank.vctrl - vco.vctrl;
    if (!(chord > 0.01)) throw std::runtime_error("the oscillator's second point is not above its noise point");
    double kvco = (above.tank.frequency - vco.carrier) / chord;
    if (!(kvco > 0)) throw std::runtime_error("the oscillator's frequency does not rise with vctrl between its two points");
    std::cout << "oscillator: noise point and a settled point " << number(chord * 1e3) << " mV above it, same band\n";
    print("oscillator_hz", vco.carrier);
    print("oscillator_vctrl_v", vco.vctrl);
    print("kvco_mhz_per_v", kvco * 1e-6);
    print("vctrl_cap_pf", above.vctrl_cap * 1e12);
    print("upper_point_warm_start", upper_warm ? 1 : 0);
    print("upper_point_attempts", figure(above.figures, "settle_attempts", "the second oscillator point"));
    print("upper_point_cpu_s", above.cpu);

    // pump offsets at the lock points
    auto lock_at = lock_points(vco.vctrl, vco.carrier, kvco);
    std::vector<double> lock_vctrl;
    for (const auto& point : lock_at) lock_vctrl.push_back(point.vctrl);
    auto offsets = pump_offsets(corner, codes, lock_vctrl);
    std::cout << "PFD and pump offset at code " << codes.icp << " where the oscillator's chord puts 3.12, 3.2 and 3.28 GHz, "
              << "clamped to 0.4 to 1.4 V, the zero of the charge between refr-divr spacings of -100 to 100 ps (benches/phase/pump_offset.sp)\n";
    for (std::size_t i = 0; i < lock_at.size(); ++i) {
        std::string tag = frequency_tag(lock_at[i].hz);
        print("pump_vctrl_v_" + tag, lock_at[i].vctrl);
        print("pump_vctrl_clamped_" + tag, lock_at[i].clamped ? 1 : 0);
        print("pump_offset_ps_" + tag, offsets.offset[i] * 1e12);
    }
    print("pump_offset_worst_ps", offsets.worst * 1e12);
    print("pump_offset_cpu_s", offsets.cpu);

    double up = window_value(stored.vctrl, stored.up, vco.vctrl);
    double down = window_value(stored.vctrl, stored.down, vco.vctrl);
    auto filter = filter_parts(stored.low_hz, stored.low_admittance, stored.high_hz, stored.high_admittance);
    std::cout << "pump at code " << codes.icp << " at the noise point's vctrl, and the filter alone (benches/loop/cp_table.sp)\n";
    print("icp_up_ua", up * 1e6);
    print("icp_down_ua", down * 1e6);
    print("filter_r_ohm", filter.resistance);
    print("filter_cz_pf", filter.zero_capacitance * 1e12);
    print("loop_cp_pf", (filter.shunt_capacitance + above.vctrl_cap + vctrl_wire) * 1e12);
    print("pump_cpu_s", stored.cpu);

    loop::Parameters p = loop::nominal_parameters();
    p.fr = reference_hz;
    p.N = divide_ratio;
    p.n = tap_count;
    p.icp = up;
    p.icp_per_code = up / codes.icp;
    p.down_over_up = down / up;
    p.R = filter.resistance;
    p.Cz = filter.zero_capacitance;
    p.Cp = filter.shunt_capacitance + above.vctrl_cap + vctrl_wire;
    p.kvco = kvco;
    p.lock_vctrl = vco.vctrl;
    p.vdd = corner.vdd;
    // The line is trimmed to the period, and the view takes half a period of sampling delay as
    // the model's lock does.
    p.span = p.period();
    p.span_code = codes.trim;
    p.sampling_delay = 0.5 * p.period();
    p.randomizer_delay = p.span * (p.n - 1) / (2.0 * p.n);
    loop::check_parameters(p);
    auto linear = loop::linear_figures(p);
    std::cout << "linear view at the stored codes\n";
    print("bandwidth_at_stored_codes_mhz", linear.bandwidth * 1e-6);
    print("peaking_at_stored_codes_db", linear.peaking_db);
    print("noise_bandwidth_mhz", linear.noise_bandwidth * 1e-6);

    std::cout << "oscillator phase noise: impulse sensitivity from charge kicks in one settled transient, device noise from "
              << ".noise at " << vco.points << " bias points of the cycle, combined by the linear time-variant model\n";
    print("vco_l_dbc_100khz", 10 * std::log10(0.5 * loop::source_density(vco.source, 100e3)));
    print("vco_l_dbc_1mhz", 10 * std::log10(0.5 * loop::source_density(vco.source, 1e6)));
    print("vco_l_dbc_10mhz", 10 * std::log10(0.5 * loop::source_density(vco.source, 10e6)));
    print("vco_gamma_rms_tank", vco.gamma_rms_tank);
    print("vco_gamma_dc_tank", vco.gamma_dc_tank);
    print("vco_qmax_fc", vco.qmax * 1e15);
    for (std::size_t i = 0; i < vco.devices.size() && i < 3; ++i) {
        std::string rank = std::to_string(i + 1);
        std::cout << "vco device " << rank << " at 1 MHz: " << vco.devices[i].name << "\n";
        print("vco_device_" + rank + "_share_100khz", vco.devices[i].share_100k);
        print("vco_device_" + rank + "_share_1mhz", vco.devices[i].share_1m);
        print("vco_device_" + rank + "_share_10mhz", vco.devices[i].share_10m);
    }
    print("vco_point_cpu_s", vco.point_cpu);
    print("vco_kicked_cpu_s", vco.isf_cpu);
    print("vco_noise_points_cpu_s", vco.noise_cpu);
    print("vco_kicked_step_ps", vco.step * 1e12);
    print("vco_kicked_run_retried", vco.isf_retried ? 1 : 0);
    print("vco_noise_cpu_s", vco.cpu);

    std::cout << "device noise of the other blocks from .noise at their bias points (benches/noise)\n";
    for (const auto& [name, sigma] : block.sigma_ps) print("sigma_ps_" + name, sigma);
    for (std::size_t k = 0; k < block.line_tap_sigma_ps.size(); ++k) print("line_sigma_ps_tap" + std::to_string(k), block.line_tap_sigma_ps[k]);
    print("pump_duty", block.pump_duty);
    print("block_noise_cpu_s", block.cpu_seconds);

    std::cout << "tap skews of this sample at the stored trim code, each tap of both sets once (the phase bench's measurement)\n";
    for (int k = 0; k < tap_count; ++k) {
        print("skew_ps_set_a_tap" + std::to_string(k), skew.set_a[k] * 1e12);
        print("skew_ps_set_b_tap" + std::to_string(k), skew.set_b[k] * 1e12);
    }
    auto taps = loop::tap_skew_source("tap_skew", skew.set_a, skew.set_b, p.fr);
    print("skew_mean_ps", skew.mean * 1e12);
    print("skew_mean_ps_set_a", (skew.mean + skew.set_difference / 2) * 1e12);
    print("skew_mean_ps_set_b", (skew.mean - skew.set_difference / 2) * 1e12);
    print("skew_spread_ps_set_a", rms_spread(skew.set_a) * 1e12);
    print("skew_spread_ps_set_b", rms_spread(skew.set_b) * 1e12);
    print("skew_worst_ps", skew.worst * 1e12);
    print("skew_spread_about_set_means_ps", taps.spread * 1e12);
    print("skew_set_offset_ps", taps.set_offset * 1e12);
    for (const auto& failure : skew.failed_tries) std::cout << "a tap-skew try failed: " << failure << "\n";
    for (std::size_t r = 0; r < skew.folders.size(); ++r) {
        std::string tag = "_run" + std::to_string(r);
        print("skew_start_try" + tag, skew.start_try[r]);
        print("skew_nbias_v" + tag, skew.bias[r].nbias_mean);
        print("skew_pbias_v" + tag, skew.bias[r].pbias_mean);
        print("skew_line_span_ns" + tag, skew.bias[r].span * 1e9);
    }
    double skew_cpu = 0;
    for (double cpu : skew.cpu_seconds) skew_cpu += cpu;
    print("skew_cpu_s", skew_cpu);
    print_phase_error(skew, offsets.offset);

    std::vector<loop::NoiseSource> sources{vco.source};
    for (const auto& source : block.sources) sources.push_back(source);
    sources.push_back(taps.noise);
    print_jitter(corner, p, sources, taps.set_offset);

    // line trim of this sample, and the reference line at its span after trim
    // A trim whose runs fail leaves the span and the spur unprinted, so those two rows fail at
    // this sample, while the figures above, which do not depend on it, stand.
    double trim_cpu = 0;
    try {
        auto trimmed = trim.get();
        trim_cpu = trimmed.cpu;
        print_line_trim(trimmed);
        FilterCharge held{filter.shunt_capacitance + tap_skew_vco_load + vctrl_wire, filter.zero_capacitance};
        print_spur(p, pair_charges(skew, skew_options, corner.vdd, held, reference_hz), trimmed.span, {up, down});
    } catch (const std::exception& failure) {
        if (auto run = dynamic_cast<const FailedRun*>(&failure)) trim_cpu = run->cpu_seconds;
        std::cout << "the line trim failed at this sample, so span_error_pct and spur_dbc are not printed and their rows "
                  << "fail here: " << failure.what() << "\n";
        print("trim_failed_cpu_s", trim_cpu);
    }

    double spice_cpu = vco.cpu + above.cpu + stored.cpu + block.cpu_seconds + skew_cpu + offsets.cpu + trim_cpu;
    print("cpu_minutes", spice_cpu / 60);
    return 0;
}

}  // namespace

// Every figure of the loop model from schematic runs at one corner: the tuning table and Kvco at
// 3.2 GHz, the varactors' capacitance there, the pump per code over the window with its leakage,
// the filter's parts, the line's span at the stored trim code and either side, and the supply
// pushing of the oscillator, buffer, divider and reference paths and of the randomizer. The loop
// model then runs on those figures: the logic's start-up at 97.5, 100 and 102.5 MHz with the
// linear view at each lock, the reference spur at 100 MHz with the randomizer off and on, and
// the supply ripple sweep. A mismatch sample measures the jitter estimate alone.
int model_bench(const std::vector<std::string>& options) {
    if (!options.empty()) throw std::runtime_error("model takes no options");
    auto corner = corner_from_env();

    auto codes = stored_codes(corner.root, corner.name, true);
    if (corner.seed != 0) return jitter_sample(corner, codes);

    std::vector<int> pump_codes{codes.icp};
    for (int code : spare_codes)
        if (code != codes.icp && pump_codes.size() < 3) pump_codes.push_back(code);

    std::vector<std::future<PumpCode>> pump_runs;
    for (int code : pump_codes) pump_runs.push_back(std::async(std::launch::async, pump_code, corner, code));
    auto line = std::async(std::launch::async, line_spans_run, corner, codes);
    auto ripple = std::async(std::launch::async, [&] { return randomizer_ripple(corner); });

    // The pushing decks' oscillator point lies in the centre point's band, so it starts from the
    // centre point's learned start once that has settled.
    std::future<Pushing> push;
    auto start_pushing = [&](const OscillatorPoint& centre) {
        std::string warm;
        try {
            warm = warm_start(centre.figures, codes.vctrl - centre.tank.vctrl);
        } catch (const std::exception& error) {
            std::cout << "the pushing decks' oscillator point starts from its operating point: " << error.what() << "\n";
        }
        push = std::async(std::launch::async, [&corner, warm] { return pushing(corner, 4e-12, 0, warm); });
    };
    auto tuning = tuning_runs(corner, codes.band, start_pushing);
    if (!push.valid()) throw std::logic_error("the pushing decks did not start");
    check_monotonic(tuning.table);
    write_tuning_table(corner.dir + "/tuning.txt", corner.name + ", tank model pinned to the settled points", tuning.table);
    auto lock = lock_point(tuning.table, reference_hz * divide_ratio, vco_window_centre, vco_grid_step);
    auto capacitance = vctrl_capacitance(corner, lock.band, lock.vctrl);

    std::vector<PumpCode> pumps;
    for (auto& run : pump_runs) pumps.push_back(run.get());
    auto spans = line.get();

    // pump at the lock vctrl
    const PumpCode& stored = pumps.front();
    std::vector<double> up_at_lock;
    for (const auto& pump : pumps) up_at_lock.push_back(window_value(pump.vctrl, pump.up, lock.vctrl));
    double per_code = current_per_code(pump_codes, up_at_lock);
    double up = window_value(stored.vctrl, stored.up, lock.vctrl);
    double down = window_value(stored.vctrl, stored.down, lock.vctrl);
    double offset = window_value(stored.vctrl, stored.idle, lock.vctrl);
    auto filter = filter_parts(stored.low_hz, stored.low_admittance, stored.high_hz, stored.high_admittance);

    std::cout << "model bench at " << corner.name << (corner.seed ? ", mismatch seed " + std::to_string(corner.seed) : ", no mismatch")
              << ", stored codes of " << codes.corner << " (band " << codes.band << ", Icp " << codes.icp << ", trim " << codes.trim
              << "), schematic\n";
    std::cout << "tuning table: settled points at band 0, 0.4 V, band " << codes.band << ", "
              << number(tuning.centre.tank.vctrl) << " V and band 7, 1.4 V with the divider, buffer and spine as load and vctrl on the filter, "
              << "and the drive run's capacitance through the tank model\n";
    for (const auto& row : tuning.table) {
        std::string band = "band" + std::to_string(row.band);
        print(band + "_low_hz", row.frequency.front());
        print(band + "_high_hz", row.frequency.back());
    }
    print("model_low_end_error_mhz", tuning.model.low_end_error * 1e-6);
    print("model_high_end_error_mhz", tuning.model.high_end_error * 1e-6);
    print("centre_point_vctrl_v", tuning.centre.tank.vctrl);
    print("centre_point_hz", tuning.centre.tank.frequency);
    print("low_end_cpu_s", tuning.low_end.cpu);
    print("centre_cpu_s", tuning.centre.cpu);
    print("high_end_cpu_s", tuning.high_end.cpu);
    print("drive_cpu_s", tuning.drive.cpu);
    print("tuning_cpu_s", tuning.cpu);

    std::cout << "lock point: 3.2 GHz in the band nearest it at 0.9 V, from the tuning table\n";
    print("lock_band", lock.band);
    print("lock_vctrl_v", lock.vctrl);
    print("kvco_mhz_per_v", lock.kvco * 1e-6);
    std::cout << "vctrl capacitance: the VCO's own share at the lock band and vctrl, AC at 2 MHz before the tank starts "
              << "(benches/loop/vco_cap.sp)\n";
    print("vctrl_cap_pf", capacitance.value * 1e12);
    print("vctrl_cap_cpu_s", capacitance.cpu);

    for (const auto& pump : pumps) {
        std::cout << "pump at code " << pump.code << ", vctrl held by a source (benches/loop/cp_table.sp)\n";
        std::string code = "code" + std::to_string(pump.code);
        for (std::size_t i = 0; i < pump.vctrl.size(); ++i) {
            std::string at = code + "_" + level_name(pump.vctrl[i]);
            print("up_ua_" + at, pump.up[i] * 1e6);
            print("down_ua_" + at, pump.down[i] * 1e6);
            print("leak_na_" + at, pump.idle[i] * 1e9);
        }
        auto ratio = down_over_up_range(pump.up, pump.down);
        print("down_over_up_least_" + code, ratio.least);
        print("down_over_up_greatest_" + code, ratio.greatest);
        print("pump_cpu_s_" + code, pump.cpu);
    }
    std::cout << "pump at the lock vctrl, interpolated over the window; the current per code is the up current's fit "
              << "through zero over the three codes\n";
    print("icp_up_ua", up * 1e6);
    print("icp_down_ua", down * 1e6);
    print("down_over_up", down / up);
    print("offset_current_na", offset * 1e9);
    print("icp_per_code_ua", per_code * 1e6);
    for (std::size_t i = 0; i < pumps.size(); ++i)
        print("up_per_code_ua_code" + std::to_string(pumps[i].code), up_at_lock[i] / pump_codes[i] * 1e6);

    std::cout << "filter alone on a small-signal source, admittance at " << number(stored.low_hz) << " and "
              << number(stored.high_hz) << " Hz (same run as the pump at code " << stored.code << ")\n";
    print("filter_r_ohm", filter.resistance);
    print("filter_cz_pf", filter.zero_capacitance * 1e12);
    print("filter_cp_pf", filter.shunt_capacitance * 1e12);
    double cp = filter.shunt_capacitance + capacitance.value + vctrl_wire;
    print("loop_cp_pf", cp * 1e12);

    std::cout << "line in trim mode with the PFD and pump as load, " << number(line_step_limit * 1e12)
              << " ps maximum step, pulse 1 of each run (benches/loop/line_step.sp); the runs beside the stored code "
              << "start from its operating point\n";
    for (const auto& span : spans) {
        std::string code = "_code" + std::to_string(span.code);
        print("span_ns" + code, span.span * 1e9);
        print("line_seeded" + code, span.seeded ? 1 : 0);
        print("line_cpu_s" + code, span.cpu);
    }
    double span_step = span_per_code(spans[0].span, spans[1].span, spans[2].span);
    print("span_per_code_ps", span_step * 1e12);

    ModelInputs inputs;
    inputs.fr = reference_hz;
    inputs.divide_ratio = divide_ratio;
    inputs.taps = tap_count;
    inputs.icp_per_code = per_code;
    inputs.down_over_up = down / up;
    inputs.offset_current = offset;
    inputs.resistance = filter.resistance;
    inputs.zero_capacitance = filter.zero_capacitance;
    inputs.shunt_capacitance = cp;
    inputs.kvco = lock.kvco;
    inputs.span = spans[1].span;
    inputs.span_code = codes.trim;
    inputs.span_per_code = span_step;
    std::string text = model_inputs_text(inputs);
    std::string path = corner.dir + "/model_inputs.txt";
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
    std::cout << "model inputs written to " << path << " and the tuning table to " << corner.dir << "/tuning.txt\n";

    // loop model on these figures alone
    double model_start = process_cpu_seconds();
    std::istringstream stream(text);
    auto measured = loop::parse_parameters(stream, path);
    std::vector<ModelLock> locks;
    for (double fr : model_references) locks.push_back(model_lock(measured, tuning.table, fr));
    const ModelLock* spur_lock = nullptr;
    for (const auto& lock : locks)
        if (lock.fr == spur_reference) spur_lock = &lock;
    if (!spur_lock) throw std::runtime_error("no model start-up at the spur runs' reference");
    auto spurs = model_spurs(*spur_lock, tuning.table);
    double model_cpu = process_cpu_seconds() - model_start;

    std::cout << "loop model on the inputs above: the logic's own start-up from reset with vctrl at 0 V on the tuning table, "
              << "then the linear view at its lock with half a reference period of sampling delay and the mean tap delay "
              << "of the line at the chosen trim code\n";
    std::vector<double> bandwidths, peakings;
    for (const auto& lock : locks) {
        std::string run = reference_name(lock.fr);
        std::cout << "start-up at a " << number(lock.fr * 1e-6) << " MHz reference (" << number(lock.fr * divide_ratio * 1e-9)
                  << " GHz)\n";
        print("model_band_" + run, lock.codes.band);
        print("model_icp_code_" + run, lock.codes.icp);
        print("model_trim_code_" + run, lock.codes.line);
        print("model_lock_cycle_" + run, lock.lock_cycle);
        print("model_lock_vctrl_v_" + run, lock.vctrl);
        print("model_kvco_mhz_per_v_" + run, lock.kvco * 1e-6);
        print("model_icp_ua_" + run, lock.icp * 1e6);
        print("model_bandwidth_mhz_" + run, lock.bandwidth * 1e-6);
        print("model_peaking_db_" + run, lock.peaking_db);
        bandwidths.push_back(lock.bandwidth);
        peakings.push_back(lock.peaking_db);
    }
    auto bandwidth = worst_in_range(bandwidths, bandwidth_low, bandwidth_high);
    auto peaking = worst_in_range(peakings, -INFINITY, peaking_limit_db);
    std::cout << "over 97.5 to 102.5 MHz: the bandwidth nearest either limit of 1.5 to 4.0 MHz, and the greatest peaking\n";
    print("bandwidth_mhz", bandwidth.worst * 1e-6);
    print("bandwidth_least_mhz", bandwidth.least * 1e-6);
    print("bandwidth_greatest_mhz", bandwidth.greatest * 1e-6);
    print("peaking_db", peaking.worst);

    std::cout << "reference spur at " << number(spur_reference * 1e-6) << " MHz on the codes of its start-up, one run in bypass and one "
              << "with the logic's PRBS taps, each from the band's lock vctrl and the static error, settled over "
              << spur_settle_cycles << " cycles (20 us, over 20 of the loop's slowest time constants) and read over the next "
              << spur_read_cycles << "; both counts are whole periods of the 127-cycle PRBS, so the tap sequence's own lines "
              << "leave nothing at fr\n";
    std::cout << "the pump's mismatch (down_over_up) and offset current come from this bench's schematic pump runs; no tap skew "
              << "is measured yet, so every skew is zero and the rejection is optimistic until the skews are measured\n";
    print("spur_lock_vctrl_v", spurs.vctrl);
    print("spur_static_error_ps", spurs.static_error * 1e12);
    print("pump_line_bypass_pa", spurs.current_off * 1e12);
    print("pump_line_randomized_pa", spurs.current_on * 1e12);
    print("reference_spur_bypass_dbc", spurs.spur_off_dbc);
    print("reference_spur_randomized_dbc", spurs.spur_on_dbc);
    print("spur_rejection_db", spurs.rejection_db);

    // supply ripple
    auto pushed = push.get();
    auto rippled = ripple.get();
    auto sensitivities = supply_sensitivities(pushed, rippled);
    std::cout << "supply pushing at the stored codes, 20 mV pp of ripple on each block's own supply through 0.2 ohm (benches/supply): "
              << "the oscillator's frequency and each path's delay regressed on the supply at the edge and on its quadrature; "
              << "the oscillator point at " << number(pushed.vctrl) << " V started from "
              << (pushed.point_warm ? "the tuning table's centre point" : "its operating point") << "\n";
    print("push_vco_mhz_per_v", pushed.vco.slope * 1e-6);
    print("push_buffer_ps_per_mv", pushed.buffer.slope * 1e9);
    print("push_divider_ps_per_mv", pushed.divider.slope * 1e9);
    print("push_reference_ps_per_mv", pushed.reference.slope * 1e9);
    print("push_reference_minus_divider_ps_per_mv", (pushed.reference.slope - pushed.divider.slope) * 1e9);
    print("push_vco_lag_deg", pushed.vco.lag);
    print("push_buffer_lag_deg", pushed.buffer.lag);
    print("push_point_warm_start", pushed.point_warm ? 1 : 0);
    print("push_point_attempts", pushed.point_attempts);
    print("push_point_cpu_s", pushed.point_cpu);
    print("push_vco_cpu_s", pushed.vco_cpu);
    print("push_buffer_cpu_s", pushed.buffer_cpu);
    print("push_sampled_cpu_s", pushed.sampled_cpu);
    print("push_cpu_s", pushed.point_cpu + pushed.vco_cpu + pushed.buffer_cpu + pushed.sampled_cpu);
    std::cout << "randomizer ripple deck: the tap skew at the PFD with " << number(rippled.ripple * 1e3)
              << " mV pp on the randomizer's supply, scaled to 20 mV pp, taps 3 and 7, at a " << number(rippled.step * 1e12)
              << " ps maximum step\n";
    double ripple_cpu = 0;
    for (const auto& run : rippled.runs) ripple_cpu += run.cpu_seconds;
    for (const auto& tap : rippled.taps)
        print("ripple_skew_pp_ps_" + reference_name(tap.frequency) + "_tap" + std::to_string(tap.tap), tap.peak_to_peak * 1e12);
    for (const auto& run : rippled.runs) print("ripple_deck_cpu_s_" + run.name, run.cpu_seconds);
    print("ripple_cpu_s", ripple_cpu);

    std::vector<ModelLock> by_reference(3);
    for (const auto& lock : locks) {
        if (lock.fr == 100e6) by_reference[0] = lock;
        if (lock.fr == 97.5e6) by_reference[1] = lock;
        if (lock.fr == 102.5e6) by_reference[2] = lock;
    }
    double sweep_start = process_cpu_seconds();
    auto sweep = loop::supply_sweep(supply_lock(by_reference[0], tuning.table), supply_lock(by_reference[1], tuning.table),
                                    supply_lock(by_reference[2], tuning.table), sensitivities);
    double sweep_cpu = process_cpu_seconds() - sweep_start;
    std::cout << "supply jitter: the loop model at each start-up's lock on the tuning table, 20 mV pp on the supply at 10 to 100 MHz "
              << "with the 100 MHz reference, at fr less the loop's peak frequency (at most 100 MHz) with 97.5 and 102.5 MHz, "
              << "and at 100 MHz with 102.5 MHz, output TIE pp, the larger of ripple phases 0 and 90 degrees; an estimate from "
              << "the pushing and ripple benches\n";
    for (const auto& point : sweep.points) {
        std::string name = reference_name(point.reference) + "_" + (point.peak_alias ? std::string("peak") : reference_name(point.frequency));
        if (point.peak_alias) print("supply_ripple_mhz_" + name, point.frequency * 1e-6);
        print("supply_jitter_ps_" + name, point.jitter_pp * 1e12);
    }
    print("supply_jitter_worst_ripple_mhz", sweep.worst.frequency * 1e-6);
    print("supply_jitter_worst_reference_mhz", sweep.worst.reference * 1e-6);
    print("supply_jitter_ps", sweep.worst.jitter_pp * 1e12);
    model_cpu += sweep_cpu;

    double spice_cpu = tuning.cpu + capacitance.cpu;
    for (const auto& pump : pumps) spice_cpu += pump.cpu;
    for (const auto& span : spans) spice_cpu += span.cpu;
    spice_cpu += pushed.point_cpu + pushed.vco_cpu + pushed.buffer_cpu + pushed.sampled_cpu + ripple_cpu;
    print("spice_cpu_minutes", spice_cpu / 60);
    print("model_cpu_s", model_cpu);
    print("cpu_minutes", (spice_cpu + model_cpu) / 60);
    return 0;
}

}  // namespace pll
