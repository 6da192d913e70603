// Reference spur of the loop and the spectrum of pump pulses spread over n positions a period
#pragma once
#include <complex>
#include <vector>

#include "parameters.hpp"

namespace pll::loop {

// 20 log(Icp(fr) |Zlp(fr)| Kvco / (2 fr)) with the filter's own impedance at fr, in dBc
double reference_spur_dbc(const Parameters& p, double current_at_fr);

// A(f) = (1/n) sum over k < n of exp(-j 2 pi f k Td)
std::complex<double> position_factor(double f, int n, double tap_step);

// Discrete and continuous parts of the spread pulses' spectrum, per unit pulse: |A|^2 and 1 - |A|^2
double discrete_part(double f, int n, double tap_step);
double continuous_part(double f, int n, double tap_step);

// Pulses of charge q[i] at i T + tap[i] Td, the run's own measure of the two parts at f:
//   discrete   |(1/M) sum q exp(-j 2 pi f tap Td)|^2 / q_mean^2
//   continuous periodogram of the train over segments of `segment` cycles, per cycle, / q_mean^2
// The continuous part is read only where f T segment is a whole number and f is no harmonic of
// 1/T, where the discrete lines leave no trace in the periodogram.
double measured_discrete_part(const std::vector<double>& charges, const std::vector<int>& taps, double f, double tap_step);
double measured_continuous_part(const std::vector<double>& charges, const std::vector<int>& taps, double f,
                                double period, double tap_step, long segment);

// Amplitude of the pump current's line at fr: 2 |sum q exp(-j 2 pi fr (i T + tap Td))| / (M T)
double current_at_reference(const std::vector<double>& charges, const std::vector<int>& taps, double period,
                            double tap_step);

// The spur with the pulses all at tap 0 over the spur with them at their taps, same charges, in dB
double spur_rejection_db(const std::vector<double>& charges, const std::vector<int>& taps, double period,
                         double tap_step);

}  // namespace pll::loop
