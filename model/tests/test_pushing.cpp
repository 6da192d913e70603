#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "pushing.hpp"
#include "run.hpp"

namespace {

constexpr double tank_period = 312.5e-12;
constexpr double ripple_hz = 20e6;

// 1.8 V with 20 mV pp at 20 MHz, sampled every 5 ps over 110 ns
struct Supply {
    std::vector<double> t, v;
    Supply() {
        for (double time = 0; time <= 110e-9; time += 5e-12) {
            t.push_back(time);
            v.push_back(level(time));
        }
    }
    static double level(double time) { return 1.8 + 10e-3 * std::sin(2 * M_PI * ripple_hz * time); }
};

// Output edges delay + slope * supply after every input edge, the supply taken lag seconds earlier
std::vector<double> delayed(const std::vector<double>& input, double delay, double slope, double lag = 0) {
    std::vector<double> output;
    for (double edge : input) {
        double out = edge + delay;
        for (int pass = 0; pass < 4; ++pass)
            out = edge + delay + slope * (Supply::level((edge + out) / 2 - lag) - 1.8);
        output.push_back(out);
    }
    return output;
}

std::vector<double> periodic(double first, double period, int count) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) edges.push_back(first + k * period);
    return edges;
}

// Crossings of an oscillator whose frequency is f0 + slope * (supply - 1.8), by integrating its phase
std::vector<double> pushed_crossings(double f0, double slope, double lag = 0) {
    std::vector<double> edges;
    double phase = 0, dt = 0.05e-12;
    for (double time = 0; time < 100e-9; time += dt) {
        double next = phase + (f0 + slope * (Supply::level(time + dt / 2 - lag) - 1.8)) * dt;
        if (std::floor(next) > std::floor(phase)) edges.push_back(time + dt * (std::floor(next) - phase) / (next - phase));
        phase = next;
    }
    return edges;
}

}  // namespace

TEST_CASE("delay regression recovers a known supply sensitivity with its sign", "[pushing]") {
    Supply supply;
    auto input = periodic(1e-9, tank_period, 320);
    for (double slope : {-86e-12, 43e-12}) {   // -0.086 ps/mV, then +0.043 ps/mV
        auto result = pll::delay_regression(input, delayed(input, 95e-12, slope), tank_period, supply.t, supply.v, ripple_hz, 200);
        CHECK(result.slope == Catch::Approx(slope).epsilon(0.02));
        CHECK(result.residual < 1e-15);
        CHECK(result.supply_pp > 19e-3);
    }
}

TEST_CASE("delay regression takes the whole response of a lagging path", "[pushing]") {
    Supply supply;
    auto input = periodic(1e-9, tank_period, 320);
    // 54 degrees behind the supply, as a self-biased input stage at 20 MHz
    double lag = 54.0 / 360 / ripple_hz;
    auto result = pll::delay_regression(input, delayed(input, 95e-12, -86e-12, lag), tank_period, supply.t, supply.v,
                                        ripple_hz, 200);
    CHECK(result.slope == Catch::Approx(-86e-12).epsilon(0.02));
    CHECK(result.in_phase == Catch::Approx(-86e-12 * std::cos(54 * M_PI / 180)).epsilon(0.03));
    CHECK(result.lag == Catch::Approx(54).margin(1));
}

TEST_CASE("delay regression pairs edges across a period boundary", "[pushing]") {
    Supply supply;
    auto input = periodic(1e-9, tank_period, 320);
    // a delay of 1.02 periods, so the nearest input edge before the output is the wrong one half the time
    auto result = pll::delay_regression(input, delayed(input, 1.02 * tank_period, 60e-12), tank_period, supply.t,
                                        supply.v, ripple_hz, 200);
    CHECK(result.slope == Catch::Approx(60e-12).epsilon(0.02));
    // a periodic input gives the delay within one of its periods
    CHECK(result.delay == Catch::Approx(0.02 * tank_period).margin(0.5e-12));
}

TEST_CASE("delay regression gives the mean delay of the path it pairs", "[pushing]") {
    Supply supply;
    auto input = periodic(1e-9, tank_period, 320);
    for (double delay : {60e-12, 150e-12}) {
        auto result = pll::delay_regression(input, delayed(input, delay, -86e-12), tank_period, supply.t, supply.v,
                                            ripple_hz, 200);
        CHECK(result.delay == Catch::Approx(delay).margin(0.5e-12));
    }
}

