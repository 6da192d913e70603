#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>

#include "logic.hpp"
#include "simulator.hpp"

namespace pll::loop {

namespace {

// Register map of pll_ctrl
constexpr int address_status = 0;
constexpr int address_codes = 3;
constexpr int address_trim = 4;
constexpr int address_events = 6;
constexpr int address_lost_count = 7;

enum State { idle = 0, bias_wait = 1, trim = 2, band_search = 3, icp_calibration = 4, acquire = 5, locked = 6 };

const char* state_name(int state) {
    static const char* names[] = {"idle", "bias wait", "trim", "band search", "icp calibration", "acquire", "locked"};
    return state >= 0 && state <= 6 ? names[state] : "unknown";
}

constexpr int band_count = 8;
constexpr int icp_code_low = 8, icp_code_high = 31, icp_code_reset = 20;
constexpr long held_after_lock = 100;

// The registers as the port reads them before a reference edge
struct PortSample {
    int status = 0, codes = 0, trim = 0, events = 0, lost_count = 0;

    bool lock() const { return status & 1; }
    bool rnd_en() const { return (status >> 1) & 1; }
    int state() const { return (status >> 2) & 0xf; }
    bool band_fail() const { return (status >> 6) & 1; }
    bool trim_fail() const { return (status >> 7) & 1; }
    bool locked_randomized() const { return lock() && rnd_en(); }
    int band() const { return codes & 7; }
    int icp() const { return codes >> 3; }
    bool lost_seen() const { return events & 1; }
    bool early_seen() const { return (events >> 1) & 1; }
    bool lock_lost() const { return (events >> 2) & 1; }
    int restarts() const { return (events >> 3) & 3; }
};

struct PortWrite {
    long cycle = 0;
    int address = 0, value = 0;
};

struct LoggedRun {
    StartupResult result;
    std::vector<PortSample> port;   // one a recorded cycle
};

LoggedRun run_logged(const Parameters& p, const std::vector<BandCurve>& table, StartupRun run,
                     std::vector<PortWrite> writes = {}) {
    std::sort(writes.begin(), writes.end(), [](const PortWrite& a, const PortWrite& b) { return a.cycle < b.cycle; });
    for (std::size_t i = 1; i < writes.size(); ++i)
        if (writes[i].cycle == writes[i - 1].cycle) throw std::logic_error("logic bench: two writes in one cycle");

    LoggedRun logged;
    std::size_t next = 0;
    run.port = [&](long cycle, Logic& logic) {
        PortSample sample;
        sample.status = logic.read(address_status);
        sample.codes = logic.read(address_codes);
        sample.trim = logic.read(address_trim);
        sample.events = logic.read(address_events);
        sample.lost_count = logic.read(address_lost_count);
        if (static_cast<long>(logged.port.size()) != cycle) throw std::logic_error("logic bench: port samples out of step");
        logged.port.push_back(sample);
        while (next < writes.size() && writes[next].cycle <= cycle) {
            if (writes[next].cycle == cycle) logic.write(writes[next].address, writes[next].value);
            ++next;
        }
    };
    logged.result = run_startup(p, table, run);
    logged.port.resize(std::min(logged.port.size(), logged.result.cycles.size()));
    if (logged.port.empty()) throw std::runtime_error("logic bench: the run recorded no cycle");
    return logged;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

void add_reason(std::string& reasons, const std::string& reason) {
    if (!reasons.empty()) reasons += "; ";
    reasons += reason;
}

// First cycle of the closing stretch with lock and rnd_en high, -1 when the run ends without them
long closing_lock(const std::vector<PortSample>& port) {
    if (!port.back().locked_randomized()) return -1;
    long cycle = static_cast<long>(port.size()) - 1;
    while (cycle > 0 && port[cycle - 1].locked_randomized()) --cycle;
    return cycle;
}

double mean_vctrl(const std::vector<CycleRecord>& cycles, long from) {
    double sum = 0;
    for (std::size_t i = from; i < cycles.size(); ++i) sum += cycles[i].vctrl;
    return sum / static_cast<double>(cycles.size() - from);
}

std::string end_state(const PortSample& sample) {
    return format("state %s, band %d, icp %d, band_fail %d, trim_fail %d", state_name(sample.state()), sample.band(),
                  sample.icp(), sample.band_fail() ? 1 : 0, sample.trim_fail() ? 1 : 0);
}

// A start from reset: lock with rnd_en held to the end, the band's vctrl inside the limits, no flag
// and no event. Returns the reasons of a failure, empty on a pass.
std::string check_start(const LoggedRun& run, const BenchLimits& limits, long* lock_cycle = nullptr) {
    const auto& port = run.port;
    long cycle = closing_lock(port);
    if (cycle < 0) return format("no lock with rnd_en in %zu cycles (%s)", port.size(), end_state(port.back()).c_str());
    if (lock_cycle) *lock_cycle = cycle;

    std::string reasons;
    long held = static_cast<long>(port.size()) - cycle;
    if (held < held_after_lock) add_reason(reasons, format("lock held %ld cycles, under %ld", held, held_after_lock));
    double vctrl = mean_vctrl(run.result.cycles, cycle);
    if (vctrl < limits.vctrl_low || vctrl > limits.vctrl_high)
        add_reason(reasons, format("vctrl at lock %.3f V in band %d, outside %.2f to %.2f V", vctrl, port.back().band(),
                                   limits.vctrl_low, limits.vctrl_high));
    bool band_fail = false, trim_fail = false;
    for (const auto& sample : port) {
        band_fail |= sample.band_fail();
        trim_fail |= sample.trim_fail();
    }
    if (band_fail) add_reason(reasons, "band_fail raised");
    if (trim_fail) add_reason(reasons, "trim_fail raised");
    if (port.back().events != 0) add_reason(reasons, format("events register reads 0x%02x", port.back().events));
    return reasons;
}

// Eight bands at kvco about band 4 at centre and 0.9 V, band_step apart, points every 0.1 V
std::vector<BandCurve> linear_table(double centre, double band_step, double kvco) {
    std::vector<BandCurve> table;
    for (int band = 0; band < band_count; ++band) {
        BandCurve curve;
        curve.band = band;
        for (int i = 0; i <= 18; ++i) {
            double v = 0.1 * i;
            curve.vctrl.push_back(v);
            curve.frequency.push_back(centre + (band - 4) * band_step + kvco * (v - 0.9));
        }
        table.push_back(curve);
    }
    return table;
}

std::vector<BandCurve> scaled_table(std::vector<BandCurve> table, double factor) {
    for (auto& curve : table)
        for (auto& frequency : curve.frequency) frequency *= factor;
    return table;
}

const std::vector<BandCurve>& table_of(const BenchInputs& inputs, const std::string& corner) {
    auto found = inputs.tables.find(corner);
    if (found == inputs.tables.end()) throw std::runtime_error("no tuning table for " + corner);
    return found->second;
}

StartupRun from_reset(long max_cycles) {
    StartupRun run;
    run.start.vctrl = run.start.vctrl_zero = 0;
    run.start.phase_error = 3e-9;
    run.max_cycles = max_cycles;
    run.cycles_after_lock = 2 * held_after_lock;
    return run;
}

// Normal start at 100 MHz on a corner's table
std::string start_case(const BenchInputs& inputs, const std::string& corner) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    return check_start(run_logged(p, table_of(inputs, corner), from_reset(40000)), inputs.limits);
}

// The target N fr from band 4's frequency at 0.9 V to band 5's in 5 MHz steps
std::string band_sweep_case(const BenchInputs& inputs) {
    const auto& table = table_of(inputs, "tt");
    auto p = inputs.parameters;
    const double step = 5e6;
    double first = step * std::floor(vco_frequency(p, table, 4, 0.9) / step);
    double last = step * std::ceil(vco_frequency(p, table, 5, 0.9) / step);

    std::string reasons;
    std::vector<int> bands;
    int steps = static_cast<int>(std::lround((last - first) / step));
    for (int k = 0; k <= steps; ++k) {
        double target = first + k * step;
        p.fr = target / p.N;
        auto run = run_logged(p, table, from_reset(40000));
        std::string failure = check_start(run, inputs.limits);
        if (!failure.empty()) add_reason(reasons, format("%.3f GHz: ", target * 1e-9) + failure);
        bands.push_back(run.port.back().band());
    }
    if (std::find(bands.begin(), bands.end(), 4) == bands.end() || std::find(bands.begin(), bands.end(), 5) == bands.end())
        add_reason(reasons, "the sweep did not move the logic from band 4 to band 5");
    return reasons;
}

// band_fail after the third return from acquisition, with no lock on the way
std::string check_unreachable(const LoggedRun& run, int band) {
    const auto& port = run.port;
    std::string reasons;
    long rise = -1;
    for (std::size_t i = 1; i < port.size(); ++i)
        if (port[i].band_fail() && !port[i - 1].band_fail()) {
            rise = static_cast<long>(i);
            break;
        }
    if (rise < 0) return format("no band_fail in %zu cycles (%s)", port.size(), end_state(port.back()).c_str());
    if (port[rise - 1].state() != acquire)
        add_reason(reasons, format("band_fail rose in %s, not on an acquisition timeout", state_name(port[rise - 1].state())));
    if (port.back().restarts() != 3) add_reason(reasons, format("band restarts read %d, not 3", port.back().restarts()));
    if (port.back().band() != band) add_reason(reasons, format("band %d in use, not %d", port.back().band(), band));
    for (const auto& sample : port)
        if (sample.lock()) {
            add_reason(reasons, "lock was raised");
            break;
        }
    return reasons;
}

// A reference of 120 MHz puts N fr above the top band at vdd
std::string band_sweep_unreachable_case(const BenchInputs& inputs) {
    const auto& table = table_of(inputs, "tt");
    auto p = inputs.parameters;
    p.fr = 120e6;
    double reach = vco_frequency(p, table, band_count - 1, p.vdd);
    if (reach >= p.N * p.fr) return format("band 7 reaches %.3f GHz at vdd, the target is no test", reach * 1e-9);
    return check_unreachable(run_logged(p, table, from_reset(70000)), band_count - 1);
}

// Every band of the tt table 20% fast, so band 0 at 0 V lies above N fr
std::string band_fail_case(const BenchInputs& inputs) {
    auto table = scaled_table(table_of(inputs, "tt"), 1.2);
    auto p = inputs.parameters;
    p.fr = 100e6;
    double floor = vco_frequency(p, table, 0, 0);
    if (floor <= p.N * p.fr) return format("band 0 reaches %.3f GHz at 0 V, the target is no test", floor * 1e-9);
    return check_unreachable(run_logged(p, table, from_reset(70000)), 0);
}

// A line 5 ns long at code 64, so no code reaches the 10 ns period
std::string trim_fail_case(const BenchInputs& inputs) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    p.span = 5e-9;
    if (p.span_at(0) >= p.period()) return "the line reaches the period at code 0, the case is no test";
    auto run = run_logged(p, table_of(inputs, "tt"), from_reset(3000));
    const auto& port = run.port;
    for (std::size_t i = 1; i < port.size(); ++i)
        if (port[i].trim_fail() && !port[i - 1].trim_fail()) {
            std::string reasons;
            if (port[i - 1].state() != trim) add_reason(reasons, format("trim_fail rose in %s", state_name(port[i - 1].state())));
            if (port[i].trim != 0) add_reason(reasons, format("line code %d at trim_fail, not 0", port[i].trim));
            return reasons;
        }
    return format("no trim_fail in %zu cycles, line code %d (%s)", port.size(), port.back().trim, end_state(port.back()).c_str());
}

// Flat bands, band 4 on the target, so the counts at 0.6 V and 1.2 V are equal
std::string icp_fail_case(const BenchInputs& inputs) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    auto table = linear_table(p.N * p.fr, 70e6, 0);
    auto run = run_logged(p, table, from_reset(15000));
    const auto& port = run.port;
    for (std::size_t i = 1; i < port.size(); ++i)
        if (port[i].band_fail() && !port[i - 1].band_fail()) {
            std::string reasons;
            if (port[i - 1].state() != icp_calibration || port[i].state() != acquire)
                add_reason(reasons, format("band_fail rose from %s to %s, not at the end of Icp calibration",
                                           state_name(port[i - 1].state()), state_name(port[i].state())));
            if (port[i].icp() != icp_code_reset)
                add_reason(reasons, format("icp code %d written, not left at %d", port[i].icp(), icp_code_reset));
            return reasons;
        }
    return format("no band_fail in %zu cycles (%s)", port.size(), end_state(port.back()).c_str());
}

