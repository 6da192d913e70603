#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <vector>

#include "agreement.hpp"

using Catch::Approx;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

std::vector<double> in_ps(const std::vector<double>& values) {
    std::vector<double> scaled;
    for (double value : values) scaled.push_back(value * ps);
    return scaled;
}

}  // namespace

// The model lies above the transistor run by 20 ps at most, at cycle 4, on a 300 ps step.
TEST_CASE("step comparison: known worst difference, zero crossings and undershoots") {
    auto transistor = in_ps({300, 240, 170, 90, 20, -30, -45, -40, -20, -5, 0, 2});
    auto model = in_ps({300, 250, 185, 102, 40, -21, -40, -38, -21, -6, -1, 1});
    auto agreement = pll::compare_steps(model, transistor, 12);
    CHECK(agreement.difference == Approx(20 * ps));
    CHECK(agreement.difference_cycle == 4);
    CHECK(agreement.error_pct == Approx(100.0 * 20 / 300));
    CHECK(agreement.transistor.zero_crossing == 5);
    CHECK(agreement.transistor.undershoot == Approx(-45 * ps));
    CHECK(agreement.model.zero_crossing == 5);
    CHECK(agreement.model.undershoot == Approx(-40 * ps));

    // Only the cycles asked for count
    auto early = pll::compare_steps(model, transistor, 4);
    CHECK(early.difference == Approx(15 * ps));
    CHECK(early.difference_cycle == 2);
    CHECK(early.model.zero_crossing == -1);
}

TEST_CASE("step comparison: the worst difference is found first or last, with its sign") {
    auto transistor = in_ps({100, 60, 30, 10, -5, -12, -10, -6});
    auto model = transistor;
    model[2] += 8 * ps;
    model[6] -= 12 * ps;
    auto later = pll::compare_steps(model, transistor, 8);
    CHECK(later.difference == Approx(-12 * ps));
    CHECK(later.difference_cycle == 6);
    CHECK(later.error_pct == Approx(12.0));

    model = transistor;
    model[2] -= 12 * ps;
    model[6] += 8 * ps;
    auto earlier = pll::compare_steps(model, transistor, 8);
    CHECK(earlier.difference == Approx(-12 * ps));
    CHECK(earlier.difference_cycle == 2);

    auto swapped = pll::compare_steps(transistor, model, 8);
    CHECK(swapped.difference == Approx(12 * ps));
    CHECK(swapped.difference_cycle == 2);
}

TEST_CASE("step shape of a negative step, and of one that never crosses") {
    auto negative = pll::step_shape(in_ps({-200, -100, 10, 30, 25, 5}), 6);
    CHECK(negative.zero_crossing == 2);
    CHECK(negative.undershoot == Approx(30 * ps));

    auto touching = pll::step_shape(in_ps({50, 20, 0, -3, 1}), 5);
    CHECK(touching.zero_crossing == 2);
    CHECK(touching.undershoot == Approx(-3 * ps));

    CHECK(pll::step_shape(in_ps({100, 80, 60}), 3).zero_crossing == -1);
}

TEST_CASE("step comparison refuses a missing, short or garbled record") {
    auto transistor = in_ps({300, 240, 170, 90});
    auto model = in_ps({300, 250, 185, 102});
    CHECK_THROWS(pll::compare_steps({}, transistor, 4));
    CHECK_THROWS(pll::compare_steps(model, {}, 4));
    CHECK_THROWS(pll::compare_steps(model, in_ps({300, 240, 170}), 4));
    CHECK_THROWS(pll::compare_steps(model, transistor, 0));
    auto garbled = model;
    garbled[3] = NAN;
    CHECK_THROWS(pll::compare_steps(garbled, transistor, 4));
    CHECK_THROWS(pll::compare_steps(model, in_ps({0, 240, 170, 90}), 4));
    CHECK_THROWS(pll::step_shape(in_ps({300, 240}), 3));
}

TEST_CASE("cycle errors pair each reference edge with the divider edge of its own cycle") {
    std::vector<double> reference{1 * ns, 11 * ns, 21 * ns, 31 * ns};
    // the first edge lies outside the first cycle, which starts 5 ns before its reference edge
    std::vector<double> divider{-5.5 * ns, 1.3 * ns, 11.2 * ns, 20.9 * ns};
    auto errors = pll::cycle_errors(reference, divider, 3);
    REQUIRE(errors.size() == 3);
    CHECK(errors[0] == Approx(0.3 * ns));
    CHECK(errors[1] == Approx(0.2 * ns));
    CHECK(errors[2] == Approx(-0.1 * ns));

    CHECK_THROWS(pll::cycle_errors(reference, divider, 4));
    CHECK_THROWS(pll::cycle_errors(reference, {1.3 * ns, 20.9 * ns}, 3));
    CHECK_THROWS(pll::cycle_errors(reference, {1.3 * ns, 11.2 * ns, 14 * ns, 20.9 * ns}, 3));
    CHECK_THROWS(pll::cycle_errors(reference, {-3 * ns, 1.3 * ns, 11.2 * ns, 20.9 * ns}, 3));
    CHECK_THROWS(pll::cycle_errors(reference, divider, 0));
}

TEST_CASE("cycle of a time counts reference edges from the first") {
    std::vector<double> reference{1 * ns, 11 * ns, 21 * ns};
    CHECK(pll::cycle_at(reference, 1 * ns) == 0);
    CHECK(pll::cycle_at(reference, 11.2 * ns) == 1);
    CHECK(pll::cycle_at(reference, 25 * ns) == 2);
    CHECK_THROWS(pll::cycle_at(reference, 0.5 * ns));
    CHECK_THROWS(pll::cycle_at({}, 5 * ns));
}
