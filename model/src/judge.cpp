#include "judge.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <functional>
#include <numeric>
#include <stdexcept>
#include <string>
#include <utility>

namespace pll {

namespace {

using Complex = std::complex<double>;

bool positive(double x) { return std::isfinite(x) && x > 0; }

double mean(std::vector<double>::const_iterator first, std::vector<double>::const_iterator last) {
    return std::accumulate(first, last, 0.0) / static_cast<double>(last - first);
}

// Roots of x^3 + a x^2 + b x + c by Cardano's formula
std::array<Complex, 3> cubic_roots(double a, double b, double c) {
    // depressed cubic y^3 + p y + q with x = y - a/3
    double shift = -a / 3;
    double p = b - a * a / 3;
    double q = 2 * a * a * a / 27 - a * b / 3 + c;
    double discriminant = q * q / 4 + p * p * p / 27;

    // one real root and a complex pair, with the sign of u chosen to avoid cancellation
    if (discriminant > 0) {
        double u = std::cbrt(-q / 2 - std::copysign(std::sqrt(discriminant), q));
        double w = -p / (3 * u);
        Complex pair(shift - (u + w) / 2, std::sqrt(3.0) / 2 * (u - w));
        return {Complex(shift + u + w), pair, std::conj(pair)};
    }

    // three real roots
    if (p == 0) return {Complex(shift), Complex(shift), Complex(shift)};
    const double pi = std::acos(-1.0);
    double radius = 2 * std::sqrt(-p / 3);
    double angle = std::acos(std::clamp(3 * q / (p * radius), -1.0, 1.0)) / 3;
    std::array<Complex, 3> roots;
    for (int k = 0; k < 3; ++k)
        roots[static_cast<std::size_t>(k)] = Complex(shift + radius * std::cos(angle - 2 * pi * k / 3));
    return roots;
}

// Trapezoid of v over [from, to], with both ends interpolated
double area(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    double end_value = value_at(t, v, to);
    double time = from, value = value_at(t, v, from), sum = 0;
    auto i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), from) - t.begin());
    for (; i < t.size() && t[i] < to; ++i) {
        sum += 0.5 * (value + v[i]) * (t[i] - time);
        time = t[i];
        value = v[i];
    }
    return sum + 0.5 * (value + end_value) * (to - time);
}

// Start and end of the last whole tank period that ends at or before at
std::pair<double, double> last_period(const std::vector<double>& period_edges, double at) {
    if (!std::isfinite(at)) throw std::invalid_argument("period_mean: time not finite");
    if (std::adjacent_find(period_edges.begin(), period_edges.end(), std::greater_equal<double>()) != period_edges.end())
        throw std::invalid_argument("period_mean: tank edges not strictly rising");
    auto after = std::upper_bound(period_edges.begin(), period_edges.end(), at);
    if (after - period_edges.begin() < 2) throw std::out_of_range("period_mean: no whole tank period ends by the time asked");
    return {*(after - 2), *(after - 1)};
}

// Voltages must be unique for an interpolation through them
void check_points(const std::vector<double>& v, const std::vector<double>& y, std::size_t least, const std::string& name) {
    if (v.size() != y.size()) throw std::invalid_argument(name + ": uneven points");
    if (v.size() < least) throw std::invalid_argument(name + ": too few points");
    auto finite = [](double x) { return std::isfinite(x); };
    if (!std::all_of(v.begin(), v.end(), finite) || !std::all_of(y.begin(), y.end(), finite))
        throw std::invalid_argument(name + ": point not finite");
    std::vector<double> sorted(v);
    std::sort(sorted.begin(), sorted.end());
    if (std::adjacent_find(sorted.begin(), sorted.end()) != sorted.end())
        throw std::invalid_argument(name + ": repeated voltage");
}

}  // namespace

