// The randomizer, PFD, pump and filter with the divider leading by 0 to 500 ps
#include <algorithm>
#include <cmath>
#include <fstream>
#include <future>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "lead_sweep.hpp"
#include "model_inputs.hpp"
#include "pair_charges.hpp"
#include "raw.hpp"
#include "run.hpp"
#include "skew.hpp"
#include "skew_deck.hpp"
#include "tap_skews.hpp"

namespace pll {
namespace {

constexpr double vctrl_wire = 15e-15;   // Cw_vctrl of pll_core
constexpr double start_vctrl = 0.9;     // the deck's preset
const std::string transient_note = "Transient op started";

struct SweepOptions {
    std::vector<int> leads{0, 50, 100, 150, 200, 250, 300, 350, 400, 450, 500};
    int runs = 4;
    double step = 20e-12;
    bool measure_only = false;
};

std::vector<int> parse_leads(const std::string& text) {
    std::vector<int> leads;
    std::stringstream list(text);
    std::string item;
    while (std::getline(list, item, ',')) {
        std::size_t used = 0;
        int lead = std::stoi(item, &used);
        if (used != item.size()) throw std::runtime_error("lead-sweep: --leads takes whole ps, as 0,50,100");
        leads.push_back(lead);
    }
    return leads;
}

struct PumpPoint {
    double up = 0, down = 0, cpu = 0;
    FilterCharge held;
};

// The pump at the deck's preset vctrl and the filter alone (benches/loop/cp_table.sp)
PumpPoint pump_point(const Corner& corner, int code, bool measure_only) {
    std::string folder = corner.dir + "/cp_table_code" + std::to_string(code);
    std::string log;
    PumpPoint point;
    if (measure_only) {
        log = read_text(folder + "/run.log");
        if (!clean_log(log)) throw std::runtime_error("an error or failed measurement in " + folder + " (see run.log)");
    } else {
        std::map<std::string, std::string> keys{
            {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"VDD", number(corner.vdd)},
            {"LEVELS", number(start_vctrl)}};
        code_bits(keys, "ICP", code, 5);
        auto result = checked_run(folder, fill_template(read_text(corner.root + "/benches/loop/cp_table.sp"), keys));
        log = result.log;
        point.cpu = result.cpu_seconds;
    }
    auto figures = printed_figures(log);
    if (figure(figures, "levels", folder) != 1 || std::fabs(figure(figures, "vctrl_v_0", folder) - start_vctrl) > 1e-6)
        throw std::runtime_error("cp_table.sp in " + folder + " ran at another vctrl");
    point.up = figure(figures, "icp_up_ua_0", folder) * 1e-6;
    point.down = figure(figures, "icp_dn_ua_0", folder) * 1e-6;
    if (!(point.up > 0) || !(point.down > 0)) throw std::runtime_error("no positive pump current in " + folder);
    auto filter = filter_parts(figure(figures, "f_low_hz", folder), {figure(figures, "y_low_re", folder), figure(figures, "y_low_im", folder)},
                               figure(figures, "f_high_hz", folder),
                               {figure(figures, "y_high_re", folder), figure(figures, "y_high_im", folder)});
    point.held = {filter.shunt_capacitance + tap_skew_vco_load + vctrl_wire, filter.zero_capacitance};
    return point;
}

struct SweepRun {
    TryOutcome outcome;
    std::string folder;
    Waveforms waves;
    std::vector<LeadPair> pairs;
};

void check_start_log(const std::string& folder, const std::string& log, bool transient, double cpu) {
    if (!transient && log.find(transient_note) != std::string::npos)
        throw FailedRun(folder + ": the operating point reached ngspice's transient start", cpu);
    if (!clean_log(log)) throw FailedRun("an error or failed measurement in " + folder + " (see run.log)", cpu);
}

// One run through the tap-skew runs' start tries, read as soon as it holds
SweepRun sweep_run(const Corner& corner, const std::map<std::string, std::string>& keys, const std::string& deck_template,
                   const SkewDeck& deck, const std::string& base, const FilterCharge& held, bool measure_only) {
    const auto& tries = skew_start_tries();
    const int first = first_skew_try(corner.name);
    SweepRun run;
    auto attempt = [&](int i) {
        std::string folder = base + tries[i].suffix;
        double cpu = 0;
        if (measure_only) {
            std::string log;
            try {
                log = read_text(folder + "/run.log");
            } catch (const std::exception& error) {
                throw FailedRun(error.what(), 0);
            }
            check_start_log(folder, log, tries[i].transient, 0);
        } else {
            auto filled = keys;
            filled["START"] = tries[i].options;
            filled["OPTRAN"] = tries[i].optran;
            auto result = run_ngspice(folder, fill_template(deck_template, filled), tries[i].transient ? "" : transient_note);
            cpu = result.cpu_seconds;
            check_start_log(folder, result.log, tries[i].transient, cpu);
            if (result.status != 0) throw FailedRun("ngspice failed in " + folder + " (see run.log)", cpu);
        }
        try {
            run.waves = read_raw(folder + "/lead_sweep.raw");
            check_line_span(read_bias(deck, run.waves, corner.vdd).span, reference_period);
        } catch (const std::exception& error) {
            throw FailedRun(folder + ": " + error.what(), cpu);
        }
        run.folder = folder;
        return cpu;
    };
    run.outcome = first_working_try(static_cast<int>(tries.size()) - first, [&](int i) { return attempt(i + first); });
    run.outcome.index += first;

    // a pair that cannot be read fails the run rather than sending it to its next try
    try {
        run.pairs = read_lead_pairs(deck, run.waves, held, corner.vdd, run.folder);
    } catch (const std::exception& error) {
        throw FailedRun(error.what(), run.outcome.cpu_seconds);
    }
    run.waves = Waveforms{};
    return run;
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

}  // namespace

int lead_sweep_bench(const std::vector<std::string>& arguments) {
    SweepOptions options;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--leads" && i + 1 < arguments.size()) {
            options.leads = parse_leads(arguments[++i]);
        } else if (arguments[i] == "--runs" && i + 1 < arguments.size()) {
            options.runs = std::stoi(arguments[++i]);
        } else if (arguments[i] == "--step" && i + 1 < arguments.size()) {
            options.step = std::stod(arguments[++i]) * 1e-12;
        } else if (arguments[i] == "--measure-only") {
            options.measure_only = true;
        } else {
            throw std::runtime_error("lead-sweep: unknown option " + arguments[i] +
                                     " (--leads PS,PS,..., --runs N, --step PS, --measure-only)");
        }
    }
    if (!(options.step >= 5e-12 && options.step <= 100e-12)) throw std::runtime_error("lead-sweep: a step of 5 to 100 ps");
    auto plans = plan_lead_sweep(options.leads, options.runs);

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "lead sweep at " << corner.name << ", seed " << corner.seed << ": icp code " << codes.icp << ", trim code " << codes.trim
              << (codes.corner == corner.name ? " (stored codes)" : " (the " + codes.corner + " codes)") << "\n";
    std::cout << "figures from the schematic: randomizer, PFD, pump and loop filter on transistors as benches/phase/tap_skew.sp "
                 "holds them, the divider leading the reference, each tap of both sets once at every lead\n";

