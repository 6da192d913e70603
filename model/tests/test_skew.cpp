#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "skew.hpp"

using Catch::Approx;

TEST_CASE("tap skew is the output spacing less the pin spacing") {
    // divider 50 ps ahead at the pins, divr 20 ps ahead of refr at the outputs
    double ref = 10e-9, div = ref - 50e-12;
    double refr = ref + 2e-9, divr = refr - 20e-12;
    CHECK(pll::tap_skew(ref, div, refr, divr) == Approx(30e-12).margin(1e-16));

    // refr and divr swapped, with ref and div or alone
    CHECK(pll::tap_skew(div, ref, divr, refr) == Approx(-30e-12).margin(1e-16));
    CHECK(pll::tap_skew(ref, div, divr, refr) == Approx(70e-12).margin(1e-16));

    // no lead and equal paths give no skew
    CHECK(pll::tap_skew(ref, ref, refr, refr) == Approx(0).margin(1e-18));
}

TEST_CASE("edges pair with their cycles in order") {
    std::vector<double> starts{0, 10e-9, 20e-9};
    // the second cycle's edge comes after the third cycle starts, as a late tap's does
    std::vector<double> edges{2e-9, 20.6e-9, 22e-9};
    auto paired = pll::edges_by_cycle(starts, edges, 16e-9);
    REQUIRE(paired.size() == 3);
    CHECK(paired[1] == Approx(20.6e-9));
    CHECK(paired[2] == Approx(22e-9));
}

TEST_CASE("a missing, extra or misplaced edge throws") {
    std::vector<double> starts{0, 10e-9, 20e-9};
    CHECK_THROWS(pll::edges_by_cycle(starts, {2e-9, 22e-9}, 16e-9));
    CHECK_THROWS(pll::edges_by_cycle(starts, {2e-9, 12e-9, 22e-9, 32e-9}, 16e-9));
    CHECK_THROWS(pll::edges_by_cycle(starts, {2e-9, 9e-9, 22e-9}, 16e-9));
    CHECK_THROWS(pll::edges_by_cycle(starts, {2e-9, 12e-9, 37e-9}, 16e-9));
    CHECK_THROWS(pll::edges_by_cycle({}, {}, 16e-9));
    CHECK_THROWS(pll::edges_by_cycle(starts, {}, 16e-9));
}

TEST_CASE("divr edges pair with the refr edge beside them") {
    std::vector<double> refr{2e-9, 13.25e-9, 20.7e-9};
    // the second pair lost its divr; the third cycle's divr comes first
    auto divr = pll::edges_near(refr, {1.99e-9, 20.65e-9}, 0.35e-9);
    REQUIRE(divr.size() == 3);
    REQUIRE(divr[0]);
    CHECK(*divr[0] == Approx(1.99e-9));
    CHECK_FALSE(divr[1]);
    REQUIRE(divr[2]);
    CHECK(*divr[2] == Approx(20.65e-9));
    CHECK_THROWS(pll::edges_near(refr, {1.9e-9, 2.1e-9}, 0.35e-9));
    CHECK_THROWS(pll::edges_near({}, {1e-9}, 0.35e-9));
    CHECK_THROWS(pll::edges_near(refr, {1e-9}, 0));
}

TEST_CASE("tap delays must step once a tap") {
    std::vector<double> delays;
    for (int tap = 0; tap < 8; ++tap) delays.push_back(2e-9 + tap * 1.25e-9);
    CHECK_NOTHROW(pll::check_tap_order(delays));

    // select one cycle late: the first cycle takes the previous deck's last tap
    auto late = delays;
    late.insert(late.begin(), 2e-9 + 7 * 1.25e-9);
    late.pop_back();
    CHECK_THROWS(pll::check_tap_order(late));

    // a tap taken twice
    auto repeated = delays;
    repeated[3] = repeated[2];
    CHECK_THROWS(pll::check_tap_order(repeated));
    CHECK_THROWS(pll::check_tap_order({2e-9}));
}

TEST_CASE("the worst value keeps its sign in either order") {
    CHECK(pll::signed_worst({-28e-12, 17e-12}) == Approx(-28e-12));
    CHECK(pll::signed_worst({17e-12, -28e-12}) == Approx(-28e-12));
    CHECK(pll::signed_worst({28e-12, -17e-12}) == Approx(28e-12));
    CHECK(pll::signed_worst({-17e-12, 28e-12}) == Approx(28e-12));
    CHECK_THROWS(pll::signed_worst({}));
}

