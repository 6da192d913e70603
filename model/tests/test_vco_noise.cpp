#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "vco_noise.hpp"
#include "vco_runs.hpp"

namespace {

constexpr double pi = 3.141592653589793;

// rising crossings of a slowly drifting free run, shifted by `advance` rad after the kick
std::vector<double> kicked_crossings(double period, double kick_index, double advance) {
    std::vector<double> times;
    for (int n = 0; n < 12; ++n) {
        double t = 1e-9 + n * period + 2e-17 * n * n;
        if (n > kick_index) t -= advance / (2 * pi) * period;
        times.push_back(t);
    }
    return times;
}

pll::ImpulseSensitivity cosine(double dc, int count) {
    pll::ImpulseSensitivity isf;
    for (int i = 0; i < count; ++i) {
        double x = (i + 0.5) / count;
        isf.phase.push_back(x);
        isf.gamma.push_back(dc + std::cos(2 * pi * x));
    }
    return isf;
}

pll::LtvInput flat_input(double dc) {
    pll::LtvInput input;
    input.tank = cosine(dc, 40);
    input.common = cosine(0, 40);
    for (int j = 0; j < 12; ++j) input.points.push_back(j / 12.0);
    input.noise_frequency = {1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10};
    input.carrier = 3.2e9;
    input.qmax = 1e-12;
    return input;
}

pll::DeviceNoise into_tank(const pll::LtvInput& input, double white, double corner) {
    pll::DeviceNoise device;
    device.name = "made_up";
    std::vector<double> amplitude, zero;
    for (double f : input.noise_frequency) {
        amplitude.push_back(std::sqrt(white * (1 + corner / f)));
        zero.push_back(0);
    }
    device.into_p.assign(input.points.size(), amplitude);
    device.into_n.assign(input.points.size(), zero);
    device.into_c.assign(input.points.size(), zero);
    return device;
}

std::string write_file(const std::string& name, const std::string& text) {
    std::string path = "/tmp/vco_noise_test_" + name;
    std::ofstream(path) << text;
    return path;
}

const std::string good_raw =
    "Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
    "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_r1\tvoltage-density\n\t2\tonoise_r1_thermal\tvoltage-density\n"
    "Values:\n 0\t1.0e+03\n\t2.0e-09\n\t2.0e-09\n\n 1\t1.0e+04\n\t3.0e-09\n\t3.0e-09\n";

}  // namespace

TEST_CASE("a kick's phase step is read with its sign and size from the crossings around it") {
    double period = 312.5e-12;
    double start = 1e-9 + 4.28 * period;
    double centre = 1e-9 + 4.3 * period;

    auto advanced = pll::phase_step(kicked_crossings(period, 4.3, 0.02), start, centre, 2, 3, 1);
    CHECK(advanced.step == Catch::Approx(0.02).epsilon(0.02));
    CHECK(advanced.phase == Catch::Approx(0.3).margin(0.005));

    auto delayed = pll::phase_step(kicked_crossings(period, 4.3, -0.005), start, centre, 2, 3, 1);
    CHECK(delayed.step == Catch::Approx(-0.005).epsilon(0.02));

    // no step: the drift alone reads as none
    auto free_run = pll::phase_step(kicked_crossings(period, 4.3, 0), start, centre, 2, 3, 1);
    CHECK(std::abs(free_run.step) < 1e-4);
}

TEST_CASE("the crossings after a kick end before the next one") {
    double period = 312.5e-12;
    double start = 1e-9 + 4.28 * period;
    double centre = 1e-9 + 4.3 * period;
    auto times = kicked_crossings(period, 4.3, 0.02);
    // a second kick of twice the step after crossing 8 would spoil a window of crossings 7 to 9
    for (std::size_t n = 9; n < times.size(); ++n) times[n] -= 0.04 / (2 * pi) * period;
    double next = 1e-9 + 8.3 * period;
    CHECK(pll::phase_step(times, start, centre, 2, 3, next).step == Catch::Approx(0.02).epsilon(0.02));
    CHECK_THROWS_AS(pll::phase_step(times, start, centre, 2, 3, 1e-9 + 7.5 * period), std::runtime_error);
}