// Linear bands at kvco. The loop is phase locked in the bias wait, so the start phase is lost
// before calibration. We set the divider's phase against the reference at 8 values instead, by a
// reference step in the settling time ahead of the first Icp count.
std::string icp_kvco_case(const BenchInputs& inputs, double kvco) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    auto table = linear_table(p.N * p.fr + 20e6, 70e6, kvco);
    const auto& limits = inputs.limits;
    double ideal = limits.product_target / (kvco * p.icp_per_code);

    auto base = from_reset(30000);
    base.start.vctrl = base.start.vctrl_zero = 0.9;
    auto first = run_logged(p, table, base);
    long entry = -1;
    for (std::size_t i = 0; i < first.port.size() && entry < 0; ++i)
        if (first.port[i].state() == icp_calibration) entry = static_cast<long>(i);
    if (entry < 0) return "no Icp calibration (" + end_state(first.port.back()) + ")";

    std::string reasons;
    for (int phase = 0; phase < 8; ++phase) {
        auto run = base;
        double shift = (phase - 3.5) * p.period() / 8;
        run.reference_steps.push_back({entry + 4, shift});
        auto logged = run_logged(p, table, run);
        const auto& port = logged.port;
        std::string where = format("step %+.3f ns: ", shift * 1e9);

        long done = -1;
        for (std::size_t i = entry + 1; i < port.size() && done < 0; ++i)
            if (port[i - 1].state() == icp_calibration && port[i].state() == acquire) done = static_cast<long>(i);
        if (port.size() <= static_cast<std::size_t>(entry + 4) || port[entry + 4].state() != icp_calibration) {
            add_reason(reasons, where + "the step missed the Icp calibration");
            continue;
        }
        if (done < 0) {
            add_reason(reasons, where + "calibration did not end (" + end_state(port.back()) + ")");
            continue;
        }
        int code = port[done].icp();
        double product = code * p.icp_per_code * kvco;
        double error = product / limits.product_target - 1;
        if (ideal >= icp_code_low && ideal <= icp_code_high) {
            if (std::fabs(error) > limits.product_tolerance)
                add_reason(reasons, where + format("icp code %d, Icp x Kvco %+.1f %% off its target", code, 100 * error));
        } else {
            int clamp = ideal < icp_code_low ? icp_code_low : icp_code_high;
            if (code != clamp) add_reason(reasons, where + format("icp code %d, not the range's end %d", code, clamp));
        }
        std::string start = check_start(logged, limits);
        if (!start.empty()) add_reason(reasons, where + start);
    }
    return reasons;
}

