#include "linear.hpp"

#include <cmath>
#include <functional>
#include <stdexcept>

namespace pll::loop {

namespace {

constexpr double two_pi = 6.283185307179586;
const std::complex<double> j(0, 1);

using Polynomial = std::vector<double>;

Polynomial multiply(const Polynomial& a, const Polynomial& b) {
    Polynomial product(a.size() + b.size() - 1, 0.0);
    for (std::size_t i = 0; i < a.size(); ++i)
        for (std::size_t k = 0; k < b.size(); ++k) product[i + k] += a[i] * b[k];
    return product;
}

Polynomial add(Polynomial a, const Polynomial& b) {
    if (b.size() > a.size()) a.resize(b.size(), 0.0);
    for (std::size_t i = 0; i < b.size(); ++i) a[i] += b[i];
    return a;
}

template <typename T>
T evaluate(const Polynomial& c, T x) {
    T value = 0;
    for (std::size_t i = c.size(); i-- > 0;) value = value * x + c[i];
    return value;
}

Polynomial derivative(const Polynomial& c) {
    Polynomial d;
    for (std::size_t i = 1; i < c.size(); ++i) d.push_back(static_cast<double>(i) * c[i]);
    return d;
}

double magnitude_squared(const Parameters& p, double delay, double f) { return std::norm(closed_loop(p, f, delay)); }

// Golden-section search for the largest value of g on [a, b]
double golden_maximum(const std::function<double(double)>& g, double a, double b) {
    const double ratio = 0.6180339887498949;
    double x1 = b - ratio * (b - a), x2 = a + ratio * (b - a);
    double g1 = g(x1), g2 = g(x2);
    for (int i = 0; i < 200 && (b - a) > 1e-12 * std::fabs(b); ++i) {
        if (g1 < g2) {
            a = x1, x1 = x2, g1 = g2;
            x2 = a + ratio * (b - a), g2 = g(x2);
        } else {
            b = x2, x2 = x1, g2 = g1;
            x1 = b - ratio * (b - a), g1 = g(x1);
        }
    }
    return 0.5 * (a + b);
}

// Adaptive Simpson over u = ln f of |H|^2 f
double simpson(const std::function<double(double)>& g, double a, double b, double fa, double fm, double fb, double whole,
               double tolerance, int depth) {
    double m = 0.5 * (a + b), lm = 0.5 * (a + m), rm = 0.5 * (m + b);
    double flm = g(lm), frm = g(rm);
    double left = (m - a) / 6 * (fa + 4 * flm + fm), right = (b - m) / 6 * (fm + 4 * frm + fb);
    if (depth <= 0 || std::fabs(left + right - whole) < 15 * tolerance) return left + right + (left + right - whole) / 15;
    return simpson(g, a, m, fa, flm, fm, left, tolerance / 2, depth - 1) +
           simpson(g, m, b, fm, frm, fb, right, tolerance / 2, depth - 1);
}

}  // namespace

std::complex<double> filter_impedance(const Parameters& p, double f) {
    std::complex<double> s = j * two_pi * f;
    std::complex<double> series = p.R + 1.0 / (s * p.Cz);
    return series / (1.0 + s * p.Cp * series);
}

std::complex<double> open_loop(const Parameters& p, double f, double delay) {
    std::complex<double> s = j * two_pi * f;
    return (p.icp / two_pi) * filter_impedance(p, f) * (two_pi * p.kvco / s) / static_cast<double>(p.N) *
           std::exp(-s * delay);
}

std::complex<double> closed_loop(const Parameters& p, double f, double delay) {
    auto g = open_loop(p, f, delay);
    return g / (1.0 + g);
}

double loop_delay(const Parameters& p) { return p.sampling_delay + p.randomizer_delay; }

LinearFigures linear_figures(const Parameters& p, double delay) {
    check_parameters(p);
    auto h2 = [&](double log_f) { return magnitude_squared(p, delay, std::exp(log_f)); };

    // Log grid from far below to far above the loop's natural frequency
    double natural = std::sqrt(p.icp * p.kvco / (p.N * (p.Cz + p.Cp))) / two_pi;
    double low = std::log(natural * 1e-4), high = std::log(natural * 1e4);
    const int points = 1601;
    double step = (high - low) / (points - 1);

    int best = 0;
    double best_value = -1;
    for (int i = 0; i < points; ++i) {
        double value = h2(low + i * step);
        if (value > best_value) best_value = value, best = i;
    }
    if (best == 0 || best == points - 1) throw std::runtime_error("linear view: the peak of |H| lies outside the search range");

    LinearFigures figures;
    double peak = golden_maximum(h2, low + (best - 1) * step, low + (best + 1) * step);
    double peak_value = h2(peak);
    if (peak_value > 1) {
        figures.peaking_db = 10 * std::log10(peak_value);
        figures.peak_frequency = std::exp(peak);
    }

    // First grid point above the peak where |H|^2 is below one half, then bisection
    int above = -1;
    for (int i = best; i < points; ++i)
        if (h2(low + i * step) < 0.5) {
            above = i;
            break;
        }
    if (above <= 0) throw std::runtime_error("linear view: |H| does not fall through -3 dB in the search range");
    double a = low + (above - 1) * step, b = low + above * step;
    for (int i = 0; i < 200 && b - a > 1e-13; ++i) {
        double m = 0.5 * (a + b);
        (h2(m) < 0.5 ? b : a) = m;
    }
    figures.bandwidth = std::exp(0.5 * (a + b));

    // Noise bandwidth, |H| taken as 1 below the grid's low end
    auto integrand = [&](double u) { return h2(u) * std::exp(u); };
    double total = std::exp(low);
    int pieces = 64;
    double width = (high - low) / pieces;
    for (int i = 0; i < pieces; ++i) {
        double a_i = low + i * width, b_i = a_i + width;
        double fa = integrand(a_i), fb = integrand(b_i), fm = integrand(0.5 * (a_i + b_i));
        double whole = width / 6 * (fa + 4 * fm + fb);
        total += simpson(integrand, a_i, b_i, fa, fm, fb, whole, 1e-9 * natural, 30);
    }
    // Tail above the grid, with |H|^2 falling as the power of f it has at the grid's end
    double slope = (std::log(h2(high)) - std::log(h2(high - step))) / step;
    if (!(slope < -1)) throw std::runtime_error("linear view: |H|^2 does not fall fast enough to integrate");
    total += h2(high) * std::exp(high) / (-slope - 1);
    figures.noise_bandwidth = total;
    return figures;
}

LinearFigures linear_figures(const Parameters& p) { return linear_figures(p, loop_delay(p)); }

double output_jitter(const Parameters& p, double spread) {
    return spread * std::sqrt(2 * linear_figures(p).noise_bandwidth / p.fr);
}

std::vector<std::complex<double>> polynomial_roots(std::vector<double> c) {
    while (!c.empty() && c.back() == 0) c.pop_back();
    if (c.size() < 2) throw std::runtime_error("polynomial has no roots");
    std::size_t degree = c.size() - 1;
    double lead = c.back();
    for (double& value : c) value /= lead;

    // Start points on a circle enclosing every root
    double radius = 0;
    for (std::size_t i = 0; i < degree; ++i) radius = std::max(radius, std::fabs(c[i]));
    radius += 1;
    std::vector<std::complex<double>> roots(degree);
    for (std::size_t k = 0; k < degree; ++k) roots[k] = radius * std::polar(1.0, two_pi * (k + 0.25) / degree);

    for (int iteration = 0; iteration < 2000; ++iteration) {
        double change = 0;
        for (std::size_t k = 0; k < degree; ++k) {
            std::complex<double> denominator = 1;
            for (std::size_t i = 0; i < degree; ++i)
                if (i != k) denominator *= roots[k] - roots[i];
            std::complex<double> delta = evaluate(c, roots[k]) / denominator;
            roots[k] -= delta;
            change = std::max(change, std::abs(delta) / (1 + std::abs(roots[k])));
        }
        if (change < 1e-15) break;
    }
    return roots;
}

StepResponse::StepResponse(const Parameters& p, double step, double delay) {
    check_parameters(p);

    // x = s / a with a^2 = Icp Kvco / (N (Cz + Cp)), so the coefficients stay near one
    double total = p.Cz + p.Cp;
    double a = std::sqrt(p.icp * p.kvco / (p.N * total));
    double zero = a * p.R * p.Cz;
    double pole = a * p.R * p.Cz * p.Cp / total;
    double half_delay = a * delay / 2;

    Polynomial vco_and_pole = multiply({0, 0, 1}, multiply({1, pole}, {1, half_delay}));
    Polynomial gain = multiply({1, zero}, {1, -half_delay});
    Polynomial denominator = add(vco_and_pole, gain);
    Polynomial numerator = multiply({0, 1}, multiply({1, pole}, {1, half_delay}));
    Polynomial slope = derivative(denominator);

    for (auto root : polynomial_roots(denominator)) {
        std::complex<double> residue = evaluate(numerator, root) / evaluate(slope, root);
        if (!(root.real() < 0)) throw std::runtime_error("linear view: the closed loop is unstable");
        poles_.push_back(a * root);
        residues_.push_back(step * residue);
    }
}

double StepResponse::operator()(double t) const {
    std::complex<double> value = 0;
    for (std::size_t k = 0; k < poles_.size(); ++k) value += residues_[k] * std::exp(poles_[k] * t);
    return value.real();
}

}  // namespace pll::loop