    auto pump = pump_point(corner, codes.icp, options.measure_only);

    std::map<std::string, std::string> common{
        {"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"ROOT", corner.root},
        {"TMAX", number(options.step)}};
    code_bits(common, "ICP", codes.icp, 5);
    trim_bits(common, codes.trim);
    std::string deck_template = read_text(corner.root + "/benches/phase/lead_sweep.sp");

    // every run starts at once and waits for its own machine-wide slot
    std::vector<SkewDeck> decks;
    for (const auto& cycles : plans) decks.push_back(skew_deck(cycles));
    std::vector<std::future<SweepRun>> running;
    for (std::size_t r = 0; r < decks.size(); ++r) {
        auto keys = common;
        for (auto& [key, value] : skew_keys(decks[r], corner.vdd)) keys[key] = value;
        std::string base = corner.dir + "/lead_sweep_" + std::to_string(r);
        running.push_back(std::async(std::launch::async, sweep_run, std::cref(corner), keys, std::cref(deck_template),
                                     std::cref(decks[r]), base, pump.held, options.measure_only));
    }
    std::vector<SweepRun> runs;
    std::string failures;
    double cpu = pump.cpu;
    for (auto& run : running) {
        try {
            runs.push_back(run.get());
            cpu += runs.back().outcome.cpu_seconds;
        } catch (const FailedRun& error) {
            failures += std::string(failures.empty() ? "" : "; ") + error.what();
            cpu += error.cpu_seconds;
        }
    }
    if (!failures.empty())
        throw std::runtime_error(failures + " (" + number(cpu / 60) + " CPU minutes in all runs), so the sweep is not measured");

    std::vector<LeadPair> pairs;
    for (const auto& run : runs) pairs.insert(pairs.end(), run.pairs.begin(), run.pairs.end());
    auto summary = summarize_lead_sweep(pairs, options.leads);
    std::sort(pairs.begin(), pairs.end(), [](const LeadPair& a, const LeadPair& b) {
        return std::make_tuple(a.lead_ps, a.set, a.tap) < std::make_tuple(b.lead_ps, b.set, b.tap);
    });

    // the table, one pair a row
    auto due = [&](const LeadPair& pair) {
        double lead = pair.ref - pair.div;
        return lead > 0 ? -pump.down * lead : -pump.up * lead;
    };
    std::string table_path = corner.dir + "/lead_sweep.txt";
    std::ofstream table(table_path);
    table << "corner lead_ps lead_pins_ps set tap refr_ns spacing_ps charge_fc due_fc gap_ps merged ended end_to_divr_ps lost wrong\n";
    for (const auto& pair : pairs) {
        table << corner.name << " " << pair.lead_ps << " " << fixed((pair.ref - pair.div) * 1e12, 1) << " " << set_name(pair.set) << " "
              << pair.tap << " " << fixed((pair.refr - pair.ref) * 1e9, 3) << " " << fixed((pair.divr - pair.refr) * 1e12, 1) << " "
              << fixed(pair.charge * 1e15, 1) << " " << fixed(due(pair) * 1e15, 1) << " " << fixed(pair.gap * 1e12, 1) << " "
              << (pair.merged ? 1 : 0) << " " << (pair.ended ? 1 : 0) << " " << fixed((pair.divr - pair.window_end) * 1e12, 1) << " "
              << (pair.lost ? 1 : 0) << " " << (wrong_sign(pair) ? 1 : 0) << "\n";
    }
    table.close();
    if (!table) throw std::runtime_error("cannot write " + table_path);

    std::cout << "step_ps = " << options.step * 1e12 << "\n";
    std::cout << "icp_up_ua = " << pump.up * 1e6 << "\n";
    std::cout << "icp_down_ua = " << pump.down * 1e6 << "\n";
    std::cout << "held_vctrl_pf = " << pump.held.vctrl_capacitance * 1e12 << "\n";
    std::cout << "held_zero_pf = " << pump.held.zero_capacitance * 1e12 << "\n";
    for (std::size_t r = 0; r < runs.size(); ++r) {
        std::string leads;
        for (std::size_t i = r; i < options.leads.size(); i += runs.size()) leads += (leads.empty() ? "" : ", ") + std::to_string(options.leads[i]);
        std::cout << "run " << r << " (leads " << leads << " ps) found its operating point with "
                  << skew_start_tries()[runs[r].outcome.index].name << " (" << runs[r].folder << ")\n";
        for (const auto& failure : runs[r].outcome.failures) std::cout << "a try of run " << r << " failed: " << failure << "\n";
        if (!options.measure_only) std::cout << "cpu_minutes_run" << r << " = " << runs[r].outcome.cpu_seconds / 60 << "\n";
    }

    for (int lead : options.leads) {
        int wrong = 0, ended = 0, merged = 0, lost = 0;
        double low = 0, high = 0, lead_low = 0, lead_high = 0;
        bool first = true;
        for (const auto& pair : pairs) {
            if (pair.lead_ps != lead) continue;
            wrong += wrong_sign(pair) ? 1 : 0;
            ended += pair.ended ? 1 : 0;
            merged += pair.merged ? 1 : 0;
            lost += pair.lost ? 1 : 0;
            double pins = pair.ref - pair.div;
            low = first ? pair.charge : std::min(low, pair.charge);
            high = first ? pair.charge : std::max(high, pair.charge);
            lead_low = first ? pins : std::min(lead_low, pins);
            lead_high = first ? pins : std::max(lead_high, pins);
            first = false;
        }
        std::cout << "lead " << lead << " ps (" << fixed(lead_low * 1e12, 1) << " to " << fixed(lead_high * 1e12, 1)
                  << " ps at the pins): " << wrong << " of the wrong sign, " << ended << " ended at the window end, " << merged
                  << " merged at the tap, " << lost << " lost flags, charge " << fixed(low * 1e15, 1) << " to " << fixed(high * 1e15, 1)
                  << " fC\n";
    }
    std::cout << "table: " << table_path << "\n";
    std::cout << "pairs = " << summary.pairs << "\n";
    std::cout << "judged_pairs = " << summary.judged << "\n";
    std::cout << "wrong_sign_pairs = " << summary.wrong << "\n";
    if (summary.wrong > 0) {
        std::cout << "least_wrong_sign_lead_ps = " << summary.least_wrong_lead << "\n";
        std::cout << "wrong_sign_charge_fc_low = " << summary.wrong_low * 1e15 << "\n";
        std::cout << "wrong_sign_charge_fc_high = " << summary.wrong_high * 1e15 << "\n";
    } else {
        std::cout << "no pair pumped the wrong way at any lead\n";
    }
    if (summary.judged > summary.wrong) {
        std::cout << "right_sign_charge_fc_low = " << summary.right_low * 1e15 << "\n";
        std::cout << "right_sign_charge_fc_high = " << summary.right_high * 1e15 << "\n";
    }
    std::cout << "ended_pairs = " << summary.ended << "\n";
    if (summary.ended > 0) std::cout << "least_ended_lead_ps = " << summary.least_ended_lead << "\n";
    std::cout << "lost_flags = " << summary.lost << "\n";
    if (!options.measure_only) std::cout << "cpu_minutes = " << cpu / 60 << "\n";
    if (summary.wrong > 0) {
        std::cout << summary.wrong << " randomized pairs pumped the wrong way with the divider ahead\n";
        return 1;
    }
    return 0;
}

}  // namespace pll