double slow_time_constant(double icp, double kvco_hz_per_v, int n, double r, double cz, double cp) {
    if (!positive(icp) || !positive(kvco_hz_per_v) || n <= 0 || !positive(r) || !positive(cz) || !positive(cp))
        throw std::invalid_argument("slow_time_constant: every input must be positive");

    // 1 + G(s) = 0 is R Cz Cp s^3 + (Cz + Cp) s^2 + K R Cz s + K = 0 with K = Icp Kvco / N. We solve
    // it in z = 1/s, where the slow pole is the largest root and keeps its digits however far off
    // the fast pole lies: z^3 + R Cz z^2 + ((Cz + Cp) / K) z + R Cz Cp / K = 0.
    double gain = icp * kvco_hz_per_v / n;
    double zero_time = r * cz;
    double b = (cz + cp) / gain, c = zero_time * cp / gain;

    // z = R Cz x brings the coefficients near one
    auto roots = cubic_roots(1.0, b / (zero_time * zero_time), c / (zero_time * zero_time * zero_time));
    auto slow = *std::max_element(roots.begin(), roots.end(),
                                  [](const Complex& x, const Complex& y) { return std::abs(x) < std::abs(y); });
    if (slow.imag() != 0) throw std::domain_error("slow_time_constant: the slowest poles are a complex pair");
    return zero_time * std::fabs(slow.real());
}

SettlingFit fit_settling(const std::vector<double>& times, const std::vector<double>& errors, double tau) {
    if (times.size() != errors.size()) throw std::invalid_argument("fit_settling: uneven times and errors");
    if (times.size() < 2 * drift_cycles) throw std::invalid_argument("fit_settling: fewer than 32 cycles");
    if (!positive(tau)) throw std::invalid_argument("fit_settling: tau must be positive");
    auto finite = [](double x) { return std::isfinite(x); };
    if (!std::all_of(times.begin(), times.end(), finite) || !std::all_of(errors.begin(), errors.end(), finite))
        throw std::invalid_argument("fit_settling: time or error not finite");

    // e_i = e_ss + A x_i with x_i = exp(-(t_i - t_0) / tau), solved about the means
    std::vector<double> decay;
    for (double time : times) decay.push_back(std::exp(-(time - times.front()) / tau));
    double decay_mean = mean(decay.begin(), decay.end());
    double error_mean = mean(errors.begin(), errors.end());
    double covariance = 0, variance = 0;
    for (std::size_t i = 0; i < decay.size(); ++i) {
        covariance += (decay[i] - decay_mean) * (errors[i] - error_mean);
        variance += (decay[i] - decay_mean) * (decay[i] - decay_mean);
    }
    if (!(variance > 0)) throw std::invalid_argument("fit_settling: the exponential does not change over the cycles");

    SettlingFit fit;
    fit.tau = tau;
    fit.amplitude = covariance / variance;
    fit.settled = error_mean - fit.amplitude * decay_mean;

    // scatter and drift
    std::vector<double> residuals;
    double square_sum = 0;
    for (std::size_t i = 0; i < decay.size(); ++i) {
        residuals.push_back(errors[i] - fit.settled - fit.amplitude * decay[i]);
        square_sum += residuals.back() * residuals.back();
    }
    fit.scatter = std::sqrt(square_sum / static_cast<double>(residuals.size()));
    auto span = static_cast<long>(drift_cycles);
    fit.drift = mean(residuals.end() - span, residuals.end()) - mean(residuals.begin(), residuals.begin() + span);
    return fit;
}

SettledVerdict judge_settled(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                             std::size_t judged_cycles, double tau) {
    if (record.reference_edges.size() != record.error.size() || randomized.size() != record.error.size())
        throw std::invalid_argument("judge_settled: edges, errors and randomizer flags differ in number");
    if (!positive(window)) throw std::invalid_argument("judge_settled: window must be positive");
    if (judged_cycles < 2 * drift_cycles) throw std::invalid_argument("judge_settled: fewer than 32 judged cycles");
    if (record.error.size() < judged_cycles) throw std::invalid_argument("judge_settled: fewer cycles than judged");

    auto first = static_cast<long>(record.error.size() - judged_cycles);
    std::vector<double> times(record.reference_edges.begin() + first, record.reference_edges.end());
    std::vector<double> errors(record.error.begin() + first, record.error.end());

    SettledVerdict verdict;
    verdict.fit = fit_settling(times, errors, tau);
    verdict.judged = judged_cycles;
    verdict.randomized = static_cast<std::size_t>(std::count(randomized.begin() + first, randomized.end(), true));
    verdict.slips = record.slips;
    auto raw = judge_lock(record, randomized, window, judged_cycles, 0);
    verdict.worst = raw.worst;
    verdict.lock_time = raw.lock_time;

    verdict.locked = verdict.randomized == judged_cycles && verdict.slips == 0 &&
                     std::fabs(verdict.fit.settled) + verdict.fit.scatter <= window &&
                     std::fabs(verdict.fit.drift) <= max_drift;
    return verdict;
}