TEST_CASE("rms spread is taken about the mean") {
    // mean 20, deviations -3 -1 1 3: rms sqrt(5)
    CHECK(pll::rms_spread({17e-12, 19e-12, 21e-12, 23e-12}) == Approx(2.2360680e-12).epsilon(1e-6));

    // a common offset does not count, one tap 16 ps off the other seven does
    std::vector<double> skews(8, -28e-12);
    CHECK(pll::rms_spread(skews) == Approx(0).margin(1e-18));
    skews[0] = -12e-12;
    CHECK(pll::rms_spread(skews) == Approx(16e-12 * std::sqrt(7.0) / 8).epsilon(1e-6));
    CHECK_THROWS(pll::rms_spread({}));
    CHECK_THROWS(pll::rms_spread({1e-12, std::nan("")}));
}

TEST_CASE("net charge integrates a current pulse") {
    // up: a 200 uA triangle 0.2 ns wide (20 fC); down: a 100 uA one (-10 fC)
    std::vector<double> t{0, 1e-9, 1.1e-9, 1.2e-9, 2e-9, 2.1e-9, 2.2e-9, 5e-9};
    std::vector<double> i{0, 0, 200e-6, 0, 0, -100e-6, 0, 0};
    CHECK(pll::net_charge(t, i, 0, 5e-9) == Approx(10e-15).epsilon(1e-9));
    CHECK(pll::net_charge(t, i, 0, 1.5e-9) == Approx(20e-15).epsilon(1e-9));
    // a window edge inside the pulse interpolates: a quarter of the up triangle
    CHECK(pll::net_charge(t, i, 0, 1.05e-9) == Approx(2.5e-15).epsilon(1e-9));
    CHECK_THROWS(pll::net_charge(t, i, 0, 6e-9));
    CHECK_THROWS(pll::net_charge({}, {}, 0, 1e-9));
    CHECK_THROWS(pll::net_charge(t, {0, 1}, 0, 1e-9));
}

TEST_CASE("pump offset is the charge over the current") {
    // 4.78 fC at 200 uA is 23.9 ps; at 100 uA it is twice that
    CHECK(pll::pump_offset(4.78e-15, 200e-6) == Approx(23.9e-12).epsilon(1e-9));
    CHECK(pll::pump_offset(4.78e-15, 100e-6) == Approx(47.8e-12).epsilon(1e-9));
    CHECK(pll::pump_offset(-4.78e-15, 200e-6) == Approx(-23.9e-12).epsilon(1e-9));
    CHECK_THROWS(pll::pump_offset(4.78e-15, 0));
    CHECK_THROWS(pll::pump_offset(4.78e-15, -200e-6));
    CHECK_THROWS(pll::pump_offset(std::nan(""), 200e-6));
}

TEST_CASE("edges fall into the window they start in") {
    std::vector<double> bounds{1e-9, 11e-9, 21e-9, 31e-9};
    // an edge before the first window and one after the last are left out, and a window may hold two
    auto split = pll::edges_in_windows(bounds, {0.5e-9, 2.5e-9, 11e-9, 10.9e-9, 22e-9, 30e-9, 32e-9});
    REQUIRE(split.size() == 3);
    REQUIRE(split[0].size() == 2);
    CHECK(split[0][1] == Approx(10.9e-9));
    REQUIRE(split[1].size() == 1);
    CHECK(split[1][0] == Approx(11e-9));
    CHECK(split[2].size() == 2);
    CHECK(pll::edges_in_windows(bounds, {}).at(1).empty());
    CHECK_THROWS(pll::edges_in_windows({1e-9}, {2e-9}));
    CHECK_THROWS(pll::edges_in_windows({11e-9, 1e-9}, {2e-9}));
}

