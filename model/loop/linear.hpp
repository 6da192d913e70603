// Linear view of the loop: open- and closed-loop gain, bandwidth, peaking, noise bandwidth and step response
#pragma once
#include <complex>
#include <vector>

#include "parameters.hpp"

namespace pll::loop {

// Z(f) of R in series with Cz, both across Cp
std::complex<double> filter_impedance(const Parameters& p, double f);

// G(f) = (Icp / 2 pi) Z(f) (2 pi Kvco / j 2 pi f) / N exp(-j 2 pi f delay)
std::complex<double> open_loop(const Parameters& p, double f, double delay);
std::complex<double> closed_loop(const Parameters& p, double f, double delay);

// The delay of the view: the PFD's sampling and the randomizer's mean tap delay
double loop_delay(const Parameters& p);

struct LinearFigures {
    double bandwidth = 0;         // Hz, where |H| falls through -3 dB
    double peaking_db = 0;        // max 20 log |H|, 0 when |H| never exceeds 1
    double peak_frequency = 0;    // Hz, 0 without peaking
    double noise_bandwidth = 0;   // Hz, integral of |H|^2 from 0 to infinity
};

// Both searches bracket their point on a log grid and close it by bisection or golden section.
LinearFigures linear_figures(const Parameters& p, double delay);
LinearFigures linear_figures(const Parameters& p);

// Output jitter from a white per-cycle timing error of rms `spread` at the PFD: spread sqrt(2 ENBW / fr)
double output_jitter(const Parameters& p, double spread);

// Divider-minus-reference error after a step of the divider's phase at t = 0, from the residues of
// E(s) = step / (s (1 + G(s))) with the delay as its first-order Pade approximant
class StepResponse {
public:
    StepResponse(const Parameters& p, double step, double delay);
    double operator()(double t) const;
    const std::vector<std::complex<double>>& poles() const { return poles_; }

private:
    std::vector<std::complex<double>> poles_, residues_;
};

// Roots of sum c[k] x^k, lowest order first, by Durand-Kerner
std::vector<std::complex<double>> polynomial_roots(std::vector<double> coefficients);

}  // namespace pll::loop
