#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

#include "block_noise.hpp"

using Catch::Approx;
using pll::NoiseTable;

namespace {

NoiseTable flat(double density, double from, double to) {
    NoiseTable t;
    t.frequency = pll::log_grid(from, to, 10);
    t.density.assign(t.frequency.size(), density);
    return t;
}

}  // namespace

TEST_CASE("timing density of a known voltage noise and slope") {
    // 1e-16 V^2/Hz at 10 V/ns gives 1e-36 s^2/Hz; a factor of 2 in the slope moves it 4x
    auto timing = pll::timing_density(flat(1e-16, 1e3, 1e9), 1e10);
    CHECK(timing.density.front() == Approx(1e-36).epsilon(1e-9));
    CHECK(pll::density_at(timing, 3.3e6) == Approx(1e-36).epsilon(1e-9));
    auto steeper = pll::timing_density(flat(1e-16, 1e3, 1e9), 2e10);
    CHECK(steeper.density.front() == Approx(2.5e-37).epsilon(1e-9));
    // a falling edge's negative slope gives the same density
    CHECK(pll::timing_density(flat(1e-16, 1e3, 1e9), -1e10).density.back() == Approx(1e-36).epsilon(1e-9));
    CHECK_THROWS(pll::timing_density(flat(1e-16, 1e3, 1e9), 0));
}

TEST_CASE("a white timing density folds into the sampled band") {
    // 1e-30 s^2/Hz from 1 kHz to 10 GHz sampled at 100 MHz: the part above 50 MHz holds
    // 1e-30 x (1e10 - 5e7) s^2 and spreads as 2 sigma^2 / 100 MHz over the band
    auto white = flat(1e-30, 1e3, 1e10);
    auto grid = pll::log_grid(1e3, 50e6, 10);
    auto folded = pll::fold_sampled(white, 100e6, grid);
    double expected = 1e-30 + 2 * 1e-30 * (1e10 - 5e7) / 100e6;
    REQUIRE(folded.frequency.size() == grid.size());
    CHECK(folded.density.front() == Approx(expected).epsilon(1e-6));
    CHECK(folded.density.back() == Approx(expected).epsilon(1e-6));
    CHECK(pll::integrate(white, 1e3, 1e10) == Approx(1e-30 * (1e10 - 1e3)).epsilon(1e-9));
    // a density that ends below half the sampling rate passes as it is
    auto low = pll::fold_sampled(flat(3e-30, 1e3, 40e6), 100e6, pll::log_grid(1e3, 40e6, 10));
    CHECK(low.density.back() == Approx(3e-30).epsilon(1e-9));
    CHECK_THROWS(pll::fold_sampled(white, 100e6, pll::log_grid(1e3, 100e6, 10)));
}

TEST_CASE("the pair filter's known values") {
    // 4 sin^2(pi x 100 MHz x 1.25 ns) = 4 sin^2(pi/8) = 2 - sqrt(2)
    CHECK(pll::pair_filter(100e6, 1.25e-9) == Approx(2 - std::sqrt(2.0)).epsilon(1e-12));
    // a quarter period apart it is 2, half a period 4, and it vanishes at low frequency
    CHECK(pll::pair_filter(200e6, 1.25e-9) == Approx(2).epsilon(1e-12));
    CHECK(pll::pair_filter(400e6, 1.25e-9) == Approx(4).epsilon(1e-12));
    CHECK(pll::pair_filter(1e3, 1.25e-9) < 1e-10);
    auto table = pll::filtered(flat(1e-30, 1e6, 1e9), 1.25e-9);
    CHECK(pll::density_at(table, 1e8) == Approx(1e-30 * (2 - std::sqrt(2.0))).epsilon(1e-9));
}

TEST_CASE("sums and scales keep the first table's grid") {
    auto a = flat(1e-30, 1e3, 1e8), b = flat(3e-30, 1e3, 1e8);
    auto s = pll::summed({a, pll::scaled(b, 2)});
    CHECK(s.frequency == a.frequency);
    CHECK(s.density[5] == Approx(7e-30).epsilon(1e-12));
}