TEST_CASE("every tap falls on both parities") {
    auto order = pll::both_parity_order({0, 1, 2, 3, 4, 5, 6, 7});
    CHECK(order == std::vector<int>{0, 1, 2, 3, 4, 5, 6, 7, 7, 0, 1, 2, 3, 4, 5, 6});
    CHECK(pll::both_parity_order({4, 5, 6, 7}) == std::vector<int>{4, 5, 6, 7, 7, 4, 5, 6});
    for (int tap = 0; tap < 8; ++tap) {
        int even = 0, odd = 0;
        for (std::size_t c = 0; c < order.size(); ++c)
            if (order[c] == tap) (c % 2 == 0 ? even : odd)++;
        CHECK(even == 1);
        CHECK(odd == 1);
    }
    CHECK_THROWS(pll::both_parity_order({0, 1, 2}));
    CHECK_THROWS(pll::both_parity_order({}));
}

TEST_CASE("the set whose pulse fell just before refr served it") {
    std::vector<double> a{5e-9, 25.6e-9}, b{15.7e-9};
    CHECK(pll::serving_set(a, b, 16e-9, 1e-9) == 1);
    CHECK(pll::serving_set(a, b, 26e-9, 1e-9) == 0);
    // the sets swapped give the other answer
    CHECK(pll::serving_set(b, a, 16e-9, 1e-9) == 0);
    // a pulse after refr or too long before it does not count
    CHECK_THROWS(pll::serving_set(a, b, 15.5e-9, 1e-9));
    CHECK_THROWS(pll::serving_set(a, b, 17e-9, 1e-9));
    // both sets at once
    CHECK_THROWS(pll::serving_set({15.8e-9}, {15.7e-9}, 16e-9, 1e-9));
    CHECK_THROWS(pll::serving_set(a, b, 16e-9, 0));
}

TEST_CASE("every tap in both sets is measured once") {
    std::vector<std::pair<int, int>> pairs;
    for (int tap = 0; tap < 8; ++tap)
        for (int set = 0; set < 2; ++set) pairs.push_back({tap, set});
    CHECK(pll::pair_coverage(pairs, 8).empty());

    auto twice = pairs;
    twice[7] = {2, 0};
    CHECK(pll::pair_coverage(twice, 8) == "tap 2 in set A measured twice");
    auto short_list = pairs;
    short_list.erase(short_list.begin() + 5);
    CHECK(pll::pair_coverage(short_list, 8) == "tap 2 in set B missing");
    CHECK(pll::pair_coverage({}, 8) == "tap 0 in set A missing");
    CHECK_THROWS(pll::pair_coverage({{8, 0}}, 8));
    CHECK_THROWS(pll::pair_coverage({{0, 2}}, 8));
}

TEST_CASE("a line far off the period means the slow bias") {
    CHECK_NOTHROW(pll::check_line_span(10.03e-9, 10e-9));
    CHECK_NOTHROW(pll::check_line_span(9.2e-9, 10e-9));
    CHECK_THROWS(pll::check_line_span(28.5e-9, 10e-9));
    CHECK_THROWS(pll::check_line_span(5e-9, 10e-9));
    CHECK_THROWS(pll::check_line_span(std::nan(""), 10e-9));
    CHECK_THROWS(pll::check_line_span(10e-9, 0));
}

TEST_CASE("tap 0's delay comes from cycles that step to a later tap") {
    // 2.8 ns through tap 0, 1.2 ns slots; tap 7 then tap 0 puts the tap-7 edge after the next
    // reference edge, and cycle 0's stray edge sits before cycle 1's
    double delay = 2.8e-9, slot = 1.2e-9, period = 10e-9;
    std::vector<int> taps{7, 0, 1, 2, 7, 0, 3};
    std::vector<double> refs, edges{8e-9};
    for (std::size_t c = 0; c < taps.size(); ++c) {
        refs.push_back(3e-9 + c * period);
        edges.push_back(refs.back() + delay + taps[c] * slot);
    }
    std::sort(edges.begin(), edges.end());
    CHECK(pll::tap0_delay(refs, taps, edges, slot) == Approx(delay).epsilon(1e-9));
    // a slower line moves it by the taps' share of the slot
    CHECK(pll::tap0_delay(refs, taps, edges, 1.25e-9) < delay);
    CHECK_THROWS(pll::tap0_delay(refs, {7, 6, 5, 4, 3, 2, 1}, edges, slot));
    CHECK_THROWS(pll::tap0_delay(refs, {0, 1}, edges, slot));
    CHECK_THROWS(pll::tap0_delay(refs, taps, edges, 0));
}
