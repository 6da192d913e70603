#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <unistd.h>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "pump_offsets.hpp"

using Catch::Approx;

namespace {

constexpr double ps = 1e-12, ns = 1e-9;
constexpr double nan_value = std::numeric_limits<double>::quiet_NaN();

using Points = std::vector<std::pair<double, double>>;

double pwl_value(const Points& points, double t) {
    if (t <= points.front().first) return points.front().second;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (t <= points[i].first) {
            double w = (t - points[i - 1].first) / (points[i].first - points[i - 1].first);
            return points[i - 1].second + w * (points[i].second - points[i - 1].second);
        }
    return points.back().second;
}

// The deck's record: refr rises 1 ns into each of six cycles 10 ns apart and divr follows at the
// deck's spacing plus shift. After each edge the pump puts a 9 ps wide pulse of current into the
// filter whose charge is gain (spacing - zero); the first cycle's charge is far off, because that
// cycle must be left out.
void write_record(const std::string& path, double shift, double zero, double gain, double vctrl_step) {
    const std::vector<double> spacing{0, 0, -40 * ps, 40 * ps, -100 * ps, 100 * ps};
    Points refr{{0, 0}}, divr{{0, 0}}, current{{0, 0}}, vctrl{{0, 0.9}};
    for (int k = 0; k < 6; ++k) {
        double edge = 1 * ns + k * 10 * ns, late = spacing[k] + shift;
        refr.insert(refr.end(), {{edge, 0}, {edge + 10 * ps, 1.8}, {edge + 5 * ns, 1.8}, {edge + 5 * ns + 10 * ps, 0}});
        divr.insert(divr.end(), {{edge + late, 0}, {edge + late + 10 * ps, 1.8}, {edge + 5 * ns, 1.8}, {edge + 5 * ns + 10 * ps, 0}});
        double charge = k == 0 ? 50e-15 : gain * (late - zero);
        double amplitude = charge / (9 * ps);
        double start = edge + 200 * ps;
        current.insert(current.end(), {{start, 0}, {start + 1 * ps, amplitude}, {start + 9 * ps, amplitude}, {start + 10 * ps, 0}});
        vctrl.insert(vctrl.end(), {{edge + 300 * ps, 0.9 + k * vctrl_step}});
    }
    for (auto* signal : {&refr, &divr, &current, &vctrl}) signal->push_back({56.2 * ns, signal->back().second});

    std::set<double> times;
    for (const auto* signal : {&refr, &divr, &current, &vctrl})
        for (const auto& point : *signal) times.insert(point.first);
    std::ofstream out(path);
    out << "Title: pump offsets\nDate: test case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 5\nNo. Points: "
        << times.size() << "\nVariables:\n\t0\ttime\ttime\n\t1\tv(refr)\tvoltage\n\t2\tv(divr)\tvoltage\n\t3\tv(vctrl)\tvoltage\n"
        << "\t4\ti(vsense)\tcurrent\nValues:\n";
    out.precision(17);
    int index = 0;
    for (double t : times) {
        out << " " << index++ << "\t" << t << "\n\t" << pwl_value(refr, t) << "\n\t" << pwl_value(divr, t) << "\n\t" << pwl_value(vctrl, t)
            << "\n\t" << pwl_value(current, t) << "\n";
    }
}

std::string scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("pump-offsets-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    return folder.string();
}

const std::string currents = "icp_up_ua_0 = 100\nicp_dn_ua_0 = 150\n";

}  // namespace

TEST_CASE("the charge's zero is interpolated between the spacings that bracket it") {
    // -2 fC at -40 ps and 4 fC at 0 bracket it: 150 uA, zero 13.3 ps after -40 ps
    auto zero = pll::zero_charge({0, 40 * ps, -40 * ps}, {4e-15, 12e-15, -2e-15});
    CHECK(zero.spacing == Approx(-80 * ps / 3).epsilon(1e-9));
    CHECK(zero.slope == Approx(150e-6).epsilon(1e-9));

    auto sorted = pll::zero_charge({-40 * ps, 0, 40 * ps}, {-2e-15, 4e-15, 12e-15});
    CHECK(sorted.spacing == Approx(zero.spacing).epsilon(1e-12));

    // the other side of zero takes the other pair's slope
    auto late = pll::zero_charge({-100 * ps, -40 * ps, 0, 40 * ps}, {-20e-15, -10e-15, -4e-15, 4e-15});
    CHECK(late.spacing == Approx(20 * ps).epsilon(1e-9));
    CHECK(late.slope == Approx(200e-6).epsilon(1e-9));
}

