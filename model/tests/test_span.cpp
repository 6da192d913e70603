#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <map>
#include <string>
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

TEST_CASE("start code solves span = a / (32 + code) + b through the trim's ends") {
    // 720 ns / (32 + code) + 1 ns: 10 ns at code 48, 23.5 ns at code 0, 5.53 ns at code 127
    auto span = [](int code) { return 720e-9 / (32 + code) + 1e-9; };
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, 10e-9) == 48);
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, span(20)) == 20);
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, span(100)) == 100);
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, 1.5e-9) == 127);
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, 0.5e-9) == 127);
    CHECK(pll::interpolated_code(span(0), span(127), 0, 127, 32, 60e-9) == 0);

    // without the fixed part the span is 720 ns / (32 + code), 10 ns at code 40
    auto starved = [](int code) { return 720e-9 / (32 + code); };
    CHECK(pll::interpolated_code(starved(0), starved(127), 0, 127, 32, 10e-9) == 40);
}

TEST_CASE("start code with the ends swapped, equal or missing throws") {
    auto span = [](int code) { return 720e-9 / (32 + code) + 1e-9; };
    CHECK_THROWS_AS(pll::interpolated_code(span(127), span(0), 0, 127, 32, 10e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::interpolated_code(10e-9, 10e-9, 0, 127, 32, 10e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::interpolated_code(0, 9e-9, 0, 127, 32, 10e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::interpolated_code(span(0), span(127), 0, 127, 0, 10e-9), std::invalid_argument);
}

TEST_CASE("code from the trim pins, bit 0 first") {
    CHECK(pll::code_from_levels({1.8, 1.8, 1.8, 1.8, 0, 1.8, 0}, 1.8) == 47);
    CHECK(pll::code_from_levels({0, 0, 0, 0, 1.8, 0, 1.8}, 1.8) == 80);
    CHECK(pll::code_from_levels({0.05, 0, 0, 0, 0, 0, 0}, 1.8) == 0);
    CHECK(pll::code_from_levels({1.71, 1.7, 1.71, 1.7, 1.71, 1.7, 1.71}, 1.71) == 127);
    CHECK_THROWS_AS(pll::code_from_levels({1.8, 0.9, 0, 0, 0, 0, 0}, 1.8), std::invalid_argument);
    CHECK_THROWS_AS(pll::code_from_levels({}, 1.8), std::invalid_argument);
    CHECK_THROWS_AS(pll::code_from_levels({1.8, 0}, 0), std::invalid_argument);
}

TEST_CASE("sampler answer: long when bb is high or the clock has not come") {
    CHECK(pll::sampler_long(1.8, 1.8, 1.8));
    CHECK_FALSE(pll::sampler_long(1.8, 0.01, 1.8));
    CHECK(pll::sampler_long(0.01, 0.01, 1.8));
    CHECK(pll::sampler_long(0.01, 1.8, 1.8));
    CHECK_THROWS_AS(pll::sampler_long(0.9, 1.8, 1.8), std::invalid_argument);
    CHECK_THROWS_AS(pll::sampler_long(1.8, 0.8, 1.8), std::invalid_argument);
}

TEST_CASE("n-th pulse pairs the n-th edges at tap 0 and the line's end") {
    std::vector<double> tap0{5.9e-9, 15.9e-9, 25.9e-9};
    std::vector<double> end{15.8e-9, 25.85e-9};
    CHECK(pll::nth_pulse(tap0, end, 0).span() == Approx(9.9e-9));
    CHECK(pll::nth_pulse(tap0, end, 1).span() == Approx(9.95e-9));
    CHECK(pll::nth_pulse(tap0, end, 1).launch == Approx(15.9e-9));
    CHECK_THROWS_AS(pll::nth_pulse(tap0, end, 2), std::invalid_argument);
    CHECK_THROWS_AS(pll::nth_pulse({}, end, 0), std::invalid_argument);
    CHECK_THROWS_AS(pll::nth_pulse(end, tap0, 0), std::invalid_argument);
}

TEST_CASE("sampler turnover is the span plus the data's lead over the clock") {
    // the data rose 3.0 ns after the clock: the sampler turns over 3.0 ns longer
    CHECK(pll::sampler_threshold(6.8e-9, 12.9e-9, 15.9e-9) == Approx(9.8e-9));
    CHECK(pll::sampler_threshold(10.2e-9, 16.3e-9, 15.9e-9) == Approx(9.8e-9));
    CHECK_THROWS_AS(pll::sampler_threshold(0, 12.9e-9, 15.9e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::sampler_threshold(2e-9, 15.9e-9, 12.9e-9), std::invalid_argument);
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

TEST_CASE("nodeset and held start from the operating point listing, node voltages only") {
    std::string log =
        "Note: Starting dynamic gmin stepping\n"
        "\tInitial Transient Solution\n--------------------------\n\n"
        "Node                                   Voltage\n----                                   -------\n"
        "vdd                                     1.7999\n"
        "xdut.nbias                             1.03124\n"
        "xdut.xbias.leg0                    3.84626e-07\n"
        "vsup#branch                        -0.00051197\n"
        "\n Source\tCurrent\n";
    auto nodeset = pll::operating_point_nodeset(log);
    CHECK(nodeset == ".nodeset v(vdd)=1.799900\n.nodeset v(xdut.nbias)=1.031240\n.nodeset v(xdut.xbias.leg0)=0.000000\n");
    CHECK_THROWS_AS(pll::operating_point_nodeset("Note: no listing\n"), std::invalid_argument);
    CHECK_THROWS_AS(pll::operating_point_nodeset("Initial Transient Solution\n----\nNode Voltage\n----\n\n"), std::invalid_argument);

    CHECK(pll::operating_point_ic(log, {"vdd"}) == ".ic v(xdut.nbias)=1.031240\n.ic v(xdut.xbias.leg0)=0.000000\n");
    CHECK(pll::operating_point_ic(log, {}) == ".ic v(vdd)=1.799900\n.ic v(xdut.nbias)=1.031240\n.ic v(xdut.xbias.leg0)=0.000000\n");
    CHECK_THROWS_AS(pll::operating_point_ic("Note: no listing\n", {}), std::invalid_argument);
    CHECK_THROWS_AS(pll::operating_point_ic("Initial Transient Solution\n----\nNode Voltage\n----\nvdd 1.8 garbled\n", {}),
                    std::invalid_argument);
}

TEST_CASE("a pulse is whole when tap 7 lies 7/8 of its span along") {
    CHECK(pll::whole_pulse(6.3e-9, 14.87e-9, 16.09e-9));
    CHECK(pll::whole_pulse(46.3e-9, 62.9e-9, 65.29e-9));
    // the same edges paired one pulse late, after a pulse was lost in the line
    CHECK_FALSE(pll::whole_pulse(6.3e-9, 24.87e-9, 26.09e-9));
    CHECK_FALSE(pll::whole_pulse(46.3e-9, 72.9e-9, 75.29e-9));
    CHECK_FALSE(pll::whole_pulse(46.3e-9, 62.9e-9, 46.0e-9));
    CHECK_FALSE(pll::whole_pulse(6.3e-9, 16.09e-9, 14.87e-9));
}

TEST_CASE("an arrival is matched to its own launch where the line lost pulses") {
    // launches every 10 ns with a 21.3 ns span, tap 7 at 7/8 of it; the pulses from 46.6 and
    // 56.6 ns were lost before tap 7 and before the end
    std::vector<double> tap0{46.6e-9, 56.6e-9, 66.6e-9, 76.6e-9, 86.6e-9};
    std::vector<double> tap7{74.6e-9, 85.24e-9, 95.24e-9, 105.24e-9};
    auto pulse = pll::arrived_pulse(tap0, tap7, 97.9e-9);
    CHECK(pulse.launch == Approx(76.6e-9));
    CHECK(pulse.span() == Approx(21.3e-9));
    CHECK(pll::arrived_pulse(tap0, tap7, 87.9e-9).launch == Approx(66.6e-9));
    // n-th edges would pair 46.6 ns with 87.9 ns and call it whole neither
    CHECK_FALSE(pll::whole_pulse(46.6e-9, 74.6e-9, 87.9e-9));
    CHECK_THROWS_AS(pll::arrived_pulse(tap0, {}, 97.9e-9), std::invalid_argument);
    CHECK_THROWS_AS(pll::arrived_pulse({}, tap7, 97.9e-9), std::invalid_argument);
}
