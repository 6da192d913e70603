#include "line_trim.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "run.hpp"
#include "skew.hpp"
#include "skew_deck.hpp"
#include "span.hpp"
#include "tap_skews.hpp"

namespace pll {

bool majority_long(const std::vector<bool>& readings) {
    if (readings.empty()) throw std::invalid_argument("majority_long: no reading of the sampler");
    std::size_t long_count = std::count(readings.begin(), readings.end(), true);
    return 2 * long_count > readings.size();
}

TrimStep next_trim_step(int start, const std::map<int, bool>& answers) {
    if (start <= trim_lowest || start >= trim_highest)
        throw std::invalid_argument("next_trim_step: start code " + std::to_string(start) + " has no code on both sides");
    int highest_long = trim_lowest - 1, lowest_short = trim_highest + 1;
    for (const auto& [code, long_answer] : answers) {
        if (code < trim_lowest || code > trim_highest)
            throw std::invalid_argument("next_trim_step: an answer at code " + std::to_string(code) + ", outside the trim");
        if (long_answer)
            highest_long = std::max(highest_long, code);
        else
            lowest_short = std::min(lowest_short, code);
    }
    if (lowest_short < highest_long)
        throw std::runtime_error("next_trim_step: the sampler answers short at code " + std::to_string(lowest_short) +
                                 " and long at code " + std::to_string(highest_long) + ", which no line whose span falls with "
                                 "the code gives");

    auto found = answers.find(start);
    if (found == answers.end()) return {false, start, -1};
    bool met = lowest_short == highest_long + 1;

    // upward walk from a long start, kept on the long side
    if (found->second) {
        if (highest_long >= trim_highest - 1)
            throw std::runtime_error("next_trim_step: the line is long up to code " + std::to_string(highest_long) +
                                     ", where the logic steps to 127 and sets trim_fail");
        if (met) return {true, highest_long, lowest_short};
        if (lowest_short > trim_highest) return {false, highest_long + 1, -1};
        return {false, lowest_short - 1, -1};
    }

    // downward walk from a short start, kept on the short side
    if (lowest_short <= trim_lowest + 1)
        throw std::runtime_error("next_trim_step: the line is short down to code " + std::to_string(lowest_short) +
                                 ", where the logic steps to 0 and sets trim_fail");
    if (met) return {true, lowest_short, highest_long};
    if (highest_long < trim_lowest) return {false, lowest_short - 1, -1};
    return {false, highest_long + 1, -1};
}

TrimStep kept_trim_code(int start, const std::map<int, bool>& answers) {
    auto step = next_trim_step(start, answers);
    if (!step.done)
        throw std::runtime_error("kept_trim_code: the walk from code " + std::to_string(start) + " needs the answer at code " +
                                 std::to_string(step.code) + ", which is missing");
    return step;
}

int predicted_trim_code(int code, double span, double target, double span_per_code) {
    if (!std::isfinite(span) || !std::isfinite(target) || !std::isfinite(span_per_code))
        throw std::invalid_argument("predicted_trim_code: a figure is not finite");
    if (!(span_per_code < 0)) throw std::invalid_argument("predicted_trim_code: the span must fall as the code rises");
    long predicted = code + std::lround((target - span) / span_per_code);
    return static_cast<int>(std::clamp<long>(predicted, trim_lowest + 1, trim_highest - 1));
}

double span_error_pct(double span, double period) {
    if (!std::isfinite(span) || !(span > 0)) throw std::invalid_argument("span_error_pct: no span");
    if (!std::isfinite(period) || !(period > 0)) throw std::invalid_argument("span_error_pct: no period");
    return 100 * (span - period) / period;
}

namespace {

const std::string transient_note = "Transient op started";

struct NodesetLine {
    std::string node, value;
};

std::vector<NodesetLine> nodeset_lines(const std::string& text, const std::string& caller) {
    std::vector<NodesetLine> lines;
    std::istringstream in(text);
    std::string line;
    const std::string head = ".nodeset v(";
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        auto close = line.find(")=");
        if (line.rfind(head, 0) != 0 || close == std::string::npos || close <= head.size())
            throw std::invalid_argument(caller + ": not a .nodeset line: \"" + line + "\"");
        std::string value = line.substr(close + 2);
        std::size_t used = 0;
        double number = 0;
        try {
            number = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || !std::isfinite(number))
            throw std::invalid_argument(caller + ": no voltage in \"" + line + "\"");
        lines.push_back({line.substr(head.size(), close - head.size()), value});
    }
    return lines;
}

bool has_bias(const std::vector<NodesetLine>& lines) {
    bool nbias = false, pbias = false;
    for (const auto& line : lines) {
        nbias = nbias || line.node == "xdut.nbias";
        pbias = pbias || line.node == "xdut.pbias";
    }
    return nbias && pbias;
}

// Span change of one code near the stored codes, from the codes for 10.256 and 9.756 ns in the
// design runs of the line without mismatch. It only aims the jump, so a sample's own slope may
// differ by some tens of percent at the cost of a step or two.
double design_span_per_code(const std::string& corner) {
    if (corner == "tt") return -75e-12;
    if (corner == "ss") return -29e-12;
    if (corner == "ff") return -119e-12;
    throw std::runtime_error("no span per code for corner " + corner);
}

}  // namespace