TEST_CASE("a charge without a single zero, or garbled lists, throw") {
    CHECK_THROWS(pll::zero_charge({-40 * ps, 0, 40 * ps}, {1e-15, 2e-15, 3e-15}));
    CHECK_THROWS(pll::zero_charge({-40 * ps, 0, 40 * ps}, {-3e-15, -2e-15, -1e-15}));
    CHECK_THROWS(pll::zero_charge({-40 * ps, 0, 40 * ps}, {-3e-15, 2e-15, 1e-15}));
    CHECK_THROWS(pll::zero_charge({0, 0, 40 * ps}, {-3e-15, 2e-15, 5e-15}));
    CHECK_THROWS_AS(pll::zero_charge({0, 40 * ps}, {-1e-15, nan_value}), std::invalid_argument);
    CHECK_THROWS_AS(pll::zero_charge({nan_value, 40 * ps}, {-1e-15, 1e-15}), std::invalid_argument);
    CHECK_THROWS_AS(pll::zero_charge({0, 40 * ps}, {-1e-15}), std::invalid_argument);
    CHECK_THROWS_AS(pll::zero_charge({0}, {-1e-15}), std::invalid_argument);
}

TEST_CASE("the worst pump offset is picked with its sign whatever the order") {
    auto forward = pll::summarize_pump_offsets({0.5, 0.9, 1.3}, {-12 * ps, 30 * ps, -41 * ps});
    auto backward = pll::summarize_pump_offsets({1.3, 0.9, 0.5}, {-41 * ps, 30 * ps, -12 * ps});
    CHECK(forward.worst == -41 * ps);
    CHECK(backward.worst == -41 * ps);
    CHECK(pll::summarize_pump_offsets({0.5, 0.9}, {45 * ps, -44 * ps}).worst == 45 * ps);
    CHECK(pll::summarize_pump_offsets({0.9, 0.5}, {-44 * ps, 45 * ps}).worst == 45 * ps);
}

TEST_CASE("uneven or garbled offset lists throw") {
    CHECK_THROWS_AS(pll::summarize_pump_offsets({}, {}), std::invalid_argument);
    CHECK_THROWS_AS(pll::summarize_pump_offsets({0.9, 1.0}, {1 * ps}), std::invalid_argument);
    CHECK_THROWS_AS(pll::summarize_pump_offsets({0.9}, {nan_value}), std::invalid_argument);
    CHECK_THROWS_AS(pll::summarize_pump_offsets({nan_value}, {1 * ps}), std::invalid_argument);
}

TEST_CASE("lock points lie on the oscillator's line") {
    // 180 MHz/V through 3.2 GHz at 0.9 V puts 3.12 and 3.28 GHz 0.444 V either side
    auto points = pll::lock_points(0.9, 3.2e9, 180e6);
    REQUIRE(points.size() == 3);
    CHECK(points[0].hz == 3.12e9);
    CHECK(points[0].vctrl == Approx(0.9 - 0.08e9 / 180e6).epsilon(1e-12));
    CHECK(points[1].vctrl == Approx(0.9).epsilon(1e-12));
    CHECK(points[2].vctrl == Approx(0.9 + 0.08e9 / 180e6).epsilon(1e-12));
    for (const auto& point : points) CHECK_FALSE(point.clamped);

    // a point off 3.2 GHz moves every vctrl by its own distance
    auto shifted = pll::lock_vctrls(1.0, 3.218e9, 180e6);
    CHECK(shifted[1] == Approx(0.9).epsilon(1e-12));
    CHECK(shifted[0] < shifted[1]);
    CHECK(shifted[1] < shifted[2]);
}

