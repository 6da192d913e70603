// Lines of periodic currents, the tap sequence's current built from single cycles, and the spur they make
#pragma once
#include <complex>
#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace pll {

// `points` cell averages of x over [from, from + span], x linear between samples, so every
// cell keeps its charge however narrow the pulses in it are. Throws when the record is empty,
// garbled (sizes differ, time not increasing) or does not cover the span.
std::vector<double> cell_averages(const std::vector<double>& t, const std::vector<double>& x, double from, double span,
                                  std::size_t points);

// Bin `bin` of a uniform record of whole periods, as a sinusoid's amplitude and phase:
// (2 / N) sum x[n] exp(-j 2 pi bin n / N). Throws on an empty record or a bin at or above N / 2.
std::complex<double> dft_bin(const std::vector<double>& samples, std::size_t bin);

// Component of x at `frequency` over [from, to], which must hold a whole number of periods,
// with `points_per_period` cells a period; its magnitude is the amplitude of that line.
std::complex<double> line_at(const std::vector<double>& t, const std::vector<double>& x, double frequency, double from,
                             double to, std::size_t points_per_period);

// Mean of equal-length cycles, for a tap simulated more than once
std::vector<double> mean_cycle(const std::vector<std::vector<double>>& cycles);

// Two periods of a tap sequence, each entry the cycle of its (tap, set) pair laid end to end.
// The set alternates every cycle from first_set (0 or 1), so with an odd sequence length every
// position is served by each set once. Throws when a pair has no cycle or the cycles differ in length.
using TapSet = std::pair<int, int>;
std::vector<double> sequence_record(const std::map<TapSet, std::vector<double>>& cycles, const std::vector<int>& taps,
                                    int first_set);

// Taps of `count` reference cycles from the 7-bit PRBS x^7 + x^6 + 1, three shifts a cycle,
// tap = lfsr[2:0]; the first entry is the seed's.
std::vector<int> prbs_taps(unsigned seed, std::size_t count);

struct Run {
    std::size_t start = 0, length = 0;
};

// Shortest run of consecutive entries of the cyclic sequence that holds every pair of a tap from
// 0 to tap_count - 1 and a set, the set alternating over `sets` from the run's first entry
// (sets = 1 for taps alone); the earliest such run. Throws when the sequence lacks a pair.
Run shortest_covering_run(const std::vector<int>& taps, int tap_count, int sets = 1);

// Delay of a cycle's edge after its reference edge, offset + step * tap
struct TapLine {
    double offset = 0, step = 0;
};

// The line of edge delay against tap over the cycles whose reference edges and taps are given:
// the offset is the one that the most cycles agree on with a step of period / tap_count, then
// both are fitted to those cycles' edges. Throws when fewer than half the cycles agree, or on
// empty or garbled input.
TapLine fit_tap_line(const std::vector<double>& edges, const std::vector<double>& reference, const std::vector<int>& taps,
                     double period, int tap_count);

// The one edge of each cycle within half a step of its place on the line. Throws, naming the
// cycle as first_number + its index and `what` as the edge, when a cycle has none or more than
// one, or when an edge between the first and the last cycle's place belongs to no cycle.
std::vector<double> cycle_edges(const std::vector<double>& edges, const std::vector<double>& reference,
                                const std::vector<int>& taps, const TapLine& line, std::size_t first_number,
                                const std::string& what);

// Set of each cycle from its parity level (1 above threshold), which must alternate. Throws
// naming the first cycle (first_number + index) that repeats its neighbour's set.
std::vector<int> alternating_sets(const std::vector<double>& levels, double threshold, std::size_t first_number);

// The line's bias, read at the operating point, is running when nbias exceeds pbias by at least
// this much. Running states read 0.47 to 0.81 V, the slow state at ff 0.14 V.
constexpr double running_bias_margin = 0.3;

// Throws, with both voltages, when the bias is not in its running state.
void require_running_bias(double nbias, double pbias);

// 20 log10(Icp(fr) |Zlp(fr)| Kvco / (2 fr)), Kvco in Hz/V
double spur_dbc(double current_amplitude, double impedance, double kvco, double reference_hz);

}  // namespace pll
