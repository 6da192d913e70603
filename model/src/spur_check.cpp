// The composed reference line of a mismatch sample against a direct run of consecutive PRBS cycles
#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "model_inputs.hpp"
#include "pair_charges.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"
#include "skew_deck.hpp"
#include "spectrum.hpp"
#include "tap_skews.hpp"

namespace pll {
namespace {

constexpr double reference_hz = 100e6;
constexpr double vctrl_wire = 15e-15;   // Cw_vctrl of pll_core
constexpr double start_vctrl = 0.9;     // the deck's preset
constexpr double agreement_db = 2;
const std::string transient_note = "Transient op started";

struct DirectRun {
    std::string folder;
    Waveforms waves;
    double cpu = 0;
};

// The tap-skew deck through `cycles` PRBS cycles, with the skew runs' tries in the same order
DirectRun direct_run(const Corner& corner, const StoredCodes& codes, const SkewDeck& deck, double step) {
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root}};
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, codes.trim);
    for (auto& [key, value] : skew_keys(deck, corner.vdd)) keys[key] = value;
    keys["TMAX"] = number(step);
    std::string deck_template = read_text(corner.root + "/benches/phase/tap_skew.sp");

    DirectRun run;
    const auto& tries = skew_start_tries();
    auto attempt = [&](int i) {
        std::string folder = corner.dir + "/prbs_run" + tries[i].suffix;
        keys["START"] = tries[i].options;
        keys["OPTRAN"] = tries[i].optran;
        auto result = run_ngspice(folder, fill_template(deck_template, keys), tries[i].transient ? "" : transient_note);
        if (!tries[i].transient && result.log.find(transient_note) != std::string::npos)
            throw FailedRun(folder + ": the operating point reached ngspice's transient start", result.cpu_seconds);
        if (result.status != 0 || !clean_log(result.log))
            throw FailedRun("ngspice failed or logged an error in " + folder + " (see run.log)", result.cpu_seconds);
        try {
            run.waves = read_raw(folder + "/tap_skew.raw");
            check_line_span(read_bias(deck, run.waves, corner.vdd).span, reference_period);
        } catch (const std::exception& error) {
            throw FailedRun(folder + ": " + error.what(), result.cpu_seconds);
        }
        run.folder = folder;
        return result.cpu_seconds;
    };
    auto outcome = first_working_try(static_cast<int>(tries.size()), attempt);
    for (const auto& failure : outcome.failures) std::cout << "a try of the PRBS run failed: " << failure << "\n";
    run.cpu = outcome.cpu_seconds;
    return run;
}

}  // namespace