// A 1 ns reference phase step 200 cycles into lock
std::string lock_loss_case(const BenchInputs& inputs) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    const auto& table = table_of(inputs, "tt");
    long lock = -1;
    std::string first = check_start(run_logged(p, table, from_reset(40000)), inputs.limits, &lock);
    if (!first.empty()) return "before the step: " + first;

    long step = lock + 200;
    auto run = from_reset(step + 4000);
    run.cycles_after_lock = step + 4000;
    run.reference_steps.push_back({step, 1e-9});
    auto logged = run_logged(p, table, run);
    const auto& port = logged.port;
    if (static_cast<long>(port.size()) <= step) return format("the run ended at cycle %zu, before the step", port.size());

    std::string reasons;
    for (long i = lock; i < step; ++i)
        if (!port[i].locked_randomized()) {
            add_reason(reasons, format("lock or rnd_en low at cycle %ld, before the step", i));
            break;
        }

    long drop = -1;
    for (long i = step; i < static_cast<long>(port.size()) && drop < 0; ++i)
        if (port[i].state() != locked) drop = i;
    if (drop < 0) return reasons.empty() ? "lock held through the step" : reasons + "; lock held through the step";
    if (port[drop].state() != acquire) add_reason(reasons, format("left lock for %s", state_name(port[drop].state())));
    if (drop - step > 20) add_reason(reasons, format("left lock %ld cycles after the step", drop - step));

    for (long i = drop; i < static_cast<long>(port.size()); ++i) {
        const auto& sample = port[i];
        if (sample.state() == acquire && (sample.rnd_en() || sample.lock())) {
            add_reason(reasons, format("rnd_en or lock high in acquisition at cycle %ld", i));
            break;
        }
        if (sample.state() != acquire && sample.state() != locked) {
            add_reason(reasons, format("went to %s at cycle %ld", state_name(sample.state()), i));
            break;
        }
    }

    long relock = closing_lock(port);
    if (relock < drop)
        add_reason(reasons, format("no lock with rnd_en again in %ld cycles (%s)", static_cast<long>(port.size()) - drop,
                                   end_state(port.back()).c_str()));
    else if (static_cast<long>(port.size()) - relock < held_after_lock)
        add_reason(reasons, format("relock held only %ld cycles", static_cast<long>(port.size()) - relock));
    if (!port.back().lock_lost()) add_reason(reasons, "events register shows no lock lost");
    if (port.back().restarts() != 0) add_reason(reasons, format("band restarts read %d", port.back().restarts()));
    if (port.back().band_fail() || port.back().trim_fail()) add_reason(reasons, "a flag was raised");
    return reasons;
}

