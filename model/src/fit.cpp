#include "fit.hpp"

#include <cmath>
#include <set>
#include <stdexcept>

namespace pll {

double Cubic::operator()(double v) const {
    double x = v - centre;
    return c[0] + x * (c[1] + x * (c[2] + x * c[3]));
}

double Cubic::slope(double v) const {
    double x = v - centre;
    return c[1] + x * (2 * c[2] + x * 3 * c[3]);
}

Cubic fit_cubic(const std::vector<double>& v, const std::vector<double>& f, double centre) {
    if (v.size() != f.size()) throw std::invalid_argument("fit_cubic: uneven data");
    if (std::set<double>(v.begin(), v.end()).size() < 4) throw std::invalid_argument("fit_cubic: fewer than four points");

    // normal equations, scaled to hertz in gigahertz to keep them well conditioned
    double a[4][5] = {};
    for (std::size_t i = 0; i < v.size(); ++i) {
        double x = v[i] - centre, power[4] = {1, x, x * x, x * x * x};
        for (int r = 0; r < 4; ++r) {
            for (int col = 0; col < 4; ++col) a[r][col] += power[r] * power[col];
            a[r][4] += power[r] * f[i] * 1e-9;
        }
    }
    for (int pivot = 0; pivot < 4; ++pivot) {
        int best = pivot;
        for (int r = pivot + 1; r < 4; ++r)
            if (std::fabs(a[r][pivot]) > std::fabs(a[best][pivot])) best = r;
        for (int col = 0; col < 5; ++col) std::swap(a[pivot][col], a[best][col]);
        if (std::fabs(a[pivot][pivot]) < 1e-15) throw std::runtime_error("fit_cubic: singular");
        for (int r = 0; r < 4; ++r) {
            if (r == pivot) continue;
            double factor = a[r][pivot] / a[pivot][pivot];
            for (int col = pivot; col < 5; ++col) a[r][col] -= factor * a[pivot][col];
        }
    }
    Cubic curve;
    curve.centre = centre;
    for (int r = 0; r < 4; ++r) curve.c[static_cast<std::size_t>(r)] = 1e9 * a[r][4] / a[r][r];
    return curve;
}

double solve_for(const Cubic& curve, double target, double low, double high) {
    double below = curve(low) - target, above = curve(high) - target;
    if (below * above > 0) throw std::runtime_error("solve_for: target outside the fitted range");
    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high), value = curve(middle) - target;
        if ((value < 0) == (below < 0)) {
            low = middle;
            below = value;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

}  // namespace pll
