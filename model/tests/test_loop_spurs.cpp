#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <random>
#include <vector>

#include "linear.hpp"
#include "spurs.hpp"

using Catch::Approx;

namespace {

constexpr double period = 10e-9;

// Fixed-seed uniform taps
std::vector<int> random_taps(int n, std::size_t count, unsigned seed) {
    std::mt19937 generator(seed);
    std::uniform_int_distribution<int> tap(0, n - 1);
    std::vector<int> taps(count);
    for (auto& entry : taps) entry = tap(generator);
    return taps;
}

void check_spread_spectrum(int n) {
    const double tap_step = period / n;
    const std::size_t cycles = 256 * 400;
    auto taps = random_taps(n, cycles, 7);
    std::vector<double> charges(cycles, 40e-15);

    // Lines at harmonics: nulled below n fr, whole at n fr
    for (int harmonic = 1; harmonic <= n; ++harmonic) {
        double f = harmonic / period;
        double expected = pll::loop::discrete_part(f, n, tap_step);
        CHECK(expected == Approx(harmonic == n ? 1.0 : 0.0).margin(1e-12));
        CHECK(pll::loop::measured_discrete_part(charges, taps, f, tap_step) == Approx(expected).margin(2e-4));
    }

    // Continuous part between the lines, read where the segment's Dirichlet kernel is zero
    for (double offset : {0.25, 0.5, 0.75}) {
        double f = (1 + offset) / period;
        double expected = pll::loop::continuous_part(f, n, tap_step);
        double measured = pll::loop::measured_continuous_part(charges, taps, f, period, tap_step, 256);
        CHECK(measured == Approx(expected).epsilon(0.12));
    }
}

}  // namespace

TEST_CASE("spread spectrum over 2 positions from a pulse train matches |A|^2 and 1 - |A|^2") {
    check_spread_spectrum(2);
    // n = 2: 1 - |A|^2 = sin^2(pi f Td), 1/2 at 1.5 fr and 0.854 at 1.25 fr
    CHECK(pll::loop::continuous_part(1.5 / period, 2, period / 2) == Approx(0.5).margin(1e-12));
    CHECK(pll::loop::continuous_part(1.25 / period, 2, period / 2) == Approx(0.8536).margin(1e-4));
}

TEST_CASE("spread spectrum over 16 positions from a pulse train matches |A|^2 and 1 - |A|^2") {
    check_spread_spectrum(16);
}

TEST_CASE("a span 3% long moves the nulls to k / (n Td)") {
    const int n = 8;
    const double tap_step = 1.03 * period / n;
    const std::size_t cycles = 1000000;
    auto taps = random_taps(n, cycles, 11);
    std::vector<double> charges(cycles, 1.0);

    for (int k = 1; k < n; ++k) {
        double null = k / (n * tap_step);
        CHECK(pll::loop::discrete_part(null, n, tap_step) < 1e-20);
        CHECK(pll::loop::measured_discrete_part(charges, taps, null, tap_step) < 1e-4);
    }

    // At fr itself the line is no longer nulled: |sin(1.03 pi) / (8 sin(1.03 pi / 8))|^2 = 8.9e-4
    double at_fr = pll::loop::discrete_part(1 / period, n, tap_step);
    CHECK(at_fr == Approx(8.90e-4).epsilon(0.01));
    CHECK(pll::loop::measured_discrete_part(charges, taps, 1 / period, tap_step) == Approx(at_fr).epsilon(0.15));
}

TEST_CASE("reference spur at 1 uA of pump current at fr is -68.6 dBc") {
    // |Z(fr)| = |(R + 1/(jwCz)) / (1 + jwCp (R + 1/(jwCz)))| = 496.81 ohm at 100 MHz, so
    // 20 log(1e-6 x 496.81 x 150e6 / 2e8) = 20 log(3.7261e-4) = -68.575 dBc
    auto p = pll::loop::nominal_parameters();
    CHECK(std::abs(pll::loop::filter_impedance(p, p.fr)) == Approx(496.81).epsilon(1e-4));
    CHECK(pll::loop::reference_spur_dbc(p, 1e-6) == Approx(-68.575).margin(0.01));
    CHECK(pll::loop::reference_spur_dbc(p, 2e-6) == Approx(-68.575 + 6.021).margin(0.01));
    CHECK_THROWS(pll::loop::reference_spur_dbc(p, 0));
}

TEST_CASE("spur rejection from a run's charges and taps") {
    std::vector<double> charges(800, 30e-15);
    std::vector<int> taps(800);
    for (std::size_t i = 0; i < taps.size(); ++i) taps[i] = static_cast<int>(i % 8);

    // One narrow pulse a cycle has a line of 2 Q fr, and eight evenly spread ones none
    std::vector<int> still(800, 0);
    CHECK(pll::loop::current_at_reference(charges, still, period, period / 8) == Approx(2 * 30e-15 / period).epsilon(1e-9));
    CHECK(pll::loop::spur_rejection_db(charges, taps, period, period / 8) > 150);

    // Tap 4 alone moves every pulse by half a period: same line, no rejection
    std::vector<int> half(800, 4);
    CHECK(pll::loop::spur_rejection_db(charges, half, period, period / 8) == Approx(0).margin(1e-9));

    // Charge that differs by tap leaves its own line: taps 0 and 4 alternate, 40 and 20 fC
    std::vector<double> unequal;
    std::vector<int> pair;
    for (int i = 0; i < 800; ++i) {
        unequal.push_back(i % 2 ? 20e-15 : 40e-15);
        pair.push_back(i % 2 ? 4 : 0);
    }
    // off: 2 x 30 fC fr, on: 2 x (40 - 20) / 2 fC fr, so 20 log(30 / 10)
    CHECK(pll::loop::spur_rejection_db(unequal, pair, period, period / 8) == Approx(20 * std::log10(3.0)).margin(1e-9));

    CHECK_THROWS(pll::loop::spur_rejection_db({}, {}, period, period / 8));
    CHECK_THROWS(pll::loop::spur_rejection_db({1e-15, 2e-15}, {0}, period, period / 8));
}