std::string skew_seed(const std::string& skew_nodeset) {
    static const std::vector<std::pair<std::string, std::string>> renamed{
        {"xcore.xrandomizer.", "xdut."}, {"xcore.xpfd.", "xpfd."}, {"xcore.xcp.", "xcp."}, {"xcore.xlpf.", "xlpf."}};
    static const std::vector<std::string> core_nets{"refr", "divr", "up", "upb", "dn", "dnb"};
    std::vector<NodesetLine> kept;
    for (const auto& line : nodeset_lines(skew_nodeset, "skew_seed")) {
        for (const auto& [from, to] : renamed)
            if (line.node.rfind(from, 0) == 0) kept.push_back({to + line.node.substr(from.size()), line.value});
        for (const auto& net : core_nets)
            if (line.node == "xcore." + net) kept.push_back({net, line.value});
    }
    if (!has_bias(kept)) throw std::runtime_error("skew_seed: the tap-skew run's operating point has no randomizer bias");
    std::string text;
    for (const auto& line : kept) text += ".nodeset v(" + line.node + ")=" + line.value + "\n";
    return text;
}

bool moved_by_code(const std::string& node) {
    static const std::vector<std::string> bits{"trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "coarse"};
    if (node == "xdut.nbias" || node == "xdut.pbias" || node.rfind("xdut.xbias.", 0) == 0) return true;
    for (const auto& bit : bits)
        if (node == bit || node.rfind("xb_" + bit + ".", 0) == 0) return true;
    return false;
}

std::string held_start(const std::string& stored_nodeset) {
    auto lines = nodeset_lines(stored_nodeset, "held_start");
    if (!has_bias(lines)) throw std::runtime_error("held_start: the stored code's operating point has no randomizer bias");
    std::string text;
    for (const auto& line : lines)
        text += (moved_by_code(line.node) ? ".nodeset v(" : ".ic v(") + line.node + ")=" + line.value + "\n";
    return text;
}

std::string tap_skew_seed(const TapSkews& skews) {
    if (skews.folders.empty()) throw std::runtime_error("tap_skew_seed: no tap-skew run");
    const std::string& folder = skews.folders.front();
    return skew_seed(operating_point_nodeset(read_text(folder + "/run.log")));
}

TrimRead parse_trim_read(int code, const std::string& log, const std::string& folder, double vdd) {
    auto figures = printed_figures(log);
    TrimRead read;
    read.code = code;
    read.folder = folder;
    read.span = figure(figures, "span_ns", folder) * 1e-9;
    read.nbias = figure(figures, "nbias_v", folder);
    read.pbias = figure(figures, "pbias_v", folder);
    check_line_span(read.span, reference_period);

    std::string cycle = "_cycle" + std::to_string(trim_read_pulse);
    bool clocked = figure(figures, "end_first_v" + cycle, folder) > 0.5 * vdd;
    if (!clocked) throw std::runtime_error(folder + ": the line's end did not clock the sampler before its reading");
    read.readings.push_back(sampler_long(figure(figures, "end_first_v" + cycle, folder), figure(figures, "bb_v" + cycle, folder), vdd));
    read.long_answer = majority_long(read.readings);
    double span_one = figure(figures, "span_ns" + cycle, folder) * 1e-9;
    read.threshold = sampler_threshold(span_one, figure(figures, "clock_rise_s" + cycle, folder),
                                       figure(figures, "data_rise_s" + cycle, folder));
    return read;
}

TrimRead read_trim_code(const Corner& corner, const StoredCodes& codes, int code, double step, const std::string& nodeset_file,
                        int first_try) {
    if (!(step >= 2e-12 && step <= 40e-12)) throw std::invalid_argument("read_trim_code: a step of 2 to 40 ps");
    const auto& tries = skew_start_tries();
    if (first_try < 0 || first_try >= static_cast<int>(tries.size())) throw std::invalid_argument("read_trim_code: no such start try");
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"STDCELLS", standard_cells()},
        {"TMAX", number(step)},
        {"HALF", number(0.5 * corner.vdd)},
        {"FIRST", std::to_string(trim_read_pulse)},
        {"LAST", std::to_string(trim_read_pulse)},
    };
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, code);
    std::string deck = read_text(corner.root + "/benches/loop/line_trim.sp");
    std::string base = corner.dir + "/line_trim_" + number(step * 1e12) + "ps_code" + std::to_string(code);

    // each start try from the one given, seeded first, then unseeded
    struct Attempt {
        int start_try;
        bool seeded;
    };
    std::vector<Attempt> attempts;
    if (!nodeset_file.empty())
        for (int i = first_try; i < static_cast<int>(tries.size()); ++i) attempts.push_back({i, true});
    for (int i = first_try; i < static_cast<int>(tries.size()); ++i) attempts.push_back({i, false});

    TrimRead read;
    auto attempt = [&](int index) {
        const auto& chosen = attempts[static_cast<std::size_t>(index)];
        const auto& start = tries[static_cast<std::size_t>(chosen.start_try)];
        auto run_keys = keys;
        run_keys["START"] = start.options;
        run_keys["OPTRAN"] = start.optran;
        run_keys["NODESET"] = chosen.seeded ? ".include " + nodeset_file : "";
        std::string folder = base + start.suffix + (chosen.seeded ? "_seeded" : "");
        auto result = run_ngspice(folder, fill_template(deck, run_keys), start.transient ? "" : transient_note);
        double cpu = result.cpu_seconds;
        if (result.log.find("line_trim: no sampler reading") != std::string::npos)
            throw std::runtime_error(folder + ": the sampler gave no reading (see run.log)");
        if (!start.transient && result.log.find(transient_note) != std::string::npos)
            throw FailedRun(folder + ": the operating point reached ngspice's transient start", cpu);
        if (result.status != 0 || !clean_log(result.log))
            throw FailedRun("ngspice failed or logged an error in " + folder + " (see run.log)", cpu);
        try {
            read = parse_trim_read(code, result.log, folder, corner.vdd);
            read.nodeset = operating_point_nodeset(result.log);
        } catch (const std::exception& error) {
            throw FailedRun(folder + ": " + error.what(), cpu);
        }
        read.seeded = chosen.seeded;
        read.start_try = chosen.start_try;
        return cpu;
    };
    auto outcome = first_working_try(static_cast<int>(attempts.size()), attempt);
    read.cpu = outcome.cpu_seconds;
    return read;
}

