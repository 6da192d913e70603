#include "spectrum.hpp"

#include <algorithm>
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

std::vector<double> sequence_record(const std::map<TapSet, std::vector<double>>& cycles, const std::vector<int>& taps,
                                    int first_set) {
    if (taps.empty() || cycles.empty()) throw std::runtime_error("empty tap sequence or no cycles");
    if (first_set != 0 && first_set != 1) throw std::runtime_error("the first set must be 0 or 1");
    std::size_t length = cycles.begin()->second.size();
    if (length == 0) throw std::runtime_error("empty cycle");
    for (const auto& [pair, cycle] : cycles)
        if (cycle.size() != length) throw std::runtime_error("cycles of the taps differ in length");

    std::vector<double> record;
    record.reserve(2 * length * taps.size());
    for (std::size_t position = 0; position < 2 * taps.size(); ++position) {
        TapSet pair{taps[position % taps.size()], static_cast<int>((static_cast<std::size_t>(first_set) + position) % 2)};
        auto found = cycles.find(pair);
        if (found == cycles.end())
            throw std::runtime_error("no cycle for tap " + std::to_string(pair.first) + " in set " +
                                     std::to_string(pair.second));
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

Run shortest_covering_run(const std::vector<int>& taps, int tap_count, int sets) {
    if (taps.empty() || tap_count < 1 || sets < 1) throw std::runtime_error("no sequence to cover");
    auto pairs = static_cast<std::size_t>(tap_count * sets);
    std::size_t longest = taps.size() * static_cast<std::size_t>(sets);
    Run best;
    for (std::size_t start = 0; start < taps.size(); ++start) {
        std::vector<bool> seen(pairs, false);
        std::size_t missing = pairs;
        for (std::size_t length = 1; length <= longest; ++length) {
            int tap = taps[(start + length - 1) % taps.size()];
            if (tap < 0 || tap >= tap_count) throw std::runtime_error("tap out of range in the sequence");
            std::size_t pair = static_cast<std::size_t>(tap * sets) + (length - 1) % static_cast<std::size_t>(sets);
            if (!seen[pair]) {
                seen[pair] = true;
                --missing;
            }
            if (missing == 0) {
                if (best.length == 0 || length < best.length) best = {start, length};
                break;
            }
        }
    }
    if (best.length == 0) throw std::runtime_error("the sequence does not hold every tap in every set");
    return best;
}

namespace {

void check_cycles(const std::vector<double>& edges, const std::vector<double>& reference, const std::vector<int>& taps) {
    if (reference.empty() || reference.size() != taps.size())
        throw std::runtime_error("cycles need one reference edge and one tap each");
    if (edges.empty()) throw std::runtime_error("no edges to place in the cycles");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1])) throw std::runtime_error("edges are not in time order");
}

double nearest(const std::vector<double>& edges, double at) {
    auto after = std::lower_bound(edges.begin(), edges.end(), at);
    if (after == edges.end()) return edges.back();
    if (after == edges.begin()) return *after;
    return at - *(after - 1) < *after - at ? *(after - 1) : *after;
}

}  // namespace

TapLine fit_tap_line(const std::vector<double>& edges, const std::vector<double>& reference, const std::vector<int>& taps,
                     double period, int tap_count) {
    check_cycles(edges, reference, taps);
    if (!(period > 0) || tap_count < 2) throw std::runtime_error("a tap line needs a period and two taps or more");

    // (tap, delay) of the cycles whose nearest edge lies within half a step of the line
    auto agreeing = [&](const TapLine& line) {
        std::vector<std::pair<double, double>> points;
        for (std::size_t n = 0; n < taps.size(); ++n) {
            double expected = reference[n] + line.offset + line.step * taps[n];
            double edge = nearest(edges, expected);
            if (std::fabs(edge - expected) < 0.5 * line.step) points.emplace_back(taps[n], edge - reference[n]);
        }
        return points;
    };

    // offset that most cycles agree on at the nominal step; the first found wins a tie
    TapLine line{0, period / tap_count};
    std::size_t most = 0;
    for (double edge : edges)
        for (std::size_t n = 0; n < taps.size(); ++n) {
            TapLine candidate{edge - reference[n] - line.step * taps[n], line.step};
            if (candidate.offset < 0 || candidate.offset >= period) continue;
            std::size_t count = agreeing(candidate).size();
            if (count > most) {
                most = count;
                line = candidate;
            }
        }

    for (int pass = 0; pass < 2; ++pass) {
        auto points = agreeing(line);
        if (2 * points.size() < taps.size())
            throw std::runtime_error("only " + std::to_string(points.size()) + " of " + std::to_string(taps.size()) +
                                     " cycles have an edge on one line of delay against tap");
        double mean_tap = 0, mean_delay = 0;
        for (const auto& [tap, delay] : points) {
            mean_tap += tap / static_cast<double>(points.size());
            mean_delay += delay / static_cast<double>(points.size());
        }
        double covariance = 0, spread = 0;
        for (const auto& [tap, delay] : points) {
            covariance += (tap - mean_tap) * (delay - mean_delay);
            spread += (tap - mean_tap) * (tap - mean_tap);
        }
        if (!(spread > 0)) throw std::runtime_error("the cycles on the tap line all take one tap");
        line.step = covariance / spread;
        if (!(line.step > 0)) throw std::runtime_error("edge delay does not grow with the tap");
        line.offset = mean_delay - line.step * mean_tap;
    }
    return line;
}