TransistorVerdict judge_transistor(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                                   std::size_t min_randomized, double charge, double guard) {
    if (randomized.size() != record.error.size())
        throw std::invalid_argument("judge_transistor: randomizer flags and cycles differ in number");
    if (!positive(window)) throw std::invalid_argument("judge_transistor: window must be positive");
    if (!std::isfinite(charge) || !std::isfinite(guard) || guard < 0)
        throw std::invalid_argument("judge_transistor: charge or guard not usable");

    std::vector<double> judged;
    for (std::size_t i = 0; i < record.error.size(); ++i)
        if (randomized[i]) judged.push_back(record.error[i]);

    TransistorVerdict verdict;
    verdict.randomized = judged.size();
    verdict.charge = charge;
    verdict.slips = record.slips;
    if (!judged.empty()) {
        verdict.worst = judged[worst_index(judged)];
        verdict.mean = mean(judged.begin(), judged.end());
    }

    // a late divider needs charge that moves vctrl up
    verdict.sign_right = std::fabs(verdict.mean) > min_mean_error && std::fabs(charge) > guard &&
                         (charge > 0) == (verdict.mean > 0);
    verdict.locked = !judged.empty() && verdict.randomized >= min_randomized && std::fabs(verdict.worst) <= window &&
                     verdict.slips == 0 && verdict.sign_right;
    return verdict;
}

double period_mean(const std::vector<double>& t, const std::vector<double>& v, const std::vector<double>& period_edges,
                   double at) {
    if (t.size() != v.size() || t.size() < 2) throw std::invalid_argument("period_mean: uneven or empty record");
    auto [start, end] = last_period(period_edges, at);
    return area(t, v, start, end) / (end - start);
}

double filter_charge_mean(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<double>& zero,
                          const std::vector<double>& period_edges, double vctrl_capacitance, double zero_capacitance,
                          double from, double to) {
    if (t.size() != vctrl.size() || t.size() != zero.size() || t.size() < 2)
        throw std::invalid_argument("filter_charge_mean: uneven or empty record");
    if (!positive(vctrl_capacitance) || !positive(zero_capacitance))
        throw std::invalid_argument("filter_charge_mean: capacitances must be positive");

    // Both ends in one tank period would read the same mean, so that window is refused rather
    // than answered with no charge.
    if (!(last_period(period_edges, to).second > last_period(period_edges, from).second))
        throw std::out_of_range("filter_charge_mean: window shorter than a tank period");

    double node = vctrl_capacitance *
                  (period_mean(t, vctrl, period_edges, to) - period_mean(t, vctrl, period_edges, from));
    double behind = zero_capacitance *
                    (period_mean(t, zero, period_edges, to) - period_mean(t, zero, period_edges, from));
    return node + behind;
}

