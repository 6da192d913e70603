// Span, trim reach and trim settling of the randomizer's delay line
#pragma once
#include <functional>
#include <vector>

namespace pll {

// Time from the first rising edge at `from` to the first rising edge at `to` that follows it.
// Throws when either list is empty or `to` has no edge after the first of `from`.
double edge_delay(const std::vector<double>& from, const std::vector<double>& to);

// Offset of the second pulse of a pair behind the first, from the rising edges at one node.
double pair_offset(const std::vector<double>& rises);

struct TrimSpare {
    double long_end = 0;    // (longest span - slow period) / range
    double short_end = 0;   // (fast period - shortest span) / range
};

// How far past one period the trim reaches at each end, as a share of its range (longest less
// shortest span). Negative when the trim does not reach. Throws unless longest > shortest > 0.
TrimSpare trim_spare(double longest, double shortest, double slow_period, double fast_period);

// Span change of one code as a share of the span at the code.
double trim_step(double span_at_code, double span_next_code);

// (span - target) / target
double span_error(double span, double target);

// The error of the two spans that lies further from the target, with its sign.
double worse_span_error(double span_a, double span_b, double target);

// (value - reference) / reference
double relative_change(double value, double reference);

// Code whose span is `target`, from the spans at the trim's two ends. The stage delay is close to
// C*VDD/2I and the trim current is linear in the code, so 1/span is interpolated rather than the
// span. The result is rounded and held inside the trim.
int interpolated_code(double span_low_code, double span_high_code, int low_code, int high_code, double target);

struct TrimSettling {
    int code = -1;          // code where the sampler's answer changed sign, or the trim's end
    int other = -1;         // code the trim dithers against, or the end's inner neighbour
    bool at_end = false;    // the answer kept its sign up to the trim's end
    std::vector<int> visited;
};

// Steps one code at a time from `start`, in the direction the sampler asks, until its answer
// changes sign, as the trim loop does. too_long(code) is the sampler's answer at a code: true
// when the line is longer than the period and asks for a higher code.
TrimSettling settle_trim(int start, int lowest, int highest, const std::function<bool(int)>& too_long);

}  // namespace pll