LineTrim trim_line(const Corner& corner, const StoredCodes& codes, const LineTrimOptions& options) {
    int start = codes.trim;
    if (start <= trim_lowest || start >= trim_highest)
        throw std::runtime_error("the stored trim code " + std::to_string(start) + " has no code on both sides");
    LineTrim trim;
    trim.start_code = start;
    trim.step = options.step;
    std::map<int, bool> answers;
    std::map<int, std::size_t> read_of_code;
    std::string nodeset_file;
    // ff starts where the tap-skew runs do, since the shunt's try reached the transient start there
    int start_try = first_skew_try(corner.name);

    auto read = [&](int code) {
        if (static_cast<int>(trim.reads.size()) >= options.run_limit)
            throw FailedRun("the line trim ran " + std::to_string(options.run_limit) + " codes without meeting its turnover",
                            trim.cpu);
        try {
            trim.reads.push_back(read_trim_code(corner, codes, code, options.step, nodeset_file, start_try));
        } catch (const FailedRun& failure) {
            throw FailedRun(std::string("line trim at code ") + std::to_string(code) + ": " + failure.what(), trim.cpu + failure.cpu_seconds);
        }
        trim.cpu += trim.reads.back().cpu;
        answers[code] = trim.reads.back().long_answer;
        read_of_code[code] = trim.reads.size() - 1;
    };

    // The stored code starts from the tap-skew run's bias where there is one, since at tt seed 2
    // every try of this deck alone left the bias in its slow state. The other codes hold the
    // stored code's operating point, the bias and the trim bits free.
    auto write_seed = [&](const std::string& file, const std::string& text) {
        std::ofstream out(file);
        out << text;
        if (!out) throw std::runtime_error("cannot write " + file);
        return file;
    };
    std::string base = corner.dir + "/line_trim_" + number(options.step * 1e12) + "ps_code" + std::to_string(start);
    if (!options.start_seed.empty()) nodeset_file = write_seed(base + "_skew_seed.spice", options.start_seed);
    read(start);
    start_try = trim.reads.front().start_try;
    nodeset_file = write_seed(base + "_held.spice", held_start(trim.reads.front().nodeset));

    // jump toward the estimated turnover, then the walk
    const auto& first = trim.reads.front();
    trim.predicted_code = predicted_trim_code(start, first.span, first.threshold, design_span_per_code(corner.name));
    if (trim.predicted_code != start) read(trim.predicted_code);
    TrimStep step;
    while (!(step = next_trim_step(start, answers)).done) read(step.code);

    trim.code = step.code;
    trim.steps = std::abs(step.turnover - start) + 1;
    trim.span = trim.reads[read_of_code.at(step.code)].span;
    trim.span_error_pct = span_error_pct(trim.span, reference_period);
    return trim;
}