std::vector<double> cycle_edges(const std::vector<double>& edges, const std::vector<double>& reference,
                                const std::vector<int>& taps, const TapLine& line, std::size_t first_number,
                                const std::string& what) {
    check_cycles(edges, reference, taps);
    if (!(line.step > 0)) throw std::runtime_error("a tap line needs a positive step");
    double half = 0.5 * line.step;
    std::vector<double> found;
    std::vector<bool> claimed(edges.size(), false);
    double from = 0, to = 0;
    for (std::size_t n = 0; n < taps.size(); ++n) {
        std::string name = "cycle " + std::to_string(first_number + n) + " (tap " + std::to_string(taps[n]) + ")";
        double expected = reference[n] + line.offset + line.step * taps[n];
        if (n == 0 || expected - half < from) from = expected - half;
        if (n == 0 || expected + half > to) to = expected + half;
        std::vector<std::size_t> inside;
        for (std::size_t i = 0; i < edges.size(); ++i)
            if (edges[i] >= expected - half && edges[i] < expected + half) inside.push_back(i);
        if (inside.size() != 1)
            throw std::runtime_error(name + ": " + std::to_string(inside.size()) + " " + what + " edges within " +
                                     std::to_string(half * 1e9) + " ns of " + std::to_string(expected * 1e9) +
                                     " ns, where its tap puts it, nearest at " +
                                     std::to_string(nearest(edges, expected) * 1e9) + " ns");
        claimed[inside.front()] = true;
        found.push_back(edges[inside.front()]);
    }
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (claimed[i] || edges[i] < from || edges[i] >= to) continue;
        std::size_t closest = 0;
        double distance = -1;
        for (std::size_t n = 0; n < taps.size(); ++n) {
            double gap = std::fabs(edges[i] - reference[n] - line.offset - line.step * taps[n]);
            if (distance < 0 || gap < distance) {
                distance = gap;
                closest = n;
            }
        }
        throw std::runtime_error("cycle " + std::to_string(first_number + closest) + " (tap " +
                                 std::to_string(taps[closest]) + "): an extra " + what + " edge at " +
                                 std::to_string(edges[i] * 1e9) + " ns, off every cycle's tap place");
    }
    return found;
}

std::vector<int> alternating_sets(const std::vector<double>& levels, double threshold, std::size_t first_number) {
    if (levels.empty()) throw std::runtime_error("no parity levels");
    std::vector<int> sets;
    for (std::size_t n = 0; n < levels.size(); ++n) {
        if (!std::isfinite(levels[n])) throw std::runtime_error("parity level of cycle " + std::to_string(first_number + n) + " is not a number");
        sets.push_back(levels[n] > threshold ? 1 : 0);
        if (n > 0 && sets[n] == sets[n - 1])
            throw std::runtime_error("cycle " + std::to_string(first_number + n) + " has the parity of the cycle before it (" +
                                     std::to_string(levels[n - 1]) + " V, then " + std::to_string(levels[n]) + " V)");
    }
    return sets;
}

void require_running_bias(double nbias, double pbias) {
    if (!(nbias - pbias >= running_bias_margin))
        throw std::runtime_error("the line's bias started in its slow state: nbias " + std::to_string(nbias) + " V, pbias " +
                                 std::to_string(pbias) + " V (running needs nbias at least " +
                                 std::to_string(running_bias_margin) + " V above pbias)");
}

double spur_dbc(double current_amplitude, double impedance, double kvco, double reference_hz) {
    if (!(current_amplitude > 0) || !(impedance > 0) || !(kvco > 0) || !(reference_hz > 0))
        throw std::runtime_error("spur formula needs positive current, impedance, gain and frequency");
    return 20 * std::log10(current_amplitude * impedance * kvco / (2 * reference_hz));
}

}  // namespace pll
