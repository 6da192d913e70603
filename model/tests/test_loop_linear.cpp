#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>
#include <vector>

#include "linear.hpp"

using Catch::Approx;

namespace {

// Without Cp and delay the loop is the textbook second-order one
pll::loop::Parameters second_order() {
    auto p = pll::loop::nominal_parameters();
    p.Cp = 1e-20;
    p.sampling_delay = p.randomizer_delay = 0;
    return p;
}

}  // namespace

TEST_CASE("second-order loop: bandwidth, peaking and noise bandwidth of the closed forms") {
    auto p = second_order();
    double wn = std::sqrt(p.icp * p.kvco / (p.N * p.Cz));   // Kvco in Hz/V, so no 2 pi
    double zeta = wn * p.R * p.Cz / 2;
    double a = 1 + 2 * zeta * zeta;
    double bandwidth = wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * M_PI);

    double peak = wn * std::sqrt((std::sqrt(1 + 8 * zeta * zeta) - 1) / (4 * zeta * zeta));
    std::complex<double> s(0, peak);
    double peaking = 20 * std::log10(std::abs((2 * zeta * wn * s + wn * wn) / (s * s + 2 * zeta * wn * s + wn * wn)));

    auto figures = pll::loop::linear_figures(p);
    CHECK(figures.bandwidth == Approx(bandwidth).epsilon(1e-6));
    CHECK(figures.bandwidth == Approx(1.8205e6).epsilon(1e-4));
    CHECK(figures.peaking_db == Approx(peaking).epsilon(1e-6));
    CHECK(figures.peak_frequency == Approx(peak / (2 * M_PI)).epsilon(1e-4));
    CHECK(figures.noise_bandwidth == Approx(wn / 2 * (zeta + 1 / (4 * zeta))).epsilon(1e-5));
}

TEST_CASE("nominal loop with 9.4 ns of delay: 2.58 MHz and 0.91 dB") {
    auto p = pll::loop::nominal_parameters();
    auto figures = pll::loop::linear_figures(p);
    CHECK(figures.bandwidth == Approx(2.583e6).epsilon(2e-3));
    CHECK(figures.peaking_db == Approx(0.909).margin(0.005));
    CHECK(figures.noise_bandwidth == Approx(3.186e6).epsilon(2e-3));

    // More delay lifts the peaking, half the pump narrows the loop
    auto slower = p;
    slower.randomizer_delay = 20e-9;
    CHECK(pll::loop::linear_figures(slower).peaking_db > figures.peaking_db + 0.3);
    auto weaker = p;
    weaker.icp = p.icp / 2;
    CHECK(pll::loop::linear_figures(weaker).bandwidth < 0.7 * figures.bandwidth);
}

TEST_CASE("skew ramp of 0 to 15 ps over 8 taps gives 1.24 ps at the output") {
    std::vector<double> skews;
    for (int k = 0; k < 8; ++k) skews.push_back(15e-12 * k / 7);
    double mean = 0, square = 0;
    for (double skew : skews) mean += skew / 8;
    for (double skew : skews) square += (skew - mean) * (skew - mean) / 8;
    double spread = std::sqrt(square);
    CHECK(spread == Approx(4.910e-12).epsilon(1e-3));

    auto p = pll::loop::nominal_parameters();
    double enbw = pll::loop::linear_figures(p).noise_bandwidth;
    CHECK(std::sqrt(2 * enbw / p.fr) == Approx(0.25).margin(0.01));
    CHECK(pll::loop::output_jitter(p, spread) == Approx(1.24e-12).epsilon(0.1));
}

TEST_CASE("step response starts at the step, ends at zero and follows the residues") {
    auto p = pll::loop::nominal_parameters();
    pll::loop::StepResponse response(p, 200e-12, 0);
    CHECK(response(0) == Approx(200e-12).epsilon(1e-9));
    CHECK(std::fabs(response(50e-6)) < 1e-15);
    CHECK(response.poles().size() == 3);

    // Without Cp the error is step (cos - zeta sin-term) e^(-zeta wn t) of the second-order loop
    auto q = second_order();
    q.Cp = 1e-18;
    double wn = std::sqrt(q.icp * q.kvco / (q.N * q.Cz));
    double zeta = wn * q.R * q.Cz / 2;
    double root = wn * std::sqrt(zeta * zeta - 1);
    pll::loop::StepResponse plain(q, 1.0, 0);
    for (double t : {20e-9, 100e-9, 400e-9, 2e-6}) {
        double expected = std::exp(-zeta * wn * t) * (std::cosh(root * t) - zeta * wn / root * std::sinh(root * t));
        CHECK(plain(t) == Approx(expected).margin(1e-6));
    }
}

TEST_CASE("polynomial roots of a known quartic") {
    // (x + 1)(x + 2)(x^2 + 2x + 5)
    auto roots = pll::loop::polynomial_roots({10, 19, 13, 5, 1});
    int found = 0;
    for (auto expected : {std::complex<double>(-1, 0), std::complex<double>(-2, 0), std::complex<double>(-1, 2),
                          std::complex<double>(-1, -2)})
        for (auto root : roots)
            if (std::abs(root - expected) < 1e-9) ++found;
    CHECK(found == 4);
    CHECK_THROWS(pll::loop::polynomial_roots({3}));
}