// Two lost pulses in lock, read and then cleared through the port
std::string lost_pulse_case(const BenchInputs& inputs) {
    auto p = inputs.parameters;
    p.fr = 100e6;
    const auto& table = table_of(inputs, "tt");
    long lock = -1;
    std::string first = check_start(run_logged(p, table, from_reset(40000)), inputs.limits, &lock);
    if (!first.empty()) return "before the pulses: " + first;

    long pulse = lock + 50, clear = lock + 200, end = lock + 400;
    auto run = from_reset(end);
    run.cycles_after_lock = end;
    run.lost_cycles = {pulse, pulse + 10};
    auto logged = run_logged(p, table, run, {{clear, address_events, 0x01}, {clear + 1, address_lost_count, 0}});
    const auto& port = logged.port;
    if (static_cast<long>(port.size()) != end) return format("the run ended at cycle %zu, not %ld", port.size(), end);

    std::string reasons;
    for (long i = lock; i < end; ++i)
        if (!port[i].locked_randomized()) {
            add_reason(reasons, format("lock or rnd_en low at cycle %ld", i));
            break;
        }
    const auto& before = port[pulse - 1];
    if (before.lost_count != 0 || before.lost_seen()) add_reason(reasons, "lost count or lost seen set before the pulses");
    const auto& counted = port[clear - 1];
    if (counted.lost_count != 2) add_reason(reasons, format("lost_count reads %d after two pulses", counted.lost_count));
    if (!counted.lost_seen()) add_reason(reasons, "lost seen not held 140 cycles after the pulses");
    if (counted.events != 0x01) add_reason(reasons, format("events register reads 0x%02x, not 0x01", counted.events));
    const auto& cleared = port[clear + 3];
    if (cleared.lost_count != 0 || cleared.lost_seen())
        add_reason(reasons, format("after clearing, lost_count %d and lost seen %d", cleared.lost_count, cleared.lost_seen() ? 1 : 0));
    return reasons;
}