TEST_CASE("lock points beyond the window are clamped at either end") {
    auto high = pll::lock_points(1.1, 3.2e9, 150e6);
    CHECK_FALSE(high[0].clamped);
    CHECK_FALSE(high[1].clamped);
    CHECK(high[2].clamped);
    CHECK(high[2].vctrl == 1.4);
    CHECK(high[2].wanted == Approx(1.1 + 0.08e9 / 150e6).epsilon(1e-12));

    auto low = pll::lock_points(0.6, 3.2e9, 150e6);
    CHECK(low[0].clamped);
    CHECK(low[0].vctrl == 0.4);
    CHECK(low[0].wanted == Approx(0.6 - 0.08e9 / 150e6).epsilon(1e-12));
    CHECK_FALSE(low[1].clamped);
    CHECK_FALSE(low[2].clamped);

    auto both = pll::lock_vctrls(0.9, 3.2e9, 50e6);
    CHECK(both[0] == 0.4);
    CHECK(both[2] == 1.4);
}

TEST_CASE("garbled lock point inputs throw") {
    CHECK_THROWS_AS(pll::lock_points(0.9, 3.2e9, 0), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_points(0.9, 3.2e9, -150e6), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_points(0.9, 3.2e9, nan_value), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_points(nan_value, 3.2e9, 150e6), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_points(0.9, nan_value, 150e6), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_points(0.9, 0, 150e6), std::invalid_argument);
    CHECK_THROWS_AS(pll::lock_vctrls(0.9, 3.2e9, INFINITY), std::invalid_argument);
}

TEST_CASE("frequency tags name the lock points") {
    CHECK(pll::frequency_tag(3.12e9) == "3p12ghz");
    CHECK(pll::frequency_tag(3.2e9) == "3p2ghz");
    CHECK(pll::frequency_tag(3.28e9) == "3p28ghz");
}

TEST_CASE("offsets are read from a record of the deck") {
    auto folder = scratch("known");
    // zero charge where divr lags by 25 ps, so refr lags by -25 ps
    write_record(folder + "/pump_0.raw", 1 * ps, 25 * ps, 250e-6, 0);
    auto offsets = pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8);
    REQUIRE(offsets.offset.size() == 1);
    CHECK(offsets.offset[0] == Approx(-25 * ps).epsilon(1e-6));
    CHECK(offsets.slope[0] == Approx(250e-6).epsilon(1e-6));
    CHECK(offsets.charge[0] == Approx(250e-6 * (1 - 25) * ps).epsilon(1e-6));
    CHECK(offsets.up[0] == Approx(100e-6).epsilon(1e-12));
    CHECK(offsets.down[0] == Approx(150e-6).epsilon(1e-12));
    CHECK(offsets.worst == offsets.offset[0]);

    write_record(folder + "/pump_0.raw", 0, -60 * ps, 180e-6, 0);
    CHECK(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8).offset[0] == Approx(60 * ps).epsilon(1e-6));
    std::filesystem::remove_all(folder);
}

TEST_CASE("a missing record, a missing current, a zero out of range or a drifting vctrl throws") {
    auto folder = scratch("faults");
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8));

    write_record(folder + "/pump_0.raw", 0, 10 * ps, 200e-6, 0);
    CHECK_NOTHROW(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8));
    CHECK_THROWS(pll::read_pump_offsets(folder, "icp_up_ua_0 = 100\n", folder, {0.9}, 1.8));
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {0.9, 1.1}, 1.8));
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {}, 1.8));

    write_record(folder + "/pump_0.raw", 0, 150 * ps, 200e-6, 0);
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8));

    write_record(folder + "/pump_0.raw", 0, 10 * ps, 200e-6, 30e-3);
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8));

    std::ofstream(folder + "/pump_0.raw") << "Title: cut\nNo. Variables: 5\n";
    CHECK_THROWS(pll::read_pump_offsets(folder, currents, folder, {0.9}, 1.8));
    std::filesystem::remove_all(folder);
}
