#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <complex>
#include <map>
#include <stdexcept>
#include <vector>

#include "spectrum.hpp"

using Catch::Approx;

namespace {

constexpr double fr = 100e6;
constexpr double period = 1 / fr;

struct Record {
    std::vector<double> t, x;
};

// one trapezoidal pulse of charge q: 10 ps edges and 20 ps flat top, starting at `at`
void add_pulse(Record& record, double at, double q) {
    const double edge = 10e-12, top = 20e-12;
    double height = q / (edge + top);
    record.t.insert(record.t.end(), {at, at + edge, at + edge + top, at + 2 * edge + top});
    record.x.insert(record.x.end(), {0, height, height, 0});
}

// a current of pulses, one a period at offset[n] with charge charge[n], zero between them
Record pulse_train(const std::vector<double>& offset, const std::vector<double>& charge) {
    Record record{{0}, {0}};
    for (std::size_t n = 0; n < offset.size(); ++n) add_pulse(record, static_cast<double>(n) * period + offset[n], charge[n]);
    record.t.push_back(static_cast<double>(offset.size()) * period);
    record.x.push_back(0);
    return record;
}

}  // namespace

TEST_CASE("line of a sinusoid is its amplitude and not half or twice it") {
    Record record;
    for (int n = 0; n <= 4000; ++n) {
        double t = n * 4 * period / 4000;
        record.t.push_back(t);
        record.x.push_back(3e-6 * std::sin(2 * M_PI * fr * t) + 1e-6 * std::cos(2 * M_PI * 2 * fr * t) + 0.5e-6);
    }
    auto line = pll::line_at(record.t, record.x, fr, 0, 4 * period, 2000);
    CHECK(std::abs(line) == Approx(3e-6).epsilon(1e-4));
    CHECK(std::arg(line) == Approx(-M_PI / 2).margin(2e-3));
    CHECK(std::abs(pll::line_at(record.t, record.x, 2 * fr, 0, 4 * period, 2000)) == Approx(1e-6).epsilon(1e-4));
}

TEST_CASE("one narrow pulse a period gives 2 Q fr at fr") {
    const double q = 5e-15;
    auto record = pulse_train(std::vector<double>(3, 2e-9), std::vector<double>(3, q));
    auto line = pll::line_at(record.t, record.x, fr, 0, 3 * period, 5000);
    CHECK(std::abs(line) == Approx(2 * q * fr).epsilon(1e-3));
    CHECK(std::abs(line) * 1e9 == Approx(1000).epsilon(1e-3));
}

TEST_CASE("eight equal pulses spread evenly over eight periods leave almost no line at fr") {
    const double q = 5e-15;
    std::vector<double> offset;
    for (int k = 0; k < 8; ++k) offset.push_back(1e-9 + k * period / 8);
    auto record = pulse_train(offset, std::vector<double>(8, q));
    auto line = pll::line_at(record.t, record.x, fr, 0, 8 * period, 5000);
    CHECK(std::abs(line) < 1e-6 * 2 * q * fr);
}

TEST_CASE("one changed pulse of eight leaves its own difference over eight") {
    const double q = 5e-15, extra = 1e-15;
    std::vector<double> offset, charge(8, q);
    for (int k = 0; k < 8; ++k) offset.push_back(1e-9 + k * period / 8);
    charge[3] += extra;
    auto record = pulse_train(offset, charge);
    auto line = pll::line_at(record.t, record.x, fr, 0, 8 * period, 5000);
    CHECK(std::abs(line) == Approx(2 * extra * fr / 8).epsilon(2e-3));
    CHECK(std::abs(line) * 1e9 == Approx(25).epsilon(2e-3));
}