const std::vector<double> kvco_points = {100e6, 110e6, 120e6, 130e6, 140e6, 150e6, 160e6, 170e6, 180e6, 190e6, 200e6, 210e6, 220e6};

struct Case {
    std::string name;
    std::function<std::string(const BenchInputs&)> run;
};

std::vector<Case> cases() {
    std::vector<Case> list;
    for (const char* corner : {"tt", "ss", "ff"})
        list.push_back({std::string("start_") + corner, [corner](const BenchInputs& in) { return start_case(in, corner); }});
    list.push_back({"band_sweep_tt", band_sweep_case});
    list.push_back({"band_sweep_unreachable", band_sweep_unreachable_case});
    for (double kvco : kvco_points)
        list.push_back({format("icp_kvco_%.0f", kvco * 1e-6), [kvco](const BenchInputs& in) { return icp_kvco_case(in, kvco); }});
    list.push_back({"trim_fail_short_line", trim_fail_case});
    list.push_back({"band_fail_fast_vco", band_fail_case});
    list.push_back({"icp_fail_flat_vco", icp_fail_case});
    list.push_back({"lock_loss_recovery", lock_loss_case});
    list.push_back({"lost_pulse", lost_pulse_case});
    return list;
}

}  // namespace

std::vector<std::string> logic_bench_cases() {
    std::vector<std::string> names;
    for (const auto& entry : cases()) names.push_back(entry.name);
    return names;
}

