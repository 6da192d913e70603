#include "spurs.hpp"

#include <cmath>
#include <stdexcept>

#include "linear.hpp"
#include "spectrum.hpp"

namespace pll::loop {

namespace {

constexpr double two_pi = 6.283185307179586;

void check_train(const std::vector<double>& charges, const std::vector<int>& taps) {
    if (charges.empty() || charges.size() != taps.size()) throw std::runtime_error("pulse train: empty or unequal lengths");
    for (double q : charges)
        if (!std::isfinite(q)) throw std::runtime_error("pulse train: a charge is not finite");
    for (int tap : taps)
        if (tap < 0) throw std::runtime_error("pulse train: negative tap");
}

double mean_charge(const std::vector<double>& charges) {
    double sum = 0;
    for (double q : charges) sum += q;
    double mean = sum / static_cast<double>(charges.size());
    if (!(std::fabs(mean) > 0)) throw std::runtime_error("pulse train: no net charge to scale by");
    return mean;
}

std::complex<double> weighted_sum(const std::vector<double>& charges, const std::vector<int>& taps, double f,
                                  double period, double tap_step, std::size_t from, std::size_t to) {
    std::complex<double> sum = 0;
    for (std::size_t i = from; i < to; ++i)
        sum += charges[i] * std::polar(1.0, -two_pi * f * (static_cast<double>(i) * period + taps[i] * tap_step));
    return sum;
}

}  // namespace

double reference_spur_dbc(const Parameters& p, double current_at_fr) {
    return spur_dbc(current_at_fr, std::abs(filter_impedance(p, p.fr)), p.kvco, p.fr);
}

std::complex<double> position_factor(double f, int n, double tap_step) {
    if (n < 1) throw std::runtime_error("position factor: n must be positive");
    std::complex<double> sum = 0;
    for (int k = 0; k < n; ++k) sum += std::polar(1.0, -two_pi * f * k * tap_step);
    return sum / static_cast<double>(n);
}

double discrete_part(double f, int n, double tap_step) { return std::norm(position_factor(f, n, tap_step)); }

double continuous_part(double f, int n, double tap_step) { return 1 - discrete_part(f, n, tap_step); }

double measured_discrete_part(const std::vector<double>& charges, const std::vector<int>& taps, double f, double tap_step) {
    check_train(charges, taps);
    double mean = mean_charge(charges);
    auto sum = weighted_sum(charges, taps, f, 0, tap_step, 0, charges.size());
    return std::norm(sum / static_cast<double>(charges.size()) / mean);
}

double measured_continuous_part(const std::vector<double>& charges, const std::vector<int>& taps, double f,
                                double period, double tap_step, long segment) {
    check_train(charges, taps);
    if (segment < 2 || static_cast<std::size_t>(segment) > charges.size())
        throw std::runtime_error("pulse train: segment longer than the train or too short");
    double cycles_per_segment = f * period * segment;
    double harmonic = f * period;
    if (std::fabs(cycles_per_segment - std::round(cycles_per_segment)) > 1e-9 ||
        std::fabs(harmonic - std::round(harmonic)) < 1e-9)
        throw std::runtime_error("pulse train: f must fit the segment a whole number of times and be no harmonic");
    double mean = mean_charge(charges);
    std::size_t segments = charges.size() / static_cast<std::size_t>(segment);
    double sum = 0;
    for (std::size_t s = 0; s < segments; ++s) {
        std::size_t from = s * static_cast<std::size_t>(segment);
        sum += std::norm(weighted_sum(charges, taps, f, period, tap_step, from, from + segment)) / segment;
    }
    return sum / static_cast<double>(segments) / (mean * mean);
}

double current_at_reference(const std::vector<double>& charges, const std::vector<int>& taps, double period,
                            double tap_step) {
    check_train(charges, taps);
    if (!(period > 0)) throw std::runtime_error("pulse train: period must be positive");
    auto sum = weighted_sum(charges, taps, 1 / period, period, tap_step, 0, charges.size());
    return 2 * std::abs(sum) / (static_cast<double>(charges.size()) * period);
}

double spur_rejection_db(const std::vector<double>& charges, const std::vector<int>& taps, double period,
                         double tap_step) {
    std::vector<int> still(taps.size(), 0);
    double off = current_at_reference(charges, still, period, tap_step);
    double on = current_at_reference(charges, taps, period, tap_step);
    if (!(off > 0) || !(on > 0)) throw std::runtime_error("pulse train: no line at fr to compare");
    return 20 * std::log10(off / on);
}

}  // namespace pll::loop
