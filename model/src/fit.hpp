// Tuning-curve fit for the behavioural oscillator
#pragma once
#include <array>
#include <vector>

namespace pll {

// f(v) = c0 + c1*x + c2*x^2 + c3*x^3 with x = v - centre
struct Cubic {
    double centre = 0.9;
    std::array<double, 4> c{};
    double operator()(double v) const;
    double slope(double v) const;
};

// Least-squares cubic through (v, f); needs at least four distinct points.
Cubic fit_cubic(const std::vector<double>& v, const std::vector<double>& f, double centre);

// The v in [low, high] where the cubic reaches target; throws when the target lies outside.
double solve_for(const Cubic& curve, double target, double low, double high);

}  // namespace pll