std::vector<CaseResult> run_logic_bench(const BenchInputs& inputs, const std::vector<std::string>& names) {
    auto all = cases();
    for (const auto& name : names)
        if (std::none_of(all.begin(), all.end(), [&](const Case& entry) { return entry.name == name; }))
            throw std::invalid_argument("no logic bench case " + name);

    std::vector<CaseResult> results;
    for (const auto& entry : all) {
        if (!names.empty() && std::find(names.begin(), names.end(), entry.name) == names.end()) continue;
        CaseResult result;
        result.name = entry.name;
        try {
            result.reason = entry.run(inputs);
        } catch (const std::exception& error) {
            result.reason = std::string("error: ") + error.what();
        }
        result.passed = result.reason.empty();
        results.push_back(result);
    }
    return results;
}

int logic_bench_main(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err) {
    const char* usage = "usage: pllmodel-logic PARAMETERS TT_TABLE SS_TABLE FF_TABLE [--case NAME]...\n"
                        "       pllmodel-logic --list\n";
    if (arguments.size() == 1 && arguments[0] == "--list") {
        for (const auto& name : logic_bench_cases()) out << name << "\n";
        return 0;
    }
    std::vector<std::string> files, names;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--case") {
            if (i + 1 >= arguments.size()) {
                err << usage;
                return 2;
            }
            names.push_back(arguments[++i]);
        } else if (arguments[i].rfind("--", 0) == 0) {
            err << usage;
            return 2;
        } else {
            files.push_back(arguments[i]);
        }
    }
    if (files.size() != 4) {
        err << usage;
        return 2;
    }
    auto known = logic_bench_cases();
    for (const auto& name : names)
        if (std::find(known.begin(), known.end(), name) == known.end()) {
            err << "pllmodel-logic: no case " << name << "\n";
            return 2;
        }

    BenchInputs inputs;
    try {
        inputs.parameters = read_parameters(files[0]);
        inputs.tables["tt"] = read_tuning_table(files[1]);
        inputs.tables["ss"] = read_tuning_table(files[2]);
        inputs.tables["ff"] = read_tuning_table(files[3]);
    } catch (const std::exception& error) {
        err << "pllmodel-logic: " << error.what() << "\n";
        return 1;
    }

    int failures = 0;
    for (const auto& result : run_logic_bench(inputs, names)) {
        if (result.passed) {
            out << "PASS " << result.name << "\n";
        } else {
            out << "FAIL " << result.name << ": " << result.reason << "\n";
            ++failures;
        }
        out.flush();
    }
    out << "failures = " << failures << "\n";
    return 0;
}

}  // namespace pll::loop
