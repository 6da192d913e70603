#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>
#include <vector>

#include "loop.hpp"
#include "sample_figures.hpp"

using Catch::Approx;

namespace {

constexpr double ps = 1e-12;

std::vector<double> times_ps(std::vector<double> values) {
    for (double& v : values) v *= ps;
    return values;
}

}  // namespace

TEST_CASE("the static phase error is the worst sum of a pump offset and a pair's skew") {
    // -20 ps with tap 3 of set A (-30 ps) gives 50 ps. Adding magnitudes would give 60 ps
    // (-20 and +40), and subtracting the skew 60 ps as well.
    auto a = times_ps({10, 10, 10, -30, 10, 10, 10, 10});
    auto b = times_ps({0, 0, 0, 0, 0, 0, 40, 0});
    auto worst = pll::worst_phase_error(times_ps({-20, 5}), a, b);
    CHECK(worst.value == Approx(50 * ps));
    CHECK(worst.offset_index == 0);
    CHECK(worst.tap == 3);
    CHECK(worst.set == 0);

    auto reordered = pll::worst_phase_error(times_ps({5, -20}), b, a);
    CHECK(reordered.value == Approx(50 * ps));
    CHECK(reordered.offset_index == 1);
    CHECK(reordered.tap == 3);
    CHECK(reordered.set == 1);

    // with a positive offset the other sign wins
    auto positive = pll::worst_phase_error(times_ps({25}), a, b);
    CHECK(positive.value == Approx(65 * ps));
    CHECK(positive.tap == 6);
    CHECK(positive.set == 1);
}

TEST_CASE("a missing or garbled offset or skew makes worst_phase_error throw") {
    auto a = times_ps({1, 2, 3, 4, 5, 6, 7, 8});
    CHECK_THROWS(pll::worst_phase_error({}, a, a));
    CHECK_THROWS(pll::worst_phase_error({0}, times_ps({1, 2, 3, 4, 5, 6, 7}), a));
    CHECK_THROWS(pll::worst_phase_error({0}, a, times_ps({1, 2, 3, 4, 5, 6, 7, 8, 9})));
    auto holed = a;
    holed[4] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(pll::worst_phase_error({0}, a, holed));
    CHECK_THROWS(pll::worst_phase_error({std::numeric_limits<double>::infinity()}, a, a));
}

// The event model reads the line at the divider's edges, once a cycle, so the lines at 3 fr / 2,
// 5 fr / 2 and so on fold onto it as well. Above the filter's pole the loop gain falls as 1 / f^2,
// and the sum of 1 / (k + 1/2)^2 over every k is pi^2 against 8 for the two images at +-fr / 2,
// so the sampled amplitude is 2 |H(fr/2)| x the half offset x pi^2 / 8. The rms of the line
// that the jitter adds is that of the two images alone.
TEST_CASE("the sets' offset line in the event model is twice |H(fr/2)| times its half") {
    auto p = pll::loop::nominal_parameters();
    const double half = 5 * ps;
    p.odd_offset = half;
    p.even_offset = -half;
    pll::loop::FixedRun run;
    run.start.vctrl = run.start.vctrl_zero = p.lock_vctrl;
    run.cycles = 3000;
    run.randomize = true;
    run.taps = {0};
    auto records = pll::loop::run_fixed(p, {}, run);
    double alternating = 0;
    std::size_t from = 1000;
    for (std::size_t i = from; i < records.size(); ++i) alternating += records[i].error * (i % 2 == 0 ? 1 : -1);
    alternating /= static_cast<double>(records.size() - from);

    double gain = std::abs(pll::loop::closed_loop(p, p.fr / 2, pll::loop::loop_delay(p)));
    double folded = M_PI * M_PI / 8;
    CHECK(std::fabs(alternating) == Approx(2 * gain * half * folded).epsilon(0.02));
    CHECK(pll::set_offset_line_rms(p, 2 * half) == Approx(std::fabs(alternating) / folded / std::sqrt(2.0)).epsilon(0.02));
    CHECK(pll::set_offset_line_rms(p, -2 * half) == Approx(std::sqrt(2.0) * gain * half));
    CHECK_THROWS(pll::set_offset_line_rms(p, std::numeric_limits<double>::quiet_NaN()));
}
