#include <catch2/catch_test_macros.hpp>

#include <map>
#include <stdexcept>
#include <string>

#include "bench.hpp"

namespace {
const std::string cases = CASES_DIR "/warm_start";
}

TEST_CASE("stored codes are read for their own corner") {
    auto ss = pll::stored_codes(cases + "/good", "ss", false);
    CHECK(ss.band == 5);
    CHECK(ss.icp == 22);
    CHECK(ss.trim == 40);
    CHECK(ss.vctrl == 0.95);
    CHECK(ss.corner == "ss");
    auto tt = pll::stored_codes(cases + "/good", "tt", false);
    CHECK(tt.icp == 20);
    CHECK(tt.trim == 56);
}

TEST_CASE("a corner without codes takes tt's only when asked, and says so") {
    auto ff = pll::stored_codes(cases + "/good", "ff", true);
    CHECK(ff.corner == "tt");
    CHECK(ff.trim == 56);
    CHECK_THROWS_AS(pll::stored_codes(cases + "/good", "ff", false), std::runtime_error);
}

TEST_CASE("a garbled or missing table of codes fails") {
    CHECK_THROWS_AS(pll::stored_codes(cases + "/garbled", "tt", true), std::runtime_error);
    CHECK_THROWS_AS(pll::stored_codes(cases + "/missing", "tt", true), std::runtime_error);
    CHECK_THROWS_AS(pll::stored_codes(cases + "/short", "tt", true), std::runtime_error);
    CHECK_THROWS_AS(pll::stored_codes(cases + "/outside", "tt", true), std::runtime_error);
}

TEST_CASE("a line trim code puts its coarse band in bit 6") {
    std::map<std::string, std::string> keys;
    pll::trim_bits(keys, 64 + 5);
    CHECK(keys["TRIM0"] == "vddb");
    CHECK(keys["TRIM1"] == "vss");
    CHECK(keys["TRIM2"] == "vddb");
    CHECK(keys["TRIM5"] == "vss");
    CHECK(keys["COARSE0"] == "vddb");
    pll::trim_bits(keys, 63);
    CHECK(keys["TRIM5"] == "vddb");
    CHECK(keys["COARSE0"] == "vss");
    CHECK_THROWS(pll::trim_bits(keys, 128));
    CHECK_THROWS(pll::trim_bits(keys, -1));
}
