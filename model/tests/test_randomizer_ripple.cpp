#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "randomizer_ripple.hpp"
#include "skew.hpp"

using Catch::Approx;

namespace {

constexpr double vdd = 1.8, step = 5e-12, ramp = 20e-12;

// pulses 1 ns wide on a 5 ps grid, half-way through each 20 ps rise at the given edge
std::vector<double> pulses(const std::vector<double>& time, const std::vector<double>& rises) {
    std::vector<double> v(time.size(), 0.0);
    for (std::size_t i = 0; i < time.size(); ++i)
        for (double e : rises) {
            double up = std::clamp((time[i] - e + ramp / 2) / ramp, 0.0, 1.0);
            double down = std::clamp((time[i] - e - 1e-9 + ramp / 2) / ramp, 0.0, 1.0);
            v[i] = std::max(v[i], vdd * (up - down));
        }
    return v;
}

struct Made {
    pll::Waveforms waves;
    std::vector<double> ref, refr, divr;
};

// reference and divider 150 ps after the source, the tap-0 delay 2.9 ns, divr 12 ps after refr
// in cycle 1 and 7 ps before it in cycle 2, the divider 4 ps ahead in cycle 2 (skews +12 and -3 ps)
Made made_up(const pll::RippleCycles& cycles) {
    Made made;
    std::vector<double> time;
    for (double t = 0; t <= cycles.stop; t += step) time.push_back(t);
    std::vector<double> div;
    for (std::size_t c = 0; c < cycles.starts.size(); ++c) {
        double ref = cycles.starts[c] + 150.3e-12;
        made.ref.push_back(ref);
        div.push_back(c == 2 ? ref - 4e-12 : ref);
        double refr = ref + 2.9e-9 + cycles.taps[c] * 1.25e-9;
        made.refr.push_back(refr);
        made.divr.push_back(refr + (c == 1 ? 12e-12 : c == 2 ? -7e-12 : 0.0));
    }
    made.waves.vectors["time"] = time;
    made.waves.vectors["v(ref)"] = pulses(time, made.ref);
    made.waves.vectors["v(div)"] = pulses(time, div);
    made.waves.vectors["v(refr)"] = pulses(time, made.refr);
    made.waves.vectors["v(divr)"] = pulses(time, made.divr);
    return made;
}

}  // namespace