TEST_CASE("sequence built from per-tap cycles matches the long waveform it stands for") {
    auto taps = pll::prbs_taps(0x5b, 127);
    std::vector<double> charge{5e-15, 5.4e-15, 4.8e-15, 5.1e-15, 5.0e-15, 4.7e-15, 5.3e-15, 5.2e-15};
    std::vector<double> offsets, charges;
    for (int tap : taps) {
        offsets.push_back(0.5e-9 + tap * 1.25e-9);
        charges.push_back(charge[static_cast<std::size_t>(tap)]);
    }
    auto direct = pulse_train(offsets, charges);
    auto expected = pll::line_at(direct.t, direct.x, fr, 0, 127 * period, 2000);

    std::map<pll::TapSet, std::vector<double>> cycles;
    for (int tap = 0; tap < 8; ++tap) {
        auto single = pulse_train({0.5e-9 + tap * 1.25e-9}, {charge[static_cast<std::size_t>(tap)]});
        cycles[{tap, 0}] = pll::cell_averages(single.t, single.x, 0, period, 2000);
        cycles[{tap, 1}] = cycles[{tap, 0}];
    }
    auto record = pll::sequence_record(cycles, taps, 1);
    REQUIRE(record.size() == 254 * 2000);
    auto built = pll::dft_bin(record, 254);
    CHECK(std::abs(built) == Approx(std::abs(expected)).epsilon(1e-6));
    CHECK(std::abs(built - expected) < 1e-6 * std::abs(expected));

    // a tenth of the bypass line or less, so the sequence did spread the pulses
    CHECK(std::abs(built) < 0.1 * 2 * 5e-15 * fr);
}

TEST_CASE("PRBS runs 127 cycles with tap 0 once less than the others") {
    auto taps = pll::prbs_taps(0x5b, 254);
    CHECK(taps[0] == 3);
    CHECK(taps[1] == 6);
    CHECK(taps[2] == 6);
    std::map<int, int> count;
    for (std::size_t n = 0; n < 127; ++n) {
        CHECK(taps[n] == taps[n + 127]);
        ++count[taps[n]];
    }
    CHECK(count[0] == 15);
    for (int tap = 1; tap < 8; ++tap) CHECK(count[tap] == 16);
    CHECK_THROWS_AS(pll::prbs_taps(0, 10), std::runtime_error);
}

TEST_CASE("shortest run holding every tap") {
    std::vector<int> taps{0, 0, 1, 2, 1, 0, 2, 2};
    auto run = pll::shortest_covering_run(taps, 3);
    CHECK(run.start == 1);
    CHECK(run.length == 3);
    auto wrapped = pll::shortest_covering_run({2, 2, 0, 2, 2, 2, 1}, 3);
    CHECK(wrapped.start == 6);
    CHECK(wrapped.length == 4);
    auto prbs = pll::shortest_covering_run(pll::prbs_taps(0x5b, 127), 8);
    CHECK(prbs.start == 71);
    CHECK(prbs.length == 9);
    CHECK_THROWS_AS(pll::shortest_covering_run({0, 1, 1}, 3), std::runtime_error);
    CHECK_THROWS_AS(pll::shortest_covering_run({}, 3), std::runtime_error);
}

TEST_CASE("spur formula against a hand-worked number") {
    // 1 uA into 500 ohm is 0.5 mV; 150 MHz/V makes 75 kHz of deviation, over 2 x 100 MHz is 3.75e-4
    CHECK(pll::spur_dbc(1e-6, 500, 150e6, 100e6) == Approx(-68.519).margin(1e-3));
    CHECK(pll::spur_dbc(2e-6, 500, 150e6, 100e6) - pll::spur_dbc(1e-6, 500, 150e6, 100e6) == Approx(6.0206).margin(1e-4));
    CHECK_THROWS_AS(pll::spur_dbc(0, 500, 150e6, 100e6), std::runtime_error);
    CHECK_THROWS_AS(pll::spur_dbc(1e-6, -1, 150e6, 100e6), std::runtime_error);
}

