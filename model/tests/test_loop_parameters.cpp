#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "parameters.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string nominal_file = std::string(CASES_DIR) + "/model/nominal.txt";

const std::string minimal =
    "fr = 100e6\nN = 32\nn = 8\nicp = 200e-6\nR = 11e3\nCz = 80e-12\nCp = 3.2e-12\nkvco = 150e6\nspan = 10e-9\n"
    "skews = 0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12\n";

pll::loop::Parameters parse(const std::string& text) {
    std::istringstream input(text);
    return pll::loop::parse_parameters(input, "test");
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST_CASE("the nominal parameter file reads as the plan's loop") {
    auto p = pll::loop::read_parameters(nominal_file);
    CHECK(p.fr == 100e6);
    CHECK(p.N == 32);
    CHECK(p.n == 8);
    CHECK(p.icp == Approx(200e-6));
    CHECK(p.icp_per_code == Approx(10e-6));
    CHECK(p.R == Approx(11e3));
    CHECK(p.Cz == Approx(80e-12));
    CHECK(p.Cp == Approx(3.2e-12));
    CHECK(p.kvco == Approx(150e6));
    CHECK(p.span_per_code == Approx(-75e-12));
    CHECK(p.skews.size() == 8);
    CHECK(p.sampling_delay == Approx(5e-9));
    CHECK(p.randomizer_delay == Approx(4.4e-9));
}

TEST_CASE("a minimal file keeps the defaults and derives the current per code") {
    auto p = parse(minimal + "# comment line\n\n");
    CHECK(p.icp_per_code == Approx(10e-6));
    CHECK(p.skews[7] == Approx(7e-12));
    CHECK(p.skews[0] == 0);
    CHECK(p.window == Approx(60e-12));

    auto per_code = parse(replace(minimal, "icp = 200e-6", "icp_per_code = 8e-6  # a trailing comment"));
    CHECK(per_code.icp == Approx(160e-6));
}

TEST_CASE("the span follows its code with the code's step") {
    auto p = parse(minimal + "span_code = 46\nspan_per_code = -75e-12\n");
    CHECK(p.span_at(46) == Approx(10e-9));
    CHECK(p.span_at(48) == Approx(9.85e-9));
    CHECK(p.span_at(44) == Approx(10.15e-9));
}

TEST_CASE("a missing parameter file fails") {
    auto path = std::filesystem::temp_directory_path() / "kosi-strobe-no-such-parameters.txt";
    std::filesystem::remove(path);
    CHECK_THROWS_WITH(pll::loop::read_parameters(path.string()), ContainsSubstring("cannot open"));
}

TEST_CASE("a garbled parameter file fails") {
    auto path = std::filesystem::temp_directory_path() / "kosi-strobe-garbled-parameters.txt";
    {
        std::ofstream file(path);
        file << replace(minimal, "R = 11e3", "R = 11k");
    }
    CHECK_THROWS_WITH(pll::loop::read_parameters(path.string()), ContainsSubstring("'11k' is not a number"));
    std::filesystem::remove(path);
}

TEST_CASE("a missing, unknown or repeated name or a wrong count fails") {
    CHECK_THROWS_WITH(parse(replace(minimal, "kvco = 150e6\n", "")), ContainsSubstring("kvco is missing"));
    CHECK_THROWS_WITH(parse(replace(minimal, "icp = 200e-6\n", "")), ContainsSubstring("icp or icp_per_code is missing"));
    CHECK_THROWS_WITH(parse(minimal + "kvc = 1\n"), ContainsSubstring("unknown parameter kvc"));
    CHECK_THROWS_WITH(parse(minimal + "R = 10e3\n"), ContainsSubstring("R given twice"));
    CHECK_THROWS_WITH(parse(replace(minimal, " 7e-12\n", "\n")), ContainsSubstring("skews has 7 values for n = 8"));
    CHECK_THROWS_WITH(parse(replace(minimal, "n = 8", "n = 8.5")), ContainsSubstring("whole number"));
    CHECK_THROWS_WITH(parse(replace(minimal, "Cz = 80e-12", "Cz = 80e-12 1")), ContainsSubstring("one value"));
    CHECK_THROWS_WITH(parse(replace(minimal, "Cz = 80e-12", "Cz 80e-12")), ContainsSubstring("name = value"));
    CHECK_THROWS_WITH(parse(replace(minimal, "Cz = 80e-12", "Cz =")), ContainsSubstring("no value"));
    CHECK_THROWS_WITH(parse(replace(minimal, "Cz = 80e-12", "Cz = -80e-12")), ContainsSubstring("Cz must be positive"));
    CHECK_THROWS_WITH(parse(replace(minimal, "Cz = 80e-12", "Cz = nan")), ContainsSubstring("not a number"));
}