TEST_CASE("a kick without crossings on both sides throws") {
    double period = 312.5e-12;
    auto times = kicked_crossings(period, 9.5, 0.01);
    CHECK_THROWS_AS(pll::phase_step(times, 1e-9 + 9.4 * period, 1e-9 + 9.5 * period, 2, 3, 1), std::runtime_error);
    CHECK_THROWS_AS(pll::phase_step(times, 1e-9 + 0.4 * period, 1e-9 + 0.5 * period, 2, 3, 1), std::runtime_error);
}

TEST_CASE("white noise through a cosine sensitivity gives Hajimiri's L") {
    auto input = flat_input(0);
    auto device = into_tank(input, 1e-22, 0);
    // Gamma_rms^2 = 1/2, so L = 0.5 x 1e-22 / (2 x 1e-24 x (2 pi 1 MHz)^2)
    double expected = 0.5 * 1e-22 / (2 * 1e-24 * std::pow(2 * pi * 1e6, 2));
    auto density = pll::device_phase_noise(input, device, {1e6, 2e6});
    CHECK(density[0] == Catch::Approx(expected).epsilon(0.01));
    CHECK(density[1] == Catch::Approx(expected / 4).epsilon(0.01));
}

TEST_CASE("flicker reaches the carrier through Gamma_dc alone") {
    auto input = flat_input(0.2);
    auto device = into_tank(input, 1e-22, 1e6);
    // Gamma_rms^2 - Gamma_dc^2 = 1/2 carries the white density; Gamma_dc^2 = 0.04 the density at 100 kHz, 11 x white
    double omega = 2 * pi * 1e5;
    double expected = (0.5 * 1e-22 + 0.04 * 11e-22) / (2 * 1e-24 * omega * omega);
    CHECK(pll::device_phase_noise(input, device, {1e5})[0] == Catch::Approx(expected).epsilon(0.01));

    // the coil's winding takes the carrier's density for the mean too
    device.series_source = true;
    double series = (0.5 * 1e-22 + 0.04 * 1e-22) / (2 * 1e-24 * omega * omega);
    CHECK(pll::device_phase_noise(input, device, {1e5})[0] == Catch::Approx(series).epsilon(0.01));
}

TEST_CASE("a device missing at a bias point throws") {
    auto input = flat_input(0);
    auto device = into_tank(input, 1e-22, 0);
    device.into_n.pop_back();
    CHECK_THROWS_AS(pll::device_phase_noise(input, device, {1e6}), std::runtime_error);
}

TEST_CASE("noise raw files are read, and missing or garbled ones throw") {
    auto vectors = pll::read_noise_raw(write_file("good.raw", good_raw));
    REQUIRE(vectors.at("frequency").size() == 2);
    CHECK(vectors.at("onoise_r1")[1] == 3e-9);

    std::string truncated = good_raw.substr(0, good_raw.size() - 10);
    CHECK_THROWS_AS(pll::read_noise_raw(write_file("truncated.raw", truncated)), std::runtime_error);
    std::string garbled = good_raw;
    garbled.replace(garbled.find("3.0e-09"), 7, "3.0e-0x");
    CHECK_THROWS_AS(pll::read_noise_raw(write_file("garbled.raw", garbled)), std::runtime_error);
    CHECK_THROWS_AS(pll::read_noise_raw("/tmp/vco_noise_test_none.raw"), std::runtime_error);
    CHECK_THROWS_AS(pll::read_noise_raw(write_file("empty.raw", "")), std::runtime_error);
}

