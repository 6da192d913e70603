#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <map>
#include <stdexcept>
#include <vector>

#include "span.hpp"

using Catch::Approx;
using pll::edge_delay;
using pll::settle_trim;

namespace {

constexpr double slow_period = 1 / 97.5e6;
constexpr double fast_period = 1 / 102.5e6;

// sampler answers from a table, counting how often each code is asked
struct Sampler {
    std::vector<bool> long_at;
    std::map<int, int> asked;
    bool operator()(int code) {
        ++asked[code];
        return long_at.at(static_cast<std::size_t>(code));
    }
};

std::vector<bool> table(std::initializer_list<std::pair<int, bool>> runs) {
    std::vector<bool> answers;
    for (auto [until, value] : runs)
        while (static_cast<int>(answers.size()) <= until) answers.push_back(value);
    return answers;
}

}  // namespace

TEST_CASE("span runs from the first tap-0 edge to the next edge at the line's end") {
    std::vector<double> tap0{1.0e-9, 1.75e-9, 11.0e-9};
    std::vector<double> end{0.4e-9, 10.9e-9, 11.65e-9};
    CHECK(edge_delay(tap0, end) == Approx(9.9e-9));
    CHECK(edge_delay({1.0e-9}, {10.9e-9}) == Approx(9.9e-9));
}

TEST_CASE("span without an edge throws") {
    CHECK_THROWS_AS(edge_delay({}, {10.9e-9}), std::invalid_argument);
    CHECK_THROWS_AS(edge_delay({1.0e-9}, {}), std::invalid_argument);
    CHECK_THROWS_AS(edge_delay({1.0e-9}, {0.4e-9, 1.0e-9}), std::invalid_argument);
}

TEST_CASE("pair offset is the second edge less the first") {
    CHECK(pll::pair_offset({1.0e-9, 1.76e-9, 11.0e-9}) == Approx(0.76e-9));
    CHECK_THROWS_AS(pll::pair_offset({1.0e-9}), std::invalid_argument);
    CHECK_THROWS_AS(pll::pair_offset({}), std::invalid_argument);
}

TEST_CASE("trim spare at both ends, as a share of the range") {
    auto reaching = pll::trim_spare(12e-9, 9.5e-9, slow_period, fast_period);
    CHECK(reaching.long_end == Approx(0.697436).epsilon(1e-5));
    CHECK(reaching.short_end == Approx(0.102439).epsilon(1e-5));

    auto short_of_both = pll::trim_spare(10.0e-9, 9.9e-9, slow_period, fast_period);
    CHECK(short_of_both.long_end == Approx(-2.564103).epsilon(1e-5));
    CHECK(short_of_both.short_end == Approx(-1.439024).epsilon(1e-5));

    // too slow at every code: far past the slow period, well short of the fast one
    auto slow_line = pll::trim_spare(13.6e-9, 13.3e-9, slow_period, fast_period);
    CHECK(slow_line.long_end == Approx(11.145299).epsilon(1e-5));
    CHECK(slow_line.short_end == Approx(-11.813008).epsilon(1e-5));
}

TEST_CASE("trim spare with the ends swapped or missing throws") {
    CHECK_THROWS_AS(pll::trim_spare(9.5e-9, 12e-9, slow_period, fast_period), std::invalid_argument);
    CHECK_THROWS_AS(pll::trim_spare(10e-9, 10e-9, slow_period, fast_period), std::invalid_argument);
    CHECK_THROWS_AS(pll::trim_spare(12e-9, 0, slow_period, fast_period), std::invalid_argument);
}

TEST_CASE("trim step is the change of one code over the span at the code") {
    CHECK(pll::trim_step(10.0e-9, 10.12e-9) == Approx(0.012));
    CHECK(pll::trim_step(10.12e-9, 10.0e-9) == Approx(0.011858).epsilon(1e-4));
    CHECK_THROWS_AS(pll::trim_step(0, 10e-9), std::invalid_argument);
}

TEST_CASE("span error picks the worse of the two dither codes in either order") {
    CHECK(pll::span_error(9.72e-9, 10e-9) == Approx(-0.028));
    CHECK(pll::worse_span_error(9.8e-9, 10.3e-9, 10e-9) == Approx(0.03));
    CHECK(pll::worse_span_error(10.3e-9, 9.8e-9, 10e-9) == Approx(0.03));
    CHECK(pll::worse_span_error(9.6e-9, 10.3e-9, 10e-9) == Approx(-0.04));
    CHECK(pll::worse_span_error(10.3e-9, 9.6e-9, 10e-9) == Approx(-0.04));
    CHECK_THROWS_AS(pll::worse_span_error(-1, 10e-9, 10e-9), std::invalid_argument);
}