TEST_CASE("the reference chain is empty by default and keeps the edge's polarity", "[pushing]") {
    auto none = pll::reference_chain(0);
    CHECK(none.lines.empty());
    CHECK(none.input == "ref");

    auto two = pll::reference_chain(2);
    CHECK(two.lines ==
          "Xref_chain1 ref ref_chain1 vdd vss randomizer_slow\n"
          "Xref_chain2 ref_chain1 ref_chain2 vdd vss randomizer_slow\n");
    CHECK(two.input == "ref_chain2");
    CHECK(pll::reference_chain(6).input == "ref_chain6");

    for (int stages : {-2, 1, 3, 18}) CHECK_THROWS(pll::reference_chain(stages));
}

TEST_CASE("the sampled deck takes the chain ahead of the randomizer's reference input", "[pushing]") {
    std::string deck = pll::read_text(std::string(CASES_DIR) + "/../../benches/supply/sampled.sp");
    auto filled = [&deck](int stages) {
        auto chain = pll::reference_chain(stages);
        std::map<std::string, std::string> keys{{"REFERENCE_CHAIN", chain.lines}, {"REFERENCE_INPUT", chain.input}};
        for (const char* key : {"HEADER", "STDCELLS", "NETLIST", "RIPPLE_AMP", "RIPPLE_HZ", "CM", "AMP", "FREQ",
                                "REF_HZ", "STEP", "STOP"})
            keys[key] = "1";
        return pll::fill_template(deck, keys);
    };
    auto product = filled(0);
    CHECK(product.find("\nXref_in ref ref_b vdd vss randomizer_inv\n") != std::string::npos);
    CHECK(product.find("ref_chain") == std::string::npos);
    auto study = filled(4);
    CHECK(study.find("\nXref_chain1 ref ref_chain1 vdd vss randomizer_slow\n") != std::string::npos);
    CHECK(study.find("\nXref_in ref_chain4 ref_b vdd vss randomizer_inv\n") != std::string::npos);
}

TEST_CASE("the pushing options are read whole and in range", "[pushing]") {
    auto plain = pll::pushing_options({});
    CHECK(plain.step == Catch::Approx(4e-12));
    CHECK(plain.reference_stages == 0);
    CHECK_FALSE(plain.chain_given);

    auto study = pll::pushing_options({"--reference-stages", "4", "--step", "2"});
    CHECK(study.reference_stages == 4);
    CHECK(study.step == Catch::Approx(2e-12));
    CHECK(study.chain_given);
    CHECK(pll::pushing_options({"--reference-stages", "0"}).chain_given);

    using options = std::vector<std::string>;
    for (const auto& bad : {options{"--reference-stages"}, options{"--reference-stages", "3"},
                            options{"--reference-stages", "2x"}, options{"--reference-stages", "2.5"},
                            options{"--reference-stages", "-2"}, options{"--reference-stages", "18"},
                            options{"--reference-stages", ""}, options{"--step", "abc"}, options{"--step", "4ps"},
                            options{"--step", "9"}, options{"--stages", "2"}})
        CHECK_THROWS(pll::pushing_options(bad));
}

TEST_CASE("delay regression refuses a flat supply, too few edges and unpaired edges", "[pushing]") {
    Supply supply;
    std::vector<double> flat(supply.t.size(), 1.8);
    auto input = periodic(1e-9, tank_period, 320);
    auto output = delayed(input, 95e-12, 50e-12);
    CHECK_THROWS(pll::delay_regression(input, output, tank_period, supply.t, flat, ripple_hz, 200));
    CHECK_THROWS(pll::delay_regression(input, std::vector<double>(output.begin(), output.begin() + 50), tank_period,
                                       supply.t, supply.v, ripple_hz, 200));
    std::vector<double> scattered = output;
    for (std::size_t k = 0; k < scattered.size(); k += 2) scattered[k] += tank_period / 2;
    CHECK_THROWS(pll::delay_regression(input, scattered, tank_period, supply.t, supply.v, ripple_hz, 200));
}

TEST_CASE("frequency regression recovers a known pushing with its sign", "[pushing]") {
    Supply supply;
    for (double slope : {8e6, -4e6}) {
        auto result = pll::frequency_regression(pushed_crossings(3.2e9, slope), supply.t, supply.v, ripple_hz, 300);
        CHECK(result.slope == Catch::Approx(slope).epsilon(0.03));
        CHECK(result.edges > 300);
    }
}