int spur_check_bench(const std::vector<std::string>& arguments) {
    std::string sample_folder;
    std::size_t cycles = 24;
    double step = TapSkewOptions{}.step;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--sample" && i + 1 < arguments.size()) {
            sample_folder = arguments[++i];
        } else if (arguments[i] == "--cycles" && i + 1 < arguments.size()) {
            cycles = static_cast<std::size_t>(std::stoul(arguments[++i]));
        } else {
            throw std::runtime_error("spur-check: unknown option " + arguments[i] + " (--sample FOLDER, --cycles N)");
        }
    }
    if (sample_folder.empty()) throw std::runtime_error("spur-check needs --sample, the model bench's run folder of this sample");
    if (cycles < 8 || cycles > 254) throw std::runtime_error("spur-check: 8 to 254 cycles");

    // The sample's own runs must have the same header, so the same corner and mismatch seed.
    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    if (read_text(sample_folder + "/header.spice") != read_text(corner.header))
        throw std::runtime_error(sample_folder + " holds a run of another corner or seed");
    Corner sample = corner;
    sample.dir = sample_folder;

    // pairs of the sample's tap-skew runs, measured again
    TapSkewOptions options;
    options.measure_only = true;
    auto skews = tap_skews(sample, codes, options);
    std::string pump_folder = sample_folder + "/cp_table_code" + std::to_string(codes.icp);
    auto figures = printed_figures(read_text(pump_folder + "/run.log"));
    auto filter = filter_parts(figure(figures, "f_low_hz", pump_folder),
                               {figure(figures, "y_low_re", pump_folder), figure(figures, "y_low_im", pump_folder)},
                               figure(figures, "f_high_hz", pump_folder),
                               {figure(figures, "y_high_re", pump_folder), figure(figures, "y_high_im", pump_folder)});
    std::vector<double> levels, up, down;
    for (int i = 0; i < static_cast<int>(figure(figures, "levels", pump_folder)); ++i) {
        std::string index = std::to_string(i);
        levels.push_back(figure(figures, "vctrl_v_" + index, pump_folder));
        up.push_back(figure(figures, "icp_up_ua_" + index, pump_folder) * 1e-6);
        down.push_back(figure(figures, "icp_dn_ua_" + index, pump_folder) * 1e-6);
    }
    PumpCurrents pump{window_value(levels, up, start_vctrl), window_value(levels, down, start_vctrl)};
    FilterCharge held{filter.shunt_capacitance + tap_skew_vco_load + vctrl_wire, filter.zero_capacitance};
    auto pairs = pair_charges(skews, options, corner.vdd, held, reference_hz);

    // the PRBS from its seed, the set alternating as the randomizer serves it
    auto taps = prbs_taps(prbs_seed, cycles);
    std::vector<SkewCycle> measured;
    for (int tap : taps) measured.push_back({0, tap, true});
    auto deck = skew_deck(measured);
    std::cout << "spur check at " << corner.name << ", seed " << corner.seed << ": the first " << cycles
              << " PRBS cycles through the randomizer, PFD, pump and filter in one run, against the same cycles composed "
              << "from the pairs of " << sample_folder << "\n";
    auto run = direct_run(corner, codes, deck, step);
    const auto& t = run.waves.get("time");
    auto direct_pairs = read_pairs(deck, run.waves, run.folder, corner.vdd);
    double span = read_bias(deck, run.waves, corner.vdd).span;

    std::vector<std::pair<int, int>> served;
    for (const auto& pair : direct_pairs) served.push_back({pair.cycle.tap, pair.set});
    for (std::size_t m = 1; m < served.size(); ++m)
        if (served[m].second == served[m - 1].second)
            throw std::runtime_error("the PRBS run's cycles " + std::to_string(m) + " and " + std::to_string(m + 1) +
                                     " were served by the same set");

    // Whole periods from halfway between the warm-up pair and the first measured one, so every
    // cycle's correction falls inside and the reference edges fall at whole periods of the origin.
    std::vector<double> held_charge(t.size());
    const auto& vctrl = run.waves.get("v(vctrl)");
    const auto& zero = run.waves.get("v(xcore.xlpf.zero)");
    for (std::size_t i = 0; i < t.size(); ++i) held_charge[i] = held.vctrl_capacitance * vctrl[i] + held.zero_capacitance * zero[i];
    auto refr_edges = crossings(t, run.waves.get("v(xcore.refr)"), 0.5 * corner.vdd, Edge::rising);
    double first = direct_pairs.front().refr, from = first - pair_reach;
    for (double edge : refr_edges)
        if (edge < first - 1e-12) from = std::max(from, 0.5 * (edge + first));
    double to = from + static_cast<double>(cycles) / reference_hz;
    auto direct = pair_line(t, held_charge, from, to, direct_pairs.front().ref, reference_hz);
    double direct_amplitude = 2 * std::abs(direct.coefficient) * reference_hz / static_cast<double>(cycles);

    auto composed = compose_line(pairs, served, span, pump, reference_hz, false);
    auto nulled = compose_line(pairs, served, span, pump, reference_hz, true);

    std::cout << "prbs_run_cycles = " << cycles << "\n";
    std::cout << "prbs_run_first_set = " << served.front().second << "\n";
    std::cout << "prbs_run_span_ns = " << span * 1e9 << "\n";
    std::cout << "prbs_run_charge_fc = " << direct.charge * 1e15 << "\n";
    std::cout << "composed_charge_fc = " << composed.mean_charge * static_cast<double>(cycles) * 1e15 << "\n";
    std::cout << "icp_fr_direct_na = " << direct_amplitude * 1e9 << "\n";
    std::cout << "icp_fr_composed_na = " << composed.amplitude * 1e9 << "\n";
    std::cout << "icp_fr_composed_nulled_na = " << nulled.amplitude * 1e9 << "\n";
    double difference = 20 * std::log10(direct_amplitude / composed.amplitude);
    std::cout << "direct_less_composed_db = " << difference << "\n";
    std::cout << "prbs_run_cpu_s = " << run.cpu << "\n";
    if (!std::isfinite(difference) || std::fabs(difference) > agreement_db) {
        std::cout << "the composition misses the direct run by more than " << agreement_db << " dB\n";
        return 1;
    }
    return 0;
}

}  // namespace pll