TEST_CASE("a gate kick's frequency gain is the period change over the gate's move") {
    // 3.2 GHz before, 3.2 GHz + 4 MHz after a 20 mV step on the gate: 200 MHz/V
    double before = 1 / 3.2e9, after = 1 / 3.204e9;
    std::vector<double> crossings, time, gate;
    double t = 1e-9;
    for (int n = 0; n < 20; ++n) {
        crossings.push_back(t);
        t += n < 6 ? before : after;
    }
    double kick = crossings[5] + 0.5 * before;
    for (int i = 0; i <= 2000; ++i) {
        double at = 0.9e-9 + i * 4e-12;
        time.push_back(at);
        gate.push_back(at < kick ? 0.60 : 0.62);
    }
    double gain = pll::frequency_step(time, gate, crossings, kick, 2, 6, 1);
    CHECK(gain == Catch::Approx(200e6).epsilon(0.01));

    // a rising gate that slows the oscillator reads negative
    std::vector<double> falling(gate.size());
    for (std::size_t i = 0; i < gate.size(); ++i) falling[i] = 1.22 - gate[i];
    CHECK(pll::frequency_step(time, falling, crossings, kick, 2, 6, 1) == Catch::Approx(-200e6).epsilon(0.01));

    std::vector<double> still(gate.size(), 0.6);
    CHECK_THROWS_AS(pll::frequency_step(time, still, crossings, kick, 2, 6, 1), std::runtime_error);
}

namespace {

std::map<std::string, double> settled_figures() {
    std::map<std::string, double> figures{{"settled", 1}, {"freq_hz", 3.195e9}, {"start_tank_p_v", 0.71},
                                          {"start_tank_n_v", 0.65}, {"start_vctrl_v", 0.98}};
    const char* gates[] = {"0p", "0n", "1p", "1n", "2p", "2n", "3p", "3n"};
    for (int i = 0; i < 8; ++i) figures[std::string("start_gate") + gates[i] + "_v"] = 0.5 + 0.125 * i;
    const char* inputs[] = {"xdiv32_gate_p", "xdiv32_gate_n", "xclkbuf_xpath_p_gate", "xclkbuf_xpath_n_gate"};
    for (int i = 0; i < 4; ++i) {
        figures[std::string("start_") + inputs[i] + "_v"] = 0.8 + 0.01 * i;
        figures["input_bias_mean_" + std::to_string(i) + "_v"] = 0.85 + 0.01 * i;
    }
    return figures;
}

bool has_line(const std::string& text, const std::string& line) { return text.find(line + "\n") != std::string::npos; }

}  // namespace

TEST_CASE("a warm start carries a settled point's learned start, vctrl moved by the shift") {
    auto lines = pll::warm_start(settled_figures(), 0.05);
    CHECK(has_line(lines, "let cm_start = 0.68"));
    CHECK(has_line(lines, "let kick = 0.03"));
    CHECK(has_line(lines, "let vc_start = 1.03"));
    CHECK(has_line(lines, "let fprev = 3.195e+09"));
    CHECK(has_line(lines, "let gstart[0] = 0.5"));
    CHECK(has_line(lines, "let gstart[7] = 1.375"));
    CHECK(has_line(lines, "let bstart[0] = 0.8"));
    CHECK(has_line(lines, "let bstart[3] = 0.83"));
    CHECK(has_line(lines, "let bbase[0] = 0.85"));
    CHECK(has_line(lines, "let bbase[3] = 0.88"));

    auto swapped = settled_figures();
    std::swap(swapped["start_tank_p_v"], swapped["start_tank_n_v"]);
    CHECK(has_line(pll::warm_start(swapped, -0.02), "let kick = -0.03"));
    CHECK(has_line(pll::warm_start(swapped, -0.02), "let vc_start = 0.96"));
}

TEST_CASE("a warm start needs a settled point with every start value") {
    auto unsettled = settled_figures();
    unsettled["settled"] = 0;
    CHECK_THROWS(pll::warm_start(unsettled, 0.05));
    auto missing = settled_figures();
    missing.erase("input_bias_mean_2_v");
    CHECK_THROWS(pll::warm_start(missing, 0.05));
    auto gate = settled_figures();
    gate.erase("start_gate3n_v");
    CHECK_THROWS(pll::warm_start(gate, 0.05));
    auto garbled = settled_figures();
    garbled["start_vctrl_v"] = std::nan("");
    CHECK_THROWS(pll::warm_start(garbled, 0.05));
    CHECK_THROWS(pll::warm_start(settled_figures(), 0.5));
    CHECK_THROWS(pll::warm_start(settled_figures(), std::nan("")));
}
