// Lines of periodic currents, the tap sequence's current built from single cycles, and the spur they make
#pragma once
#include <complex>
#include <cstddef>
#include <map>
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

// The record of a whole tap sequence, each entry the cycle of its tap laid end to end.
// Throws when a tap of the sequence has no cycle or the cycles differ in length.
std::vector<double> sequence_record(const std::map<int, std::vector<double>>& cycles, const std::vector<int>& taps);

// Taps of `count` reference cycles from the 7-bit PRBS x^7 + x^6 + 1, three shifts a cycle,
// tap = lfsr[2:0]; the first entry is the seed's.
std::vector<int> prbs_taps(unsigned seed, std::size_t count);

struct Run {
    std::size_t start = 0, length = 0;
};

// Shortest run of consecutive entries of the cyclic sequence that holds every tap from 0 to
// tap_count - 1; the earliest such run. Throws when the sequence lacks a tap.
Run shortest_covering_run(const std::vector<int>& taps, int tap_count);

// 20 log10(Icp(fr) |Zlp(fr)| Kvco / (2 fr)), Kvco in Hz/V
double spur_dbc(double current_amplitude, double impedance, double kvco, double reference_hz);

}  // namespace pll
