#include "span.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

namespace pll {

namespace {

void require_span(double span, const char* what) {
    if (!std::isfinite(span) || span <= 0) throw std::invalid_argument(std::string(what) + ": span not positive");
}

}  // namespace

double edge_delay(const std::vector<double>& from, const std::vector<double>& to) {
    if (from.empty()) throw std::invalid_argument("edge_delay: no edge at the start node");
    if (to.empty()) throw std::invalid_argument("edge_delay: no edge at the end node");
    auto after = std::upper_bound(to.begin(), to.end(), from.front());
    if (after == to.end()) throw std::invalid_argument("edge_delay: no edge at the end node after the start");
    return *after - from.front();
}

double pair_offset(const std::vector<double>& rises) {
    if (rises.size() < 2) throw std::invalid_argument("pair_offset: fewer than two rising edges");
    return rises[1] - rises[0];
}

TrimSpare trim_spare(double longest, double shortest, double slow_period, double fast_period) {
    require_span(longest, "trim_spare");
    require_span(shortest, "trim_spare");
    require_span(slow_period, "trim_spare");
    require_span(fast_period, "trim_spare");
    if (!(longest > shortest)) throw std::invalid_argument("trim_spare: the long end is not longer than the short end");
    double range = longest - shortest;
    return {(longest - slow_period) / range, (fast_period - shortest) / range};
}

double trim_step(double span_at_code, double span_next_code) {
    require_span(span_at_code, "trim_step");
    require_span(span_next_code, "trim_step");
    return std::fabs(span_next_code - span_at_code) / span_at_code;
}

double span_error(double span, double target) {
    require_span(span, "span_error");
    require_span(target, "span_error");
    return (span - target) / target;
}

double worse_span_error(double span_a, double span_b, double target) {
    double a = span_error(span_a, target), b = span_error(span_b, target);
    return std::fabs(b) > std::fabs(a) ? b : a;
}

double relative_change(double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0)
        throw std::invalid_argument("relative_change: no finite reference");
    return (value - reference) / reference;
}

int interpolated_code(double span_low_code, double span_high_code, int low_code, int high_code, double floor_units,
                      double target) {
    require_span(span_low_code, "interpolated_code");
    require_span(span_high_code, "interpolated_code");
    require_span(target, "interpolated_code");
    if (!(high_code > low_code)) throw std::invalid_argument("interpolated_code: empty code range");
    if (!(floor_units + low_code > 0)) throw std::invalid_argument("interpolated_code: no trim current at the low code");
    if (!(span_low_code > span_high_code))
        throw std::invalid_argument("interpolated_code: the span does not fall from the low code to the high one");
    double inverse_low = 1 / (floor_units + low_code), inverse_high = 1 / (floor_units + high_code);
    double a = (span_low_code - span_high_code) / (inverse_low - inverse_high);
    double b = span_low_code - a * inverse_low;
    if (target <= b) return high_code;
    double code = a / (target - b) - floor_units;
    return static_cast<int>(std::lround(std::clamp(code, double(low_code), double(high_code))));
}

TrimSettling settle_trim(int start, int lowest, int highest, const std::function<bool(int)>& too_long) {
    if (!too_long) throw std::invalid_argument("settle_trim: no sampler");
    if (!(highest > lowest)) throw std::invalid_argument("settle_trim: empty code range");
    if (start < lowest || start > highest) throw std::invalid_argument("settle_trim: start outside the trim");

    TrimSettling settling;
    bool first = too_long(start);
    settling.visited.push_back(start);
    int direction = first ? 1 : -1;
    int code = start;
    while (true) {
        int next = code + direction;
        if (next < lowest || next > highest) {
            settling.code = code;
            settling.other = code - direction;
            settling.at_end = true;
            return settling;
        }
        bool answer = too_long(next);
        settling.visited.push_back(next);
        if (answer != first) {
            settling.code = next;
            settling.other = code;
            return settling;
        }
        code = next;
    }
}