namespace {

void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::cout << name << " = " << number(value) << "\n";
}

}  // namespace

void print_line_trim(const LineTrim& trim) {
    std::cout << "line trim as the logic makes it, from the stored code " << trim.start_code << ": one static run a code at a "
              << number(trim.step * 1e12) << " ps maximum step, the span and the sampler read on pulse " << trim_read_pulse
              << "; a jump to code " << trim.predicted_code << " toward the estimated turnover, then one "
              << "code at a time until its answer turns (benches/loop/line_trim.sp)\n";
    for (const auto& read : trim.reads) {
        std::string code = "_code" + std::to_string(read.code);
        print_figure("trim_span_ns" + code, read.span * 1e9);
        print_figure("trim_long" + code, read.long_answer ? 1 : 0);
        print_figure("trim_threshold_ns" + code, read.threshold * 1e9);
        print_figure("trim_nbias_v" + code, read.nbias);
        print_figure("trim_pbias_v" + code, read.pbias);
        print_figure("trim_seeded" + code, read.seeded ? 1 : 0);
        print_figure("trim_start_try" + code, read.start_try);
        print_figure("trim_cpu_s" + code, read.cpu);
    }
    print_figure("trim_start_code", trim.start_code);
    print_figure("trim_predicted_code", trim.predicted_code);
    print_figure("trim_code", trim.code);
    print_figure("trim_steps", trim.steps);
    print_figure("trim_runs", static_cast<double>(trim.reads.size()));
    print_figure("trim_step_ps", trim.step * 1e12);
    print_figure("span_ns", trim.span * 1e9);
    print_figure("span_error_pct", trim.span_error_pct);
    print_figure("trim_cpu_minutes", trim.cpu / 60);
}

}  // namespace pll
