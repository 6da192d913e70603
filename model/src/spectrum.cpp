#include "spectrum.hpp"

#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

void check_record(const std::vector<double>& t, const std::vector<double>& x) {
    if (t.size() < 2) throw std::runtime_error("record too short for a spectral line");
    if (t.size() != x.size()) throw std::runtime_error("record's time and value differ in length");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] >= t[i - 1])) throw std::runtime_error("record's time does not increase");
}

}  // namespace

std::vector<double> cell_averages(const std::vector<double>& t, const std::vector<double>& x, double from, double span,
                                  std::size_t points) {
    check_record(t, x);
    if (points == 0 || !(span > 0)) throw std::runtime_error("cell averages need a span and at least one cell");
    double cell = span / static_cast<double>(points);
    double slack = 1e-6 * cell;
    if (from < t.front() - slack || from + span > t.back() + slack)
        throw std::runtime_error("record does not cover the span of the cells");

    // integral of the linear pieces from t[0] to each sample
    std::vector<double> charge(t.size(), 0.0);
    for (std::size_t i = 1; i < t.size(); ++i) charge[i] = charge[i - 1] + 0.5 * (x[i] + x[i - 1]) * (t[i] - t[i - 1]);

    std::size_t segment = 0;
    auto integral_to = [&](double at) {
        at = std::min(std::max(at, t.front()), t.back());
        while (segment + 2 < t.size() && t[segment + 1] <= at) ++segment;
        double width = t[segment + 1] - t[segment];
        double into = at - t[segment];
        double slope = width > 0 ? (x[segment + 1] - x[segment]) / width : 0.0;
        return charge[segment] + x[segment] * into + 0.5 * slope * into * into;
    };

    std::vector<double> averages(points);
    double before = integral_to(from);
    for (std::size_t n = 0; n < points; ++n) {
        double after = integral_to(from + static_cast<double>(n + 1) * cell);
        averages[n] = (after - before) / cell;
        before = after;
    }
    return averages;
}

std::complex<double> dft_bin(const std::vector<double>& samples, std::size_t bin) {
    if (samples.empty()) throw std::runtime_error("empty record for a DFT bin");
    if (bin == 0 || 2 * bin >= samples.size()) throw std::runtime_error("DFT bin outside the record's band");
    const double size = static_cast<double>(samples.size());
    std::complex<double> sum = 0;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        double angle = -2 * M_PI * static_cast<double>((bin * n) % samples.size()) / size;
        sum += samples[n] * std::polar(1.0, angle);
    }
    return 2.0 * sum / size;
}

std::complex<double> line_at(const std::vector<double>& t, const std::vector<double>& x, double frequency, double from,
                             double to, std::size_t points_per_period) {
    if (!(frequency > 0) || !(to > from)) throw std::runtime_error("a line needs a frequency and a span");
    double periods = (to - from) * frequency;
    double whole = std::round(periods);
    if (whole < 1 || std::fabs(periods - whole) > 1e-6)
        throw std::runtime_error("span is not a whole number of periods of the line");
    auto count = static_cast<std::size_t>(whole);
    return dft_bin(cell_averages(t, x, from, to - from, count * points_per_period), count);
}

std::vector<double> mean_cycle(const std::vector<std::vector<double>>& cycles) {
    if (cycles.empty() || cycles.front().empty()) throw std::runtime_error("no cycle to average");
    std::vector<double> mean(cycles.front().size(), 0.0);
    for (const auto& cycle : cycles) {
        if (cycle.size() != mean.size()) throw std::runtime_error("cycles to average differ in length");
        for (std::size_t n = 0; n < mean.size(); ++n) mean[n] += cycle[n] / static_cast<double>(cycles.size());
    }
    return mean;
}

std::vector<double> sequence_record(const std::map<int, std::vector<double>>& cycles, const std::vector<int>& taps) {
    if (taps.empty() || cycles.empty()) throw std::runtime_error("empty tap sequence or no cycles");
    std::size_t length = cycles.begin()->second.size();
    if (length == 0) throw std::runtime_error("empty cycle");
    for (const auto& [tap, cycle] : cycles)
        if (cycle.size() != length) throw std::runtime_error("cycles of the taps differ in length");

    std::vector<double> record;
    record.reserve(length * taps.size());
    for (int tap : taps) {
        auto found = cycles.find(tap);
        if (found == cycles.end()) throw std::runtime_error("no cycle for tap " + std::to_string(tap));
        record.insert(record.end(), found->second.begin(), found->second.end());
    }
    return record;
}

std::vector<int> prbs_taps(unsigned seed, std::size_t count) {
    unsigned lfsr = seed & 0x7f;
    if (lfsr == 0) throw std::runtime_error("an all-zero PRBS seed stalls the LFSR");
    std::vector<int> taps;
    taps.reserve(count);
    for (std::size_t cycle = 0; cycle < count; ++cycle) {
        taps.push_back(static_cast<int>(lfsr & 7));
        for (int shift = 0; shift < 3; ++shift) lfsr = ((lfsr << 1) & 0x7f) | (((lfsr >> 6) ^ (lfsr >> 5)) & 1);
    }
    return taps;
}

Run shortest_covering_run(const std::vector<int>& taps, int tap_count) {
    if (taps.empty() || tap_count < 1) throw std::runtime_error("no sequence to cover");
    Run best;
    for (std::size_t start = 0; start < taps.size(); ++start) {
        std::vector<bool> seen(static_cast<std::size_t>(tap_count), false);
        int missing = tap_count;
        for (std::size_t length = 1; length <= taps.size(); ++length) {
            int tap = taps[(start + length - 1) % taps.size()];
            if (tap < 0 || tap >= tap_count) throw std::runtime_error("tap out of range in the sequence");
            if (!seen[static_cast<std::size_t>(tap)]) {
                seen[static_cast<std::size_t>(tap)] = true;
                --missing;
            }
            if (missing == 0) {
                if (best.length == 0 || length < best.length) best = {start, length};
                break;
            }
        }
    }
    if (best.length == 0) throw std::runtime_error("the sequence does not hold every tap");
    return best;
}

double spur_dbc(double current_amplitude, double impedance, double kvco, double reference_hz) {
    if (!(current_amplitude > 0) || !(impedance > 0) || !(kvco > 0) || !(reference_hz > 0))
        throw std::runtime_error("spur formula needs positive current, impedance, gain and frequency");
    return 20 * std::log10(current_amplitude * impedance * kvco / (2 * reference_hz));
}

}  // namespace pll