int code_from_levels(const std::vector<double>& levels, double vdd) {
    if (!(vdd > 0)) throw std::invalid_argument("code_from_levels: no supply");
    if (levels.empty() || levels.size() > 16) throw std::invalid_argument("code_from_levels: no bits");
    int code = 0;
    for (std::size_t bit = 0; bit < levels.size(); ++bit) {
        double level = levels[bit];
        if (!std::isfinite(level) || std::fabs(level - 0.5 * vdd) < 0.2 * vdd)
            throw std::invalid_argument("code_from_levels: bit " + std::to_string(bit) + " between the rails");
        if (level > 0.5 * vdd) code |= 1 << bit;
    }
    return code;
}

bool sampler_long(double end_first, double bb, double vdd) {
    auto between = [&](double level) { return !std::isfinite(level) || std::fabs(level - 0.5 * vdd) < 0.2 * vdd; };
    if (!(vdd > 0)) throw std::invalid_argument("sampler_long: no supply");
    if (between(end_first)) throw std::invalid_argument("sampler_long: the sampler's clock is between the rails");
    if (end_first < 0.5 * vdd) return true;
    if (between(bb)) throw std::invalid_argument("sampler_long: the sampler's output is between the rails");
    return bb > 0.5 * vdd;
}

LinePulse nth_pulse(const std::vector<double>& tap0_rises, const std::vector<double>& end_rises, std::size_t n) {
    if (n >= tap0_rises.size()) throw std::invalid_argument("nth_pulse: pulse " + std::to_string(n) + " never left tap 0");
    if (n >= end_rises.size()) throw std::invalid_argument("nth_pulse: pulse " + std::to_string(n) + " never reached the line's end");
    LinePulse pulse{tap0_rises[n], end_rises[n]};
    if (!(pulse.arrival > pulse.launch))
        throw std::invalid_argument("nth_pulse: pulse " + std::to_string(n) + " reached the line's end before it left tap 0");
    return pulse;
}

bool whole_pulse(double launch, double at_tap7, double arrival) {
    double share = (at_tap7 - launch) / (arrival - launch);
    return std::isfinite(share) && arrival > launch && share >= 0.85 && share <= 0.90;
}

LinePulse arrived_pulse(const std::vector<double>& tap0_rises, const std::vector<double>& tap7_rises, double arrival) {
    for (auto launch = tap0_rises.rbegin(); launch != tap0_rises.rend(); ++launch) {
        if (!(*launch < arrival)) continue;
        for (double at_tap7 : tap7_rises)
            if (at_tap7 > *launch && at_tap7 < arrival && whole_pulse(*launch, at_tap7, arrival)) return {*launch, arrival};
    }
    throw std::invalid_argument("arrived_pulse: no edge at tap 0 makes a whole pulse with the arrival");
}

double sampler_threshold(double span, double clock_rise, double data_rise) {
    require_span(span, "sampler_threshold");
    if (!std::isfinite(clock_rise) || !std::isfinite(data_rise)) throw std::invalid_argument("sampler_threshold: no edge");
    double threshold = span + (data_rise - clock_rise);
    require_span(threshold, "sampler_threshold");
    return threshold;
}

namespace {

std::vector<std::pair<std::string, double>> operating_point_listing(const std::string& log, const std::string& caller) {
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line) && line.find("Initial Transient Solution") == std::string::npos) {}
    while (std::getline(lines, line) && line.rfind("----", 0) != 0) {}
    while (std::getline(lines, line) && line.rfind("----", 0) != 0) {}
    std::vector<std::pair<std::string, double>> nodes;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, rest;
        double value = 0;
        if (!(fields >> name >> value) || (fields >> rest)) break;
        if (name.find('#') != std::string::npos || !std::isfinite(value)) continue;
        nodes.emplace_back(name, value);
    }
    if (nodes.empty()) throw std::invalid_argument(caller + ": no node voltages in the log");
    return nodes;
}

}  // namespace

std::string operating_point_nodeset(const std::string& log) {
    std::string nodeset;
    for (const auto& [name, value] : operating_point_listing(log, "operating_point_nodeset"))
        nodeset += ".nodeset v(" + name + ")=" + std::to_string(value) + "\n";
    return nodeset;
}

std::string operating_point_ic(const std::string& log, const std::vector<std::string>& free) {
    std::string held;
    for (const auto& [name, value] : operating_point_listing(log, "operating_point_ic"))
        if (std::find(free.begin(), free.end(), name) == free.end()) held += ".ic v(" + name + ")=" + std::to_string(value) + "\n";
    return held;
}

}  // namespace pll