TEST_CASE("mean of cycles and the cells of a record") {
    auto mean = pll::mean_cycle({{1, 2, 3}, {3, 4, 5}});
    CHECK(mean == std::vector<double>{2, 3, 4});
    CHECK_THROWS_AS(pll::mean_cycle({{1, 2}, {1, 2, 3}}), std::runtime_error);
    CHECK_THROWS_AS(pll::mean_cycle({}), std::runtime_error);

    // a ramp's cells hold its mean over each cell
    auto cells = pll::cell_averages({0, 4}, {0, 8}, 0, 4, 4);
    CHECK(cells == std::vector<double>{1, 3, 5, 7});
}

TEST_CASE("empty short garbled or non-periodic records throw") {
    std::vector<double> t{0, period, 2 * period}, x{0, 1, 0};
    CHECK_THROWS_AS(pll::line_at({}, {}, fr, 0, period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::line_at({0}, {1}, fr, 0, period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::line_at(t, {0, 1}, fr, 0, period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::line_at({0, 2 * period, period}, x, fr, 0, period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::line_at(t, x, fr, 0, 1.5 * period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::line_at(t, x, fr, 0, 3 * period, 100), std::runtime_error);
    CHECK_THROWS_AS(pll::dft_bin({}, 1), std::runtime_error);
    CHECK_THROWS_AS(pll::dft_bin({1, 2}, 1), std::runtime_error);
    std::map<pll::TapSet, std::vector<double>> both{{{0, 0}, {1, 2}}, {{0, 1}, {1, 2}}, {{1, 0}, {3, 4}}, {{1, 1}, {5, 6}}};
    CHECK_NOTHROW(pll::sequence_record(both, {0, 1}, 0));
    CHECK_THROWS_AS(pll::sequence_record({{{0, 0}, {1, 2}}, {{0, 1}, {1, 2}}}, {0, 1}, 0), std::runtime_error);
    CHECK_THROWS_AS(pll::sequence_record({{{0, 0}, {1, 2}}, {{1, 1}, {1, 2}}}, {0, 1}, 1), std::runtime_error);
    CHECK_THROWS_AS(pll::sequence_record({{{0, 0}, {1, 2}}, {{0, 1}, {1}}}, {0}, 0), std::runtime_error);
    CHECK_THROWS_AS(pll::sequence_record(both, {0, 1}, 2), std::runtime_error);
    CHECK_THROWS_AS(pll::sequence_record({}, {0}, 0), std::runtime_error);
}

TEST_CASE("two periods of a 127-cycle sequence give each position both sets") {
    auto taps = pll::prbs_taps(0x5b, 127);
    std::map<pll::TapSet, std::vector<double>> cycles;
    for (int tap = 0; tap < 8; ++tap)
        for (int set = 0; set < 2; ++set) cycles[{tap, set}] = std::vector<double>(1, 10.0 * tap + set);
    auto record = pll::sequence_record(cycles, taps, 1);
    REQUIRE(record.size() == 254);
    CHECK(record[0] == 10 * taps[0] + 1);
    CHECK(record[1] == 10 * taps[1]);
    CHECK(record[127] == 10 * taps[0]);
    CHECK(record[128] == 10 * taps[1] + 1);
    for (std::size_t n = 0; n < 127; ++n) CHECK(record[n] + record[n + 127] == 20 * taps[n] + 1);
}

TEST_CASE("ping-pong record matches the long waveform with each set's own pulse") {
    // set b's pulses sit 20 ps late and carry 4% more charge
    auto taps = pll::prbs_taps(0x5b, 127);
    const double q = 5e-15;
    auto offset = [](int tap, int set) { return 0.5e-9 + tap * 1.25e-9 + set * 20e-12; };
    auto charge = [&](int tap, int set) { return q * (1 + 0.01 * tap) * (set ? 1.04 : 1.0); };
    std::vector<double> offsets, charges;
    for (std::size_t n = 0; n < 254; ++n) {
        int tap = taps[n % 127], set = static_cast<int>(n % 2);
        offsets.push_back(offset(tap, set));
        charges.push_back(charge(tap, set));
    }
    auto direct = pulse_train(offsets, charges);
    auto expected = pll::line_at(direct.t, direct.x, fr, 0, 254 * period, 2000);

    std::map<pll::TapSet, std::vector<double>> cycles;
    for (int tap = 0; tap < 8; ++tap)
        for (int set = 0; set < 2; ++set) {
            auto single = pulse_train({offset(tap, set)}, {charge(tap, set)});
            cycles[{tap, set}] = pll::cell_averages(single.t, single.x, 0, period, 2000);
        }
    auto built = pll::dft_bin(pll::sequence_record(cycles, taps, 0), 254);
    CHECK(std::abs(built - expected) < 1e-6 * std::abs(expected));

    // the sets' difference leaves a line at fr / 2 that one period could not show
    auto half = pll::dft_bin(pll::sequence_record(cycles, taps, 0), 127);
    CHECK(std::abs(half) > 0.01 * 2 * q * fr);
    auto swapped = pll::dft_bin(pll::sequence_record(cycles, taps, 1), 254);
    CHECK(std::abs(swapped) == Approx(std::abs(built)).epsilon(1e-9));
}

TEST_CASE("shortest run holding every tap in both alternating sets") {
    // tap 0 at positions 0 and 1, tap 1 at 2 and 3: 0a 0b 1a 1b from position 0
    auto run = pll::shortest_covering_run({0, 0, 1, 1, 0}, 2, 2);
    CHECK(run.start == 0);
    CHECK(run.length == 4);
    auto prbs = pll::shortest_covering_run(pll::prbs_taps(0x5b, 127), 8, 2);
    CHECK(prbs.start == 5);
    CHECK(prbs.length == 22);
    // even length, tap 1 only ever at odd distance from tap 0
    CHECK_THROWS_AS(pll::shortest_covering_run({0, 1, 0, 1}, 2, 2), std::runtime_error);
}

namespace {

struct Cycles {
    std::vector<double> reference, edges;
    std::vector<int> taps;
};

// edges at 0.8 ns + 1.3 ns a tap after each reference edge, so the span is 4% long
Cycles tap_cycles() {
    Cycles cycles;
    cycles.taps = {1, 3, 5, 6, 3, 1, 2, 5, 7, 7, 0, 0, 4, 0};
    for (std::size_t n = 0; n < cycles.taps.size(); ++n) {
        cycles.reference.push_back(1e-9 + static_cast<double>(n) * period);
        cycles.edges.push_back(cycles.reference.back() + 0.8e-9 + 1.3e-9 * cycles.taps[n]);
    }
    return cycles;
}

}  // namespace

TEST_CASE("tap line of edges that follow their taps") {
    auto cycles = tap_cycles();
    auto line = pll::fit_tap_line(cycles.edges, cycles.reference, cycles.taps, period, 8);
    CHECK(line.offset == Approx(0.8e-9).margin(1e-15));
    CHECK(line.step == Approx(1.3e-9).epsilon(1e-9));
    auto found = pll::cycle_edges(cycles.edges, cycles.reference, cycles.taps, line, 4, "refr");
    CHECK(found == cycles.edges);

    // one lost edge leaves the line to the others and fails its own cycle by number
    auto lost = cycles;
    lost.edges.erase(lost.edges.begin() + 5);
    auto kept = pll::fit_tap_line(lost.edges, lost.reference, lost.taps, period, 8);
    CHECK(kept.step == Approx(1.3e-9).epsilon(1e-9));
    CHECK_THROWS_WITH(pll::cycle_edges(lost.edges, lost.reference, lost.taps, kept, 4, "refr"),
                      Catch::Matchers::StartsWith("cycle 9 (tap 1): 0 refr edges"));

    // a divr sent at the window end, 1.2 ns late, fails its cycle as a missing and an extra edge
    auto late = cycles;
    late.edges[8] += 1.2e-9;
    auto moved = pll::fit_tap_line(late.edges, late.reference, late.taps, period, 8);
    CHECK_THROWS_WITH(pll::cycle_edges(late.edges, late.reference, late.taps, moved, 0, "divr"),
                      Catch::Matchers::StartsWith("cycle 8 (tap 7): 0 divr edges"));

    // an extra edge beside a kept one
    auto doubled = cycles;
    doubled.edges.insert(doubled.edges.begin() + 3, doubled.edges[2] + 0.2e-9);
    CHECK_THROWS_WITH(pll::cycle_edges(doubled.edges, doubled.reference, doubled.taps, line, 0, "refr"),
                      Catch::Matchers::StartsWith("cycle 2 (tap 5): 2 refr edges"));

    // an edge between cycles that no tap explains
    auto stray = cycles;
    stray.edges.insert(stray.edges.begin() + 3, stray.reference[3] + 9.7e-9);
    std::sort(stray.edges.begin(), stray.edges.end());
    CHECK_THROWS_WITH(pll::cycle_edges(stray.edges, stray.reference, stray.taps, line, 0, "refr"),
                      Catch::Matchers::ContainsSubstring("an extra refr edge"));
}

TEST_CASE("tap line throws on garbled or empty input and on edges that do not follow the taps") {
    auto cycles = tap_cycles();
    CHECK_THROWS_AS(pll::fit_tap_line({}, cycles.reference, cycles.taps, period, 8), std::runtime_error);
    CHECK_THROWS_AS(pll::fit_tap_line(cycles.edges, cycles.reference, {1, 2}, period, 8), std::runtime_error);
    auto backwards = cycles.edges;
    std::swap(backwards[0], backwards[1]);
    CHECK_THROWS_AS(pll::fit_tap_line(backwards, cycles.reference, cycles.taps, period, 8), std::runtime_error);
    CHECK_THROWS_AS(pll::fit_tap_line(cycles.edges, cycles.reference, cycles.taps, 0, 8), std::runtime_error);

    // every edge at the same place in its cycle, whatever the tap
    std::vector<double> fixed;
    for (double edge : cycles.reference) fixed.push_back(edge + 3e-9);
    CHECK_THROWS_AS(pll::fit_tap_line(fixed, cycles.reference, cycles.taps, period, 8), std::runtime_error);
    CHECK_THROWS_AS(pll::cycle_edges(cycles.edges, cycles.reference, cycles.taps, {0.8e-9, 0}, 0, "refr"),
                    std::runtime_error);
}

TEST_CASE("sets alternate from the parity level") {
    CHECK(pll::alternating_sets({0.1, 1.7, 0.0, 1.8}, 0.9, 4) == std::vector<int>{0, 1, 0, 1});
    CHECK(pll::alternating_sets({1.7, 0.1}, 0.9, 4) == std::vector<int>{1, 0});
    CHECK_THROWS_WITH(pll::alternating_sets({0.1, 1.7, 1.6, 0.1}, 0.9, 4),
                      Catch::Matchers::StartsWith("cycle 6 has the parity"));
    CHECK_THROWS_WITH(pll::alternating_sets({1.7, 0.1, 0.2}, 0.9, 0), Catch::Matchers::StartsWith("cycle 2 has"));
    CHECK_THROWS_AS(pll::alternating_sets({}, 0.9, 0), std::runtime_error);
    CHECK_THROWS_AS(pll::alternating_sets({0.1, std::nan("")}, 0.9, 0), std::runtime_error);
}

TEST_CASE("bias runs when nbias is well above pbias") {
    CHECK_NOTHROW(pll::require_running_bias(1.011, 0.420));   // tt
    CHECK_NOTHROW(pll::require_running_bias(0.965, 0.497));   // ff
    CHECK_THROWS_WITH(pll::require_running_bias(0.830, 0.690), Catch::Matchers::StartsWith("the line's bias started in its slow state"));
    CHECK_THROWS_AS(pll::require_running_bias(0.420, 1.011), std::runtime_error);   // swapped
    CHECK_THROWS_AS(pll::require_running_bias(0.26, 1.07), std::runtime_error);     // no current
    CHECK_THROWS_AS(pll::require_running_bias(std::nan(""), 0.4), std::runtime_error);
}