TEST_CASE("relative change against the reference") {
    CHECK(pll::relative_change(9.71e-9, 9.72e-9) == Approx(-0.0010288).epsilon(1e-4));
    CHECK(pll::relative_change(9.72e-9, 9.71e-9) == Approx(0.0010299).epsilon(1e-4));
    CHECK_THROWS_AS(pll::relative_change(1, 0), std::invalid_argument);
}

TEST_CASE("start code interpolates 1/span between the trim's ends") {
    // span = 720 ns / (16 + code): 10 ns at code 56
    auto span = [](int code) { return 720e-9 / (16 + code); };
    CHECK(pll::interpolated_code(span(0), span(63), 0, 63, 10e-9) == 56);
    CHECK(pll::interpolated_code(span(0), span(63), 0, 63, span(20)) == 20);
    CHECK(pll::interpolated_code(span(0), span(63), 0, 63, 8e-9) == 63);
    CHECK(pll::interpolated_code(span(0), span(63), 0, 63, 60e-9) == 0);
    CHECK_THROWS_AS(pll::interpolated_code(10e-9, 10e-9, 0, 63, 10e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::interpolated_code(0, 9e-9, 0, 63, 10e-9), std::invalid_argument);
}

TEST_CASE("trim settles where the sampler's answer changes sign") {
    Sampler sampler{table({{39, true}, {63, false}}), {}};
    auto up = settle_trim(35, 0, 63, std::ref(sampler));
    CHECK(up.code == 40);
    CHECK(up.other == 39);
    CHECK_FALSE(up.at_end);
    CHECK(up.visited == std::vector<int>{35, 36, 37, 38, 39, 40});

    auto down = settle_trim(45, 0, 63, std::ref(sampler));
    CHECK(down.code == 39);
    CHECK(down.other == 40);
    CHECK_FALSE(down.at_end);
    CHECK(down.visited == std::vector<int>{45, 44, 43, 42, 41, 40, 39});
}

TEST_CASE("a sampler that never changes sign ends the search at the trim's end") {
    Sampler always_long{table({{63, true}}), {}};
    auto top = settle_trim(60, 0, 63, std::ref(always_long));
    CHECK(top.code == 63);
    CHECK(top.other == 62);
    CHECK(top.at_end);
    CHECK(top.visited == std::vector<int>{60, 61, 62, 63});

    auto started_there = settle_trim(63, 0, 63, std::ref(always_long));
    CHECK(started_there.code == 63);
    CHECK(started_there.other == 62);
    CHECK(started_there.at_end);
    CHECK(started_there.visited == std::vector<int>{63});

    Sampler always_short{table({{63, false}}), {}};
    auto bottom = settle_trim(3, 0, 63, std::ref(always_short));
    CHECK(bottom.code == 0);
    CHECK(bottom.other == 1);
    CHECK(bottom.at_end);
}

TEST_CASE("a sampler that is not monotonic stops the walk at its first sign change") {
    Sampler sampler{table({{29, true}, {33, false}, {40, true}, {63, false}}), {}};
    auto up = settle_trim(36, 0, 63, std::ref(sampler));
    CHECK(up.code == 41);
    CHECK(up.other == 40);
    CHECK_FALSE(up.at_end);

    auto down = settle_trim(32, 0, 63, std::ref(sampler));
    CHECK(down.code == 29);
    CHECK(down.other == 30);
    for (auto [code, count] : sampler.asked) CHECK(count == 1);
}

TEST_CASE("trim search without a sampler or a range throws") {
    Sampler sampler{table({{63, true}}), {}};
    CHECK_THROWS_AS(settle_trim(10, 0, 63, {}), std::invalid_argument);
    CHECK_THROWS_AS(settle_trim(64, 0, 63, std::ref(sampler)), std::invalid_argument);
    CHECK_THROWS_AS(settle_trim(-1, 0, 63, std::ref(sampler)), std::invalid_argument);
    CHECK_THROWS_AS(settle_trim(0, 63, 63, std::ref(sampler)), std::invalid_argument);
}
