#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "logic.hpp"
#include "logic_bench.hpp"
#include "loop.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const std::string cases_dir = std::string(CASES_DIR) + "/model/";

pll::loop::BenchInputs genuine_inputs() {
    pll::loop::BenchInputs inputs;
    inputs.parameters = pll::loop::read_parameters(cases_dir + "nominal.txt");
    for (const char* corner : {"tt", "ss", "ff"})
        inputs.tables[corner] = pll::read_tuning_table(cases_dir + "tuning-" + corner + ".txt");
    return inputs;
}

pll::loop::CaseResult only(const pll::loop::BenchInputs& inputs, const std::string& name) {
    auto results = pll::loop::run_logic_bench(inputs, {name});
    REQUIRE(results.size() == 1);
    REQUIRE(results[0].name == name);
    return results[0];
}

struct Folder {
    std::filesystem::path path;
    Folder() {
        path = std::filesystem::temp_directory_path() / ("logic-bench-test-" + std::to_string(::getpid()));
        std::filesystem::create_directories(path);
    }
    ~Folder() { std::filesystem::remove_all(path); }
    std::string write(const std::string& name, const std::string& text) const {
        std::ofstream(path / name) << text;
        return (path / name).string();
    }
};

std::string read_whole(const std::string& file) {
    std::ifstream input(file);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

struct Outcome {
    int code = 0;
    std::string out, err;
};

Outcome bench(const std::vector<std::string>& arguments) {
    std::ostringstream out, err;
    Outcome outcome;
    outcome.code = pll::loop::logic_bench_main(arguments, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

}  // namespace

TEST_CASE("the vco bench's tt table reads as 8 bands in GHz") {
    auto table = pll::read_tuning_table(cases_dir + "tuning-tt.txt");
    REQUIRE(table.size() == 8);
    for (int band = 0; band < 8; ++band) {
        CHECK(table[band].band == band);
        CHECK(table[band].vctrl.size() == 21);
    }
    CHECK(table[0].vctrl.front() == Approx(0.4));
    CHECK(table[0].frequency.front() == Approx(2.86894189e9));
    CHECK(table[7].vctrl.back() == Approx(1.4));
}

TEST_CASE("a broken table or a wrong expectation makes a case fail") {
    auto inputs = genuine_inputs();
    auto genuine = only(inputs, "start_tt");
    CHECK(genuine.passed);
    CHECK(genuine.reason.empty());

    SECTION("every band 20% slow: no band holds 3.2 GHz, so there is no lock") {
        auto broken = inputs;
        for (auto& curve : broken.tables["tt"])
            for (auto& frequency : curve.frequency) frequency *= 0.8;
        auto result = only(broken, "start_tt");
        CHECK_FALSE(result.passed);
        CHECK_THAT(result.reason, StartsWith("no lock with rnd_en"));
    }

    SECTION("a vctrl window that ends at 0.9 V: tt locks at 0.98 V in band 4") {
        auto narrow = inputs;
        narrow.limits.vctrl_high = 0.9;
        auto result = only(narrow, "start_tt");
        CHECK_FALSE(result.passed);
        CHECK_THAT(result.reason, StartsWith("vctrl at lock 0.98"));
        CHECK_THAT(result.reason, ContainsSubstring("band 4"));
    }

    SECTION("half the Icp x Kvco target: code 20 at 150 MHz/V is twice it") {
        auto halved = inputs;
        CHECK(only(halved, "icp_kvco_150").passed);
        halved.limits.product_target *= 0.5;
        auto result = only(halved, "icp_kvco_150");
        CHECK_FALSE(result.passed);
        CHECK_THAT(result.reason, StartsWith("step -4.375 ns: icp code 20, Icp x Kvco +100.0 % off its target"));
    }
}

TEST_CASE("a missing or garbled input makes the bench fail with no figure") {
    Folder folder;
    std::string parameters = cases_dir + "nominal.txt";
    std::string tt = cases_dir + "tuning-tt.txt", ss = cases_dir + "tuning-ss.txt", ff = cases_dir + "tuning-ff.txt";
    std::string text = read_whole(ss);

    auto refused = [](const Outcome& outcome, const std::string& message) {
        CHECK(outcome.code == 1);
        CHECK(outcome.out.find("failures") == std::string::npos);
        CHECK(outcome.out.find("PASS") == std::string::npos);
        CHECK_THAT(outcome.err, ContainsSubstring(message));
    };

    SECTION("missing table") { refused(bench({parameters, tt, folder.path.string() + "/none.txt", ff}), "cannot open"); }

    SECTION("a word for a frequency") {
        std::string garbled = text;
        garbled.replace(garbled.find("3.0"), 3, "abc");
        refused(bench({parameters, tt, folder.write("garbled.txt", garbled), ff}), "is not a number");
    }

    SECTION("a table cut short, band 7 missing") {
        std::string cut = text.substr(0, text.find("\n7 "));
        refused(bench({parameters, tt, ss, folder.write("cut.txt", cut)}), "band 7 has under two points");
    }

    SECTION("frequencies in Hz") {
        refused(bench({parameters, folder.write("hz.txt", "0 0.4 2.86e9\n0 0.5 2.88e9\n"), ss, ff}), "outside 1 to 10 GHz");
    }

    SECTION("a point out of order") {
        refused(bench({parameters, tt, folder.write("order.txt", "3 0.5 3.0\n3 0.4 3.1\n"), ff}), "does not rise");
    }

    SECTION("missing parameter file") { refused(bench({folder.path.string() + "/none.txt", tt, ss, ff}), "cannot"); }

    SECTION("an unknown case or a table too few") {
        auto unknown = bench({parameters, tt, ss, ff, "--case", "start_xx"});
        CHECK(unknown.code == 2);
        CHECK(unknown.out.empty());
        auto short_line = bench({parameters, tt, ss});
        CHECK(short_line.code == 2);
        CHECK(short_line.out.empty());
    }

    SECTION("whole inputs give one line a case and the count") {
        auto outcome = bench({parameters, tt, ss, ff, "--case", "start_ss", "--case", "lost_pulse"});
        CHECK(outcome.code == 0);
        CHECK(outcome.out == "PASS start_ss\nPASS lost_pulse\nfailures = 0\n");
    }
}

TEST_CASE("the register port reads the reset values and takes writes on the next edge") {
    pll::loop::Logic logic;
    logic.reset();
    CHECK(logic.read(1) == 64);
    CHECK(logic.read(2) == 0x06);
    CHECK(logic.read(3) == (20 << 3 | 4));
    CHECK(logic.read(5) == 0x5b);

    logic.write(5, 0x2c);
    CHECK_THROWS(logic.read(5));
    logic.clock({});
    CHECK(logic.read(5) == 0x2c);

    // The port is left on the status register, which outputs() decodes
    logic.clock({});
    CHECK(logic.outputs().state == 1);
}

// In lock the divider edge stays where the loop put it, so a later reference edge shows at once
// as a more negative error of the step's size.
TEST_CASE("a reference step moves the error by its size at its cycle") {
    auto inputs = genuine_inputs();
    pll::loop::StartupRun run;
    run.max_cycles = 30000;
    auto first = pll::loop::run_startup(inputs.parameters, inputs.tables["tt"], run);
    REQUIRE(first.locked);

    long step = first.lock_cycle + 50;
    run.reference_steps.push_back({step, 40e-12});
    run.cycles_after_lock = 60;
    auto stepped = pll::loop::run_startup(inputs.parameters, inputs.tables["tt"], run);
    REQUIRE(static_cast<long>(stepped.cycles.size()) > step + 1);
    long unequal = 0;
    for (long i = 0; i < step; ++i) unequal += stepped.cycles[i].error != first.cycles[i].error;
    CHECK(unequal == 0);
    CHECK(stepped.cycles[step].error - stepped.cycles[step - 1].error == Approx(-40e-12).margin(2e-12));
    CHECK(stepped.cycles[step].time == Approx(step * 10e-9 + 40e-12).margin(1e-15));

    run.reference_steps = {{step, 6e-9}};
    CHECK_THROWS_WITH(pll::loop::run_startup(inputs.parameters, inputs.tables["tt"], run), ContainsSubstring("half a period"));
}