TEST_CASE("two quadrature deviations give the response's amplitude") {
    // 0.37 ps at 130 degrees: 0.2834 ps at phase 0 and -0.2378 ps at 90 degrees
    double amplitude = 0.37e-12, lag = 130.0 * M_PI / 180;
    double in_phase = amplitude * std::sin(lag), quadrature = amplitude * std::cos(lag);
    CHECK(pll::quadrature_amplitude(in_phase, quadrature) == Approx(0.37e-12).epsilon(1e-9));
    CHECK(pll::quadrature_amplitude(quadrature, in_phase) == Approx(0.37e-12).epsilon(1e-9));
    CHECK(pll::quadrature_amplitude(-0.3e-12, 0.4e-12) == Approx(0.5e-12).epsilon(1e-9));

    // the pp over every ripple phase is twice the amplitude
    std::vector<double> swept;
    for (int degree = 0; degree < 360; ++degree) swept.push_back(amplitude * std::sin(degree * M_PI / 180 + lag));
    CHECK(pll::peak_to_peak(swept) == Approx(2 * pll::quadrature_amplitude(in_phase, quadrature)).epsilon(1e-4));

    CHECK_THROWS_AS(pll::quadrature_amplitude(std::nan(""), 0.1e-12), std::invalid_argument);
    CHECK_THROWS_AS(pll::quadrature_amplitude(0.1e-12, std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST_CASE("the pp at 100 mV of ripple scales linearly to 20 mV") {
    // 0.3 and -0.4 ps at 100 mV pp: 0.5 ps amplitude, 1.0 ps pp, 0.2 ps pp at 20 mV
    CHECK(pll::scaled_peak_to_peak(0.3e-12, -0.4e-12, 100e-3, 20e-3) == Approx(0.2e-12).epsilon(1e-9));
    CHECK(pll::scaled_peak_to_peak(-0.4e-12, 0.3e-12, 100e-3, 20e-3) == Approx(0.2e-12).epsilon(1e-9));

    // the two ripples are not interchangeable
    CHECK(pll::scaled_peak_to_peak(0.3e-12, -0.4e-12, 20e-3, 100e-3) == Approx(5.0e-12).epsilon(1e-9));
    CHECK(pll::scaled_peak_to_peak(0.6e-12, 0.8e-12, 200e-3, 20e-3) == Approx(0.2e-12).epsilon(1e-9));
    CHECK(pll::scaled_peak_to_peak(0.6e-12, 0.8e-12, 20e-3, 20e-3) == Approx(2.0e-12).epsilon(1e-9));

    CHECK_THROWS_AS(pll::scaled_peak_to_peak(0.3e-12, 0.4e-12, 0.0, 20e-3), std::invalid_argument);
    CHECK_THROWS_AS(pll::scaled_peak_to_peak(0.3e-12, 0.4e-12, -100e-3, 20e-3), std::invalid_argument);
    CHECK_THROWS_AS(pll::scaled_peak_to_peak(0.3e-12, 0.4e-12, std::nan(""), 20e-3), std::invalid_argument);
    CHECK_THROWS_AS(pll::scaled_peak_to_peak(0.3e-12, 0.4e-12, 100e-3, 0.0), std::invalid_argument);
    CHECK_THROWS_AS(pll::scaled_peak_to_peak(std::nan(""), 0.4e-12, 100e-3, 20e-3), std::invalid_argument);
}

TEST_CASE("the pp of a sequence is its largest less its smallest") {
    std::vector<double> values{0.1e-12, -0.3e-12, 0.25e-12, -0.05e-12};
    CHECK(pll::peak_to_peak(values) == Approx(0.55e-12).epsilon(1e-12));
    std::reverse(values.begin(), values.end());
    CHECK(pll::peak_to_peak(values) == Approx(0.55e-12).epsilon(1e-12));
    CHECK(pll::peak_to_peak({2.0, 2.0}) == 0.0);
    CHECK_THROWS_AS(pll::peak_to_peak({1.0}), std::invalid_argument);
    CHECK_THROWS_AS(pll::peak_to_peak({1.0, std::nan("")}), std::invalid_argument);
}

TEST_CASE("each measured cycle gives its own pair") {
    auto cycles = pll::ripple_cycles();
    REQUIRE(cycles.taps.size() == 3);
    auto made = made_up(cycles);
    auto pairs = pll::read_ripple_pairs(cycles, made.waves, vdd);
    REQUIRE(pairs.size() == 2);
    CHECK(pairs[0].tap == 7);
    CHECK(pairs[1].tap == 3);
    CHECK(pairs[0].refr == Approx(made.refr[1]).margin(0.05e-12));
    CHECK(pairs[1].divr == Approx(made.divr[2]).margin(0.05e-12));
    auto skew = [](const pll::RipplePair& p) { return pll::tap_skew(p.ref, p.div, p.refr, p.divr); };
    CHECK(skew(pairs[0]) == Approx(12e-12).margin(0.1e-12));
    CHECK(skew(pairs[1]) == Approx(-3e-12).margin(0.1e-12));
}

TEST_CASE("a missing, extra or split pair throws") {
    auto cycles = pll::ripple_cycles();
    const auto& time = made_up(cycles).waves.get("time");

    auto without_divr = made_up(cycles);
    without_divr.waves.vectors.erase("v(divr)");
    CHECK_THROWS_AS(pll::read_ripple_pairs(cycles, without_divr.waves, vdd), std::runtime_error);

    auto lost = made_up(cycles);
    lost.waves.vectors["v(refr)"] = pulses(time, {lost.refr[0], lost.refr[1]});
    CHECK_THROWS_AS(pll::read_ripple_pairs(cycles, lost.waves, vdd), std::runtime_error);

    auto extra = made_up(cycles);
    extra.waves.vectors["v(divr)"] = pulses(time, {extra.divr[0], extra.divr[1], extra.divr[2], extra.divr[2] + 1.5e-9});
    CHECK_THROWS_AS(pll::read_ripple_pairs(cycles, extra.waves, vdd), std::runtime_error);

    auto split = made_up(cycles);
    split.waves.vectors["v(divr)"] = pulses(time, {split.divr[0], split.divr[1] + 0.5e-9, split.divr[2]});
    CHECK_THROWS_AS(pll::read_ripple_pairs(cycles, split.waves, vdd), std::runtime_error);

    auto flat = made_up(cycles);
    flat.waves.vectors["v(ref)"] = std::vector<double>(time.size(), 0.0);
    CHECK_THROWS_AS(pll::read_ripple_pairs(cycles, flat.waves, vdd), std::runtime_error);
}

TEST_CASE("a missing or garbled raw file throws") {
    CHECK_THROWS_AS(pll::read_raw("/nonexistent/randomizer_ripple.raw"), std::runtime_error);
    std::string path = "randomizer_ripple_garbled.raw";
    {
        std::ofstream out(path);
        out << "Title: kosi-strobe supply\nNo. Variables: 3\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\nBinary:\n\x01\x02";
    }
    CHECK_THROWS(pll::read_raw(path));
    std::remove(path.c_str());
}

TEST_CASE("the line's span runs from tap 0 to tap 8 and the slow state fails") {
    auto cycles = pll::ripple_cycles();
    auto made = made_up(cycles);
    const auto& time = made.waves.get("time");
    double tap0 = made.ref[1] + 0.6e-9;
    made.waves.vectors["v(xrandomizer.tap0)"] = pulses(time, {made.ref[0] + 0.6e-9, tap0, made.ref[2] + 0.6e-9});
    made.waves.vectors["v(xrandomizer.tap8)"] = pulses(time, {made.ref[0] + 10.6e-9, tap0 + 9.92e-9});
    double span = pll::ripple_line_span(cycles, made.waves, vdd);
    CHECK(span == Approx(9.92e-9).margin(0.05e-12));
    CHECK_NOTHROW(pll::check_line_span(span, 10e-9));

    // three times slow: tap 8 of the first measured cycle lies past the record's end
    made.waves.vectors["v(xrandomizer.tap8)"] = pulses(time, {made.ref[0] + 10.6e-9});
    double slow = pll::ripple_line_span(cycles, made.waves, vdd);
    CHECK(slow == Approx(time.back() - tap0).margin(0.05e-12));
    CHECK_THROWS(pll::check_line_span(slow, 10e-9));
}

TEST_CASE("the supply filter option reads ohms and picofarads") {
    auto filter = pll::parse_supply_filter("10,800");
    CHECK(filter.resistance == Approx(10));
    CHECK(filter.capacitance == Approx(800e-12));
    CHECK(filter.present());

    auto other = pll::parse_supply_filter("800,10");
    CHECK(other.resistance == Approx(800));
    CHECK(other.capacitance == Approx(10e-12));

    auto layout = pll::filter_layout(filter);
    CHECK(layout.resistor_length_um == Approx(10 * 10 / 48.2));
    CHECK(layout.capacitor_tiles == 440);
    CHECK(layout.capacitor_area_mm2 == Approx(0.396));
}

TEST_CASE("a missing or garbled supply filter fails") {
    for (std::string text : {"", "10", "10,", ",800", "10x,800", "abc,800", "10,800pF", "10,800,1", "10;800", "nan,800", "0,800",
                             "10,0", "-10,800", "2000,800", "10,9000"})
        CHECK_THROWS(pll::parse_supply_filter(text));
    CHECK_THROWS(pll::randomizer_ripple_bench({"--supply-filter"}));
    CHECK_THROWS(pll::randomizer_ripple_bench({"--supply-filter", "10"}));
    CHECK_THROWS(pll::randomizer_ripple_bench({"--supply-filter", "10,abc"}));
}

TEST_CASE("with no filter the randomizer sits on the rippled node") {
    auto keys = pll::supply_filter_keys({});
    CHECK(keys.at("SUPPLY_FILTER").empty());
    CHECK(keys.at("RANDOMIZER_SUPPLY") == "vddr");
    CHECK(keys.at("FILTER_SAVE").empty());

    auto filtered = pll::supply_filter_keys(pll::parse_supply_filter("10,800"));
    CHECK(filtered.at("RANDOMIZER_SUPPLY") == "vddr_f");
    CHECK(filtered.at("FILTER_SAVE") == "v(vddr_f)");
    CHECK(filtered.at("SUPPLY_FILTER").find("XRfilter vddr vddr_f sky130_fd_pr__res_generic_po w=10 l=") == 0);
    CHECK(filtered.at("SUPPLY_FILTER").find("sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=440") != std::string::npos);
}

TEST_CASE("the full start skips gmin stepping at ff alone") {
    CHECK(pll::full_start_optran("tt") == "optran 1 1 1 100n 10u 0");
    CHECK(pll::full_start_optran("ss") == "optran 1 1 1 100n 10u 0");
    CHECK(pll::full_start_optran("ff") == "optran 1 0 1 100n 10u 0");
    CHECK_THROWS_AS(pll::full_start_optran(""), std::invalid_argument);
    CHECK_THROWS_AS(pll::full_start_optran("FF"), std::invalid_argument);
    CHECK_THROWS_AS(pll::full_start_optran("fs"), std::invalid_argument);
}