TEST_CASE("a noise table is read from wrdata's columns") {
    auto t = pll::parse_noise_table(" 1.000000e+03  4.0e-16\n 1.000000e+04  2.0e-16\n\n 1.0e+05 1.0e-16\n", "text");
    REQUIRE(t.frequency.size() == 3);
    CHECK(t.density[1] == Approx(2e-16));
    // log-log interpolation between 1 and 10 kHz halfway in log gives the geometric mean
    CHECK(pll::density_at(t, std::sqrt(1e7)) == Approx(std::sqrt(8e-32)).epsilon(1e-9));
}

TEST_CASE("a missing or garbled noise table throws") {
    CHECK_THROWS(pll::read_noise_table("/nonexistent/noise_table.txt"));
    CHECK_THROWS(pll::parse_noise_table("", "empty"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\n", "one row"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\n1e4 nan\n", "nan"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\n1e4 2e-16 7\n", "three columns"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\n1e4\n", "one column"));
    CHECK_THROWS(pll::parse_noise_table("1e4 1e-16\n1e3 1e-16\n", "descending"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\n1e4 -1e-16\n", "negative"));
    CHECK_THROWS(pll::parse_noise_table("1e3 1e-16\nError: no such vector\n", "error text"));
    std::string path = "block_noise_garbled.txt";
    {
        std::ofstream file(path);
        file << "1e3 1e-16\n1e4 abc\n";
    }
    CHECK_THROWS(pll::read_noise_table(path));
    std::remove(path.c_str());
}

TEST_CASE("ngspice's amplitude spectrum becomes a power density") {
    // 13.5 nV per root Hz, the thermal noise of 11 kohm, is 1.82e-16 V^2/Hz
    auto t = pll::power_density(pll::parse_noise_table("1e3 1.35e-8\n1e4 1.35e-8\n", "text"));
    CHECK(t.density[0] == Approx(1.8225e-16).epsilon(1e-9));
}

TEST_CASE("a gate's timing density is the smaller of the input and output forms") {
    // input 1e-18 V^2/Hz over 10 V/ns gives 1e-38 s^2/Hz; output 1e-16 over 20 V/ns gives 2.5e-37
    auto input = flat(1e-18, 1e3, 1e9), output = flat(1e-16, 1e3, 1e9);
    auto timing = pll::gate_timing(input, 1e10, output, 2e10);
    CHECK(pll::density_at(timing, 1e5) == Approx(1e-38).epsilon(1e-9));
    CHECK(pll::input_sets_timing(input, 1e10, output, 2e10, 1e5));
    // the same densities the other way round pick the output form
    auto swapped = pll::gate_timing(output, 2e10, input, 1e10);
    CHECK(pll::density_at(swapped, 1e5) == Approx(1e-38).epsilon(1e-9));
    CHECK_FALSE(pll::input_sets_timing(output, 2e10, input, 1e10, 1e5));

    // crossing regimes: input 1e-18 below 1 MHz and 1e-14 above, output flat 1e-16 at equal slopes
    NoiseTable stepped;
    stepped.frequency = pll::log_grid(1e3, 1e9, 10);
    for (double f : stepped.frequency) stepped.density.push_back(f < 1.5e6 ? 1e-18 : 1e-14);
    auto mixed = pll::gate_timing(stepped, 1e10, output, 1e10);
    CHECK(pll::density_at(mixed, 1e4) == Approx(1e-38).epsilon(1e-9));
    CHECK(pll::density_at(mixed, 1e8) == Approx(1e-36).epsilon(1e-9));
    CHECK(pll::input_sets_timing(stepped, 1e10, output, 1e10, 1e4));
    CHECK_FALSE(pll::input_sets_timing(stepped, 1e10, output, 1e10, 1e8));
    CHECK_THROWS(pll::gate_timing(input, 0, output, 1e10));
    CHECK_THROWS(pll::gate_timing(input, 1e10, output, 0));
}

TEST_CASE("input-referred noise with a known gain") {
    // A gate of static gain 20 with a pole at 1 MHz: its output noise is |A|^2 times the input's
    NoiseTable input = flat(4e-16, 1e3, 1e9), output;
    output.frequency = input.frequency;
    for (double f : output.frequency) output.density.push_back(4e-16 * 400 / (1 + (f / 1e6) * (f / 1e6)));
    CHECK(pll::gain_at(output, input, 1e3) == Approx(20).epsilon(1e-5));
    CHECK(pll::gain_at(output, input, 1e6) == Approx(20 / std::sqrt(2.0)).epsilon(1e-9));
    // with both slopes 10 V/ns the input form wins at low frequency, 4e-36 s^2/Hz instead of 400 times that
    auto timing = pll::gate_timing(input, 1e10, output, 1e10);
    CHECK(timing.density.front() == Approx(4e-36).epsilon(1e-5));
    CHECK(pll::timing_density(output, 1e10).density.front() == Approx(1.6e-33).epsilon(1e-5));
    // far above the pole the output form is the smaller
    CHECK(pll::density_at(timing, 1e9) == Approx(4e-36 * 400 / (1 + 1e6)).epsilon(1e-5));
    CHECK_FALSE(pll::input_sets_timing(input, 1e10, output, 1e10, 1e9));
    NoiseTable silent = flat(0, 1e3, 1e9);
    CHECK_THROWS(pll::gain_at(output, silent, 1e4));
}

TEST_CASE("a gated noise current folds white noise to duty times and narrow noise to duty squared times its density") {
    const double duty = 0.02, rate = 100e6, level = 4e-21;
    auto grid = pll::log_grid(1e3, 50e6, 10);

    pll::NoiseTable white{pll::log_grid(1e3, 1e12, 10), {}};
    for (std::size_t i = 0; i < white.frequency.size(); ++i) white.density.push_back(level);
    auto folded = pll::gated(white, duty, rate, grid);
    for (double density : folded.density) CHECK(density == Approx(duty * level).epsilon(0.02));

    // flat to 1 MHz, then twelve decades down
    pll::NoiseTable narrow{{1e3, 1e6, 2e6, 1e12}, {level, level, level * 1e-12, level * 1e-12}};
    auto low = pll::gated(narrow, duty, rate, {10e3});
    CHECK(low.density[0] == Approx(duty * duty * level).epsilon(0.01));

    CHECK_THROWS(pll::gated(white, 0, rate, grid));
    CHECK_THROWS(pll::gated(white, duty, rate, {60e6}));
    pll::NoiseTable short_table{{1e3, 1e9}, {level, level}};
    CHECK_THROWS(pll::gated(short_table, duty, rate, grid));
}

TEST_CASE("each swept gate is held at the switching point its own sweep found") {
    std::map<std::string, double> figures{{"trip_reference_bypass1", 0.7455426}, {"trip_reference_ref_in", 0.9054276},
                                          {"coarse_bypass1", 0.745}, {"trip_divider_driver1", 0.8804043}};
    auto held = pll::held_inputs({"ref_in", "bypass1"}, "reference", figures, 1.8);
    REQUIRE(held.size() == 2);
    CHECK(held.at("ref_in") == 0.9054276);
    CHECK(held.at("bypass1") == 0.7455426);

    // a gate without its figure, or with another path's, fails
    CHECK_THROWS(pll::held_inputs({"ref_in", "output_inv"}, "reference", figures, 1.8));
    CHECK_THROWS(pll::held_inputs({"driver1"}, "reference", figures, 1.8));
    // the sweep's starting value of 0, a negative one and one above the supply fail
    for (double wrong : {0.0, -0.2, 1.95}) {
        auto bad = figures;
        bad["trip_reference_bypass1"] = wrong;
        CHECK_THROWS(pll::held_inputs({"ref_in", "bypass1"}, "reference", bad, 1.8));
    }
}