Cubic local_cubic(const std::vector<double>& v, const std::vector<double>& f, double at) {
    check_points(v, f, 4, "local_cubic");
    auto [lowest, highest] = std::minmax_element(v.begin(), v.end());
    if (!(at >= *lowest && at <= *highest)) throw std::out_of_range("local_cubic: voltage outside the points");

    // two points on each side
    std::vector<std::size_t> order(v.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&v](std::size_t i, std::size_t j) { return v[i] < v[j]; });
    auto below = static_cast<std::size_t>(std::count_if(v.begin(), v.end(), [at](double x) { return x <= at; }));
    std::size_t first = std::min(std::max(below, std::size_t{2}) - 2, v.size() - 4);

    // Newton's divided differences in x = v - at
    std::array<double, 4> x{}, d{};
    for (std::size_t k = 0; k < 4; ++k) {
        x[k] = v[order[first + k]] - at;
        d[k] = f[order[first + k]];
    }
    for (std::size_t level = 1; level < 4; ++level)
        for (std::size_t k = 3; k >= level; --k) d[k] = (d[k] - d[k - 1]) / (x[k] - x[k - level]);

    // d0 + d1 (x - x0) + d2 (x - x0)(x - x1) + d3 (x - x0)(x - x1)(x - x2) in powers of x
    Cubic curve;
    curve.centre = at;
    curve.c = {d[3], 0, 0, 0};
    for (std::size_t k = 3; k-- > 0;) {
        for (std::size_t j = 3; j > 0; --j) curve.c[j] = curve.c[j - 1] - x[k] * curve.c[j];
        curve.c[0] = d[k] - x[k] * curve.c[0];
    }
    return curve;
}

double interpolate(const std::vector<double>& v, const std::vector<double>& y, double at) {
    check_points(v, y, 1, "interpolate");

    // nearest point at or below at, and at or above it
    const std::size_t none = v.size();
    std::size_t below = none, above = none;
    for (std::size_t i = 0; i < v.size(); ++i) {
        if (v[i] <= at && (below == none || v[i] > v[below])) below = i;
        if (v[i] >= at && (above == none || v[i] < v[above])) above = i;
    }
    if (below == none || above == none) throw std::out_of_range("interpolate: voltage outside the points");
    if (below == above) return y[below];
    return y[below] + (y[above] - y[below]) * (at - v[below]) / (v[above] - v[below]);
}

std::vector<bool> switch_states(const PhaseRecord& record, const std::vector<double>& t,
                                const std::vector<double>& state, double level, double delay) {
    if (t.size() != state.size() || t.size() < 2) throw std::invalid_argument("switch_states: uneven or empty record");
    std::vector<bool> on;
    for (double edge : record.reference_edges) {
        double at = edge + delay;
        on.push_back(at >= t.front() && at <= t.back() && value_at(t, state, at) > level);
    }
    return on;
}

double free_running_frequency(const std::vector<double>& t, const std::vector<double>& differential, double from,
                              double to, std::size_t min_periods) {
    if (t.size() != differential.size() || t.size() < 2)
        throw std::invalid_argument("free_running_frequency: uneven or empty record");
    std::vector<double> edges;
    for (double edge : crossings(t, differential, 0.0, Edge::rising))
        if (edge >= from && edge <= to) edges.push_back(edge);
    if (edges.size() < min_periods + 1)
        throw std::runtime_error("free_running_frequency: " + std::to_string(edges.size() > 0 ? edges.size() - 1 : 0) +
                                 " whole periods, fewer than asked");
    return static_cast<double>(edges.size() - 1) / (edges.back() - edges.front());
}

StartReading read_start(const std::vector<double>& t, const std::vector<double>& divider,
                        const std::vector<double>& probe, double level, double probe_start, double earliest_edge,
                        double lateness) {
    if (t.size() != divider.size() || t.size() != probe.size() || t.size() < 2)
        throw std::invalid_argument("read_start: uneven or empty record");
    auto first = crossings(t, divider, level, Edge::rising);
    if (first.empty()) throw std::runtime_error("read_start: the divider gave no rising edge");
    auto driven = crossings(t, probe, level, Edge::rising);
    if (driven.empty()) throw std::runtime_error("read_start: the reference driver's copy gave no rising edge");

    StartReading reading;
    reading.first_edge = first.front();
    reading.driver_delay = driven.front() - probe_start;
    if (!(reading.driver_delay > 0 && reading.driver_delay < 1e-9))
        throw std::runtime_error("read_start: the reference driver's delay read " +
                                 std::to_string(reading.driver_delay * 1e9) + " ns");
    if (reading.first_edge < earliest_edge)
        throw std::runtime_error("read_start: the divider's first edge came at " + std::to_string(reading.first_edge * 1e9) +
                                 " ns, so the imposed count did not hold");
    reading.reference = reading.first_edge - lateness - reading.driver_delay;
    return reading;
}

}  // namespace pll
