#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <string>

#include "raw.hpp"

using Catch::Approx;

TEST_CASE("an ASCII raw file is read by name") {
    auto waves = pll::read_raw(std::string(CASES_DIR) + "/raw/two_points.ascii");
    REQUIRE(waves.points() == 3);
    CHECK(waves.get("time")[2] == Approx(2e-9));
    CHECK(waves.get("V(div)")[1] == Approx(0.9));
    CHECK(waves.get("i(vsup)")[0] == Approx(-1e-3));
}

TEST_CASE("a binary raw file written by ngspice is read") {
    auto waves = pll::read_raw(std::string(CASES_DIR) + "/raw/ramp_binary.raw");
    REQUIRE(waves.points() > 10);
    const auto& t = waves.get("time");
    const auto& v = waves.get("v(in)");
    // the source ramps 0 to 1 V over 1 ns
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] <= 1e-9) CHECK(v[i] == Approx(t[i] * 1e9).margin(1e-6));
}

TEST_CASE("missing, cut or garbled raw files fail") {
    std::string cases = std::string(CASES_DIR) + "/raw/";
    CHECK_THROWS(pll::read_raw(cases + "no_such_file.raw"));
    CHECK_THROWS(pll::read_raw(cases + "cut_short.ascii"));
    CHECK_THROWS(pll::read_raw(cases + "garbled_header.ascii"));
    CHECK_THROWS(pll::read_raw(cases + "complex.ascii"));
    CHECK_THROWS(pll::read_raw(cases + "ramp_binary_cut.raw"));
}

TEST_CASE("asking for an absent vector fails") {
    auto waves = pll::read_raw(std::string(CASES_DIR) + "/raw/two_points.ascii");
    CHECK_THROWS(waves.get("v(ref)"));
}