TEST_CASE("the deck outputs must be present and whole", "[pushing]") {
    char pattern[] = "/tmp/kosi-strobe-pushing-XXXXXX";
    std::string folder = ::mkdtemp(pattern);
    CHECK_THROWS(pll::buffer_sensitivity(pll::read_raw(folder + "/buffer.raw"), tank_period, ripple_hz, 5e-9));
    {
        std::ofstream garbled(folder + "/buffer.raw");
        garbled << "Title: buffer\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 40\n"
                   "Variables:\n\t0\ttime\ttime\n\t1\tpath_in\tvoltage\n\t2\tpath_out\tvoltage\nBinary:\n"
                << "\x01\x02\x03";
    }
    CHECK_THROWS(pll::buffer_sensitivity(pll::read_raw(folder + "/buffer.raw"), tank_period, ripple_hz, 5e-9));

    // whole waveforms without the supply vector
    pll::Waveforms waves;
    Supply supply;
    waves.vectors["time"] = supply.t;
    std::vector<double> tank;
    for (double time : supply.t) tank.push_back(std::sin(2 * M_PI * time / tank_period));
    waves.vectors["path_in"] = tank;
    waves.vectors["path_out"] = tank;
    CHECK_THROWS(pll::buffer_sensitivity(waves, tank_period, ripple_hz, 5e-9));
    waves.vectors["tank"] = tank;
    CHECK_THROWS(pll::vco_sensitivity(waves, ripple_hz, 5e-9));
    std::system(("rm -rf " + folder).c_str());
}

TEST_CASE("frequency regression takes the whole response of a lagging oscillator", "[pushing]") {
    Supply supply;
    double lag = 30.0 / 360 / ripple_hz;
    auto result = pll::frequency_regression(pushed_crossings(3.2e9, 9e6, lag), supply.t, supply.v, ripple_hz, 300);
    CHECK(result.slope == Catch::Approx(9e6).epsilon(0.03));
    CHECK(result.lag == Catch::Approx(30).margin(2));
}

TEST_CASE("the oscillator point of the pushing decks starts at gmin 1e-11 at ff alone") {
    CHECK_FALSE(pll::lock_point_gmin_first("tt"));
    CHECK_FALSE(pll::lock_point_gmin_first("ss"));
    CHECK(pll::lock_point_gmin_first("ff"));
    CHECK_THROWS_AS(pll::lock_point_gmin_first(""), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_point_gmin_first("Ff"), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_point_gmin_first("sf"), std::invalid_argument);
}

TEST_CASE("a settled oscillator point gives the tank deck its start", "[pushing]") {
    std::map<std::string, double> figures{{"settled", 1},          {"freq_hz", 3.2e9},         {"amp_diff_v", 0.62},
                                          {"tank_cm_v", 0.68},     {"start_tank_p_v", 0.71},   {"start_tank_n_v", 0.65},
                                          {"start_vctrl_v", 0.98}, {"start_gate0p_v", 0.62},   {"settle_attempts", 3}};
    auto start = pll::pushing_start(figures, 0.983, false, 12.5, "point");
    CHECK(start.vctrl == 0.983);
    CHECK(start.frequency == 3.2e9);
    CHECK(start.swing == 0.62);
    CHECK(start.common_mode == 0.68);
    CHECK(start.cpu == 12.5);
    CHECK(start.attempts == 3);
    CHECK(start.start_option.empty());
    CHECK(start.start_ic.find(" v(tank_p)=0.71") != std::string::npos);
    CHECK(start.start_ic.find(" v(tank_n)=0.65") != std::string::npos);
    CHECK(start.start_ic.find(" v(vctrl)=0.98") != std::string::npos);
    CHECK(start.start_ic.find(" v(xvco.xv0.gate_p)=0.62") != std::string::npos);
    CHECK(pll::pushing_start(figures, 0.765, true, 0, "point").start_option == "gmin=1e-11");

    auto unsettled = figures;
    unsettled["settled"] = 0;
    CHECK_THROWS_AS(pll::pushing_start(unsettled, 0.983, false, 0, "point"), pll::FailedRun);
    auto unknown = figures;
    unknown["start_nowhere_v"] = 0.5;
    CHECK_THROWS(pll::pushing_start(unknown, 0.983, false, 0, "point"));
    std::map<std::string, double> bare{
        {"settled", 1}, {"freq_hz", 3.2e9}, {"amp_diff_v", 0.62}, {"tank_cm_v", 0.68}, {"settle_attempts", 3}};
    CHECK_THROWS(pll::pushing_start(bare, 0.983, false, 0, "point"));
    auto missing = figures;
    missing.erase("freq_hz");
    CHECK_THROWS(pll::pushing_start(missing, 0.983, false, 0, "point"));
}
