#include "span.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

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

int interpolated_code(double span_low_code, double span_high_code, int low_code, int high_code, double target) {
    require_span(span_low_code, "interpolated_code");
    require_span(span_high_code, "interpolated_code");
    require_span(target, "interpolated_code");
    if (!(high_code > low_code)) throw std::invalid_argument("interpolated_code: empty code range");
    double rate_low = 1 / span_low_code, rate_high = 1 / span_high_code;
    if (rate_high == rate_low) throw std::invalid_argument("interpolated_code: equal spans at both ends");
    double code = low_code + (high_code - low_code) * (1 / target - rate_low) / (rate_high - rate_low);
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

}  // namespace pll
