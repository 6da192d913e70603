#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "skew.hpp"
#include "skew_deck.hpp"
#include "tap_skews.hpp"

using Catch::Approx;

namespace {

constexpr double ps = 1e-12;

std::vector<double> times_ps(std::vector<double> values) {
    for (double& v : values) v *= ps;
    return values;
}

// One pair a (tap, set) with the given skew; each set's refr delay rises one slot a tap.
std::vector<pll::PairTimes> made_up_pairs(const std::vector<double>& set_a, const std::vector<double>& set_b, double lead) {
    std::vector<pll::PairTimes> pairs;
    int cycle = 0;
    for (int set = 0; set < 2; ++set)
        for (int tap = 0; tap < 8; ++tap) {
            pll::PairTimes pair;
            pair.cycle = {0, tap, true};
            pair.set = set;
            pair.ref = 10e-9 * ++cycle;
            pair.div = pair.ref - lead;
            pair.refr = pair.ref + 2.5e-9 + tap * 1.25e-9;
            pair.divr = pair.refr - lead + (set == 0 ? set_a : set_b)[tap];
            pairs.push_back(pair);
        }
    return pairs;
}

}  // namespace

TEST_CASE("the spread, set difference and worst of made-up skews") {
    // set A 4 ps on every tap, set B -4 ps but -12 ps on tap 3
    auto a = times_ps({4, 4, 4, 4, 4, 4, 4, 4});
    auto b = times_ps({-4, -4, -4, -12, -4, -4, -4, -4});
    auto skews = pll::summarize_tap_skews(a, b);
    CHECK(skews.mean == Approx(-0.5 * ps));
    CHECK(skews.spread == Approx(std::sqrt(23.75) * ps));
    CHECK(skews.set_difference == Approx(9 * ps));
    CHECK(skews.worst == Approx(-12 * ps));
    CHECK(skews.worst_tap == 3);
    CHECK(skews.worst_set == 1);

    // the sets swapped turn the difference's sign and move the worst to set A
    auto swapped = pll::summarize_tap_skews(b, a);
    CHECK(swapped.set_difference == Approx(-9 * ps));
    CHECK(swapped.spread == Approx(skews.spread));
    CHECK(swapped.worst_set == 0);
    CHECK(swapped.worst_tap == 3);
}

TEST_CASE("an offset alone gives no spread, and one set apart gives half its difference") {
    auto flat = pll::summarize_tap_skews(times_ps(std::vector<double>(8, 7)), times_ps(std::vector<double>(8, 7)));
    CHECK(flat.mean == Approx(7 * ps));
    CHECK(flat.spread == Approx(0).margin(1e-18));
    CHECK(flat.set_difference == Approx(0).margin(1e-18));

    auto apart = pll::summarize_tap_skews(times_ps(std::vector<double>(8, 10)), times_ps(std::vector<double>(8, 0)));
    CHECK(apart.spread == Approx(5 * ps));
    CHECK(apart.set_difference == Approx(10 * ps));
}

TEST_CASE("the worst skew is the largest magnitude in either order") {
    auto a = times_ps({1, 0, 0, 0, 0, 0, 10, 0});
    auto b = times_ps({0, -9, 0, 0, 0, 0, 0, 2});
    auto first = pll::summarize_tap_skews(a, b);
    CHECK(first.worst == Approx(10 * ps));
    CHECK(first.worst_tap == 6);
    CHECK(first.worst_set == 0);

    a[6] = 9 * ps;
    b[1] = -10 * ps;
    auto second = pll::summarize_tap_skews(a, b);
    CHECK(second.worst == Approx(-10 * ps));
    CHECK(second.worst_tap == 1);
    CHECK(second.worst_set == 1);
}

TEST_CASE("a missing or garbled skew throws") {
    auto eight = times_ps(std::vector<double>(8, 1));
    CHECK_THROWS_AS(pll::summarize_tap_skews(times_ps(std::vector<double>(7, 1)), eight), std::invalid_argument);
    CHECK_THROWS_AS(pll::summarize_tap_skews(eight, {}), std::invalid_argument);
    auto garbled = eight;
    garbled[4] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_AS(pll::summarize_tap_skews(eight, garbled), std::invalid_argument);
    garbled[4] = std::numeric_limits<double>::infinity();
    CHECK_THROWS_AS(pll::summarize_tap_skews(garbled, eight), std::invalid_argument);
}

TEST_CASE("pairs give each set's skews in tap order whatever their order") {
    auto a = times_ps({3, -1, 0, 2, 0, 0, 0, 5});
    auto b = times_ps({-2, 0, 0, 0, 1, 0, -6, 0});
    auto pairs = made_up_pairs(a, b, 50 * ps);
    std::reverse(pairs.begin(), pairs.end());
    auto skews = pll::skews_from_pairs(pairs);
    for (int tap = 0; tap < 8; ++tap) {
        CHECK(skews.set_a[tap] == Approx(a[tap]).margin(1e-16));
        CHECK(skews.set_b[tap] == Approx(b[tap]).margin(1e-16));
    }
    CHECK(skews.worst == Approx(-6 * ps).margin(1e-16));
    CHECK(skews.worst_tap == 6);
    CHECK(skews.worst_set == 1);
}

TEST_CASE("a missing, doubled or out-of-step pair throws") {
    std::vector<double> zero(8, 0.0);
    auto pairs = made_up_pairs(zero, zero, 0);

    auto missing = pairs;
    missing.erase(missing.begin() + 11);
    CHECK_THROWS_AS(pll::skews_from_pairs(missing), std::runtime_error);

    auto doubled = pairs;
    doubled[11] = doubled[12];
    CHECK_THROWS_AS(pll::skews_from_pairs(doubled), std::runtime_error);

    // tap 2 of set A served half a period late
    auto late = pairs;
    late[2].refr += 5e-9;
    late[2].divr += 5e-9;
    CHECK_THROWS_AS(pll::skews_from_pairs(late), std::runtime_error);

    CHECK_THROWS(pll::skews_from_pairs({}));
}

TEST_CASE("the runs cover every tap once on each parity") {
    for (int runs : {1, 2, 4}) {
        auto plans = pll::plan_tap_skew_runs(runs, 50);
        REQUIRE(plans.size() == static_cast<std::size_t>(runs));
        std::vector<int> even(8, 0), odd(8, 0);
        for (const auto& plan : plans) {
            REQUIRE(plan.size() == 16 / static_cast<std::size_t>(runs));
            for (std::size_t c = 0; c < plan.size(); ++c) {
                CHECK(plan[c].lead_ps == 50);
                CHECK(plan[c].measured);
                ++(c % 2 ? odd : even)[plan[c].tap];
            }
        }
        for (int tap = 0; tap < 8; ++tap) {
            CHECK(even[tap] == 1);
            CHECK(odd[tap] == 1);
        }
    }
    CHECK_THROWS_AS(pll::plan_tap_skew_runs(3, 0), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_tap_skew_runs(0, 0), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_tap_skew_runs(2, 150), std::invalid_argument);
    CHECK_THROWS_AS(pll::plan_tap_skew_runs(2, -50), std::invalid_argument);
}

TEST_CASE("a deck starts and ends on tap 7 around its measured cycles") {
    auto deck = pll::skew_deck(pll::plan_tap_skew_runs(2, 0)[0]);
    REQUIRE(deck.cycles.size() == 10);
    CHECK(deck.cycles.front().tap == 7);
    CHECK_FALSE(deck.cycles.front().measured);
    CHECK(deck.cycles.back().tap == 7);
    CHECK_FALSE(deck.cycles.back().measured);
    CHECK(deck.starts[1] - deck.starts[0] == Approx(10e-9));
    CHECK(deck.stop > deck.starts[8]);
    CHECK(deck.stop < deck.starts[9] + 10e-9);
    CHECK_THROWS(pll::skew_deck({}));
}

TEST_CASE("runs that are missing or did not finish throw when measured again") {
    namespace fs = std::filesystem;
    auto folder = fs::temp_directory_path() / "kosi_tap_skews_test";
    fs::remove_all(folder);
    fs::create_directories(folder);
    setenv("PDK_ROOT", "/nonexistent", 0);
    pll::Corner corner;
    corner.name = "tt";
    corner.dir = folder.string();
    corner.root = CASES_DIR "/../..";
    pll::StoredCodes codes;
    codes.icp = 20;
    codes.trim = 56;
    pll::TapSkewOptions options;
    options.measure_only = true;

    // no run folders at all
    CHECK_THROWS(pll::tap_skews(corner, codes, options));

    // clean logs but no waveforms
    for (const char* run : {"tap_skews_0", "tap_skews_1"}) {
        fs::create_directories(folder / run);
        std::ofstream(folder / run / "run.log") << "ngspice done\n";
    }
    CHECK_THROWS(pll::tap_skews(corner, codes, options));

    // a garbled waveform file
    for (const char* run : {"tap_skews_0", "tap_skews_1"}) std::ofstream(folder / run / "tap_skew.raw") << "Title: not a raw file\n";
    CHECK_THROWS(pll::tap_skews(corner, codes, options));

    // a failed run's log
    std::ofstream(folder / "tap_skews_1" / "run.log") << "Error: no convergence\n";
    CHECK_THROWS(pll::tap_skews(corner, codes, options));

    options.step = 200e-12;
    CHECK_THROWS_AS(pll::tap_skews(corner, codes, options), std::invalid_argument);
    fs::remove_all(folder);
}

TEST_CASE("the first try that holds is taken, and every failed try's CPU counts") {
    std::vector<int> taken;
    auto attempt = [&](int i) -> double {
        taken.push_back(i);
        if (i == 0) throw pll::FailedRun("reached the transient start", 30);
        if (i == 1) throw pll::FailedRun("slow bias", 45);
        return 200;
    };
    auto outcome = pll::first_working_try(3, attempt);
    CHECK(outcome.index == 2);
    CHECK(outcome.cpu_seconds == Approx(275));
    CHECK(taken == std::vector<int>{0, 1, 2});
    REQUIRE(outcome.failures.size() == 2);
    CHECK(outcome.failures[0] == "reached the transient start (0.5 CPU minutes)");
    CHECK(outcome.failures[1] == "slow bias (0.75 CPU minutes)");

    taken.clear();
    auto first = pll::first_working_try(3, [&](int i) -> double {
        taken.push_back(i);
        return 120;
    });
    CHECK(first.index == 0);
    CHECK(first.cpu_seconds == Approx(120));
    CHECK(first.failures.empty());
    CHECK(taken == std::vector<int>{0});
}

TEST_CASE("when every try fails the run fails with all their CPU") {
    try {
        pll::first_working_try(2, [](int i) -> double { throw pll::FailedRun("try " + std::to_string(i), 60.0 + 20 * i); });
        FAIL("no throw");
    } catch (const pll::FailedRun& failure) {
        CHECK(failure.cpu_seconds == Approx(140));
        std::string message = failure.what();
        CHECK(message.find("try 0") != std::string::npos);
        CHECK(message.find("try 1") != std::string::npos);
    }
    CHECK_THROWS_AS(pll::first_working_try(0, [](int) { return 1.0; }), pll::FailedRun);

    // a fault that is not a failed try is not taken for one
    int calls = 0;
    CHECK_THROWS_AS(pll::first_working_try(2, [&](int) -> double {
                        ++calls;
                        throw std::logic_error("no such key");
                    }),
                    std::logic_error);
    CHECK(calls == 1);
}

TEST_CASE("a try that reached the transient start, without a retry in its folder, throws when measured again") {
    namespace fs = std::filesystem;
    auto folder = fs::temp_directory_path() / "kosi_tap_skews_start_test";
    fs::remove_all(folder);
    setenv("PDK_ROOT", "/nonexistent", 0);
    pll::Corner corner;
    corner.name = "tt";
    corner.dir = folder.string();
    corner.root = CASES_DIR "/../..";
    pll::StoredCodes codes;
    codes.icp = 20;
    codes.trim = 56;
    pll::TapSkewOptions options;
    options.measure_only = true;
    for (const char* run : {"tap_skews_0", "tap_skews_1"}) {
        fs::create_directories(folder / run);
        std::ofstream(folder / run / "run.log") << "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n";
    }
    try {
        pll::tap_skews(corner, codes, options);
        FAIL("no throw");
    } catch (const pll::FailedRun& failure) {
        std::string message = failure.what();
        CHECK(message.find("transient start") != std::string::npos);
        CHECK(message.find("tap_skews_1_gmin") != std::string::npos);
        CHECK(message.find("tap_skews_1_transient") != std::string::npos);
    }

    // the last try may take the transient start, and then its waveforms decide
    for (const char* run : {"tap_skews_0_transient", "tap_skews_1_transient"}) {
        fs::create_directories(folder / run);
        std::ofstream(folder / run / "run.log") << "Note: Transient op started\nNote: Transient op finished successfully\n";
        std::ofstream(folder / run / "tap_skew.raw") << "Title: not a raw file\n";
    }
    try {
        pll::tap_skews(corner, codes, options);
        FAIL("no throw");
    } catch (const pll::FailedRun& failure) {
        std::string message = failure.what();
        CHECK(message.find("tap_skews_1_transient: the operating point reached") == std::string::npos);
        CHECK(message.find("tap_skews_1_transient/tap_skew.raw") != std::string::npos);
    }
    fs::remove_all(folder);
}

TEST_CASE("the start tries step with the shunt, then without it at gmin 1e-10, then take a transient start") {
    const auto& tries = pll::skew_start_tries();
    REQUIRE(tries.size() == 3);
    CHECK(tries[0].options == "rshunt=1e12");
    CHECK(tries[0].suffix.empty());
    CHECK(tries[1].options == "gmin=1e-10");
    CHECK(tries[1].suffix == "_gmin");
    CHECK(tries[2].options == "gmin=1e-10");
    CHECK(tries[2].suffix == "_transient");
    for (int i = 0; i < 2; ++i) {
        CHECK_FALSE(tries[i].transient);
        CHECK(tries[i].optran == "optran 1 1 1 1n 4n 0");
    }
    CHECK(tries[2].transient);
    CHECK(tries[2].optran == "optran 1 1 1 1n 100n 0");
}

TEST_CASE("the first start try: the shunt at tt and ss, gmin 1e-10 at ff, and an unknown corner throws") {
    CHECK(pll::first_skew_try("tt") == 0);
    CHECK(pll::first_skew_try("ss") == 0);
    CHECK(pll::first_skew_try("ff") == 1);
    CHECK(pll::skew_start_tries()[pll::first_skew_try("ff")].suffix == "_gmin");
    CHECK_THROWS_AS(pll::first_skew_try(""), std::invalid_argument);
    CHECK_THROWS_AS(pll::first_skew_try("FF"), std::invalid_argument);
    CHECK_THROWS_AS(pll::first_skew_try("fs"), std::invalid_argument);
}

TEST_CASE("at ff the runs are measured from the gmin try on and never from the shunt's folder") {
    namespace fs = std::filesystem;
    auto folder = fs::temp_directory_path() / "kosi_tap_skews_ff_order_test";
    fs::remove_all(folder);
    setenv("PDK_ROOT", "/nonexistent", 0);
    pll::StoredCodes codes;
    codes.icp = 17;
    codes.trim = 28;
    pll::TapSkewOptions options;
    options.measure_only = true;

    // a clean shunt folder with a garbled raw file: read at tt, passed over at ff
    for (const char* run : {"tap_skews_0", "tap_skews_1"}) {
        fs::create_directories(folder / run);
        std::ofstream(folder / run / "run.log") << "Note: Simulation executed from .control section\n";
        std::ofstream(folder / run / "tap_skew.raw") << "Title: not a raw file\n";
    }
    for (const char* name : {"tt", "ff"}) {
        pll::Corner corner;
        corner.name = name;
        corner.dir = folder.string();
        corner.root = CASES_DIR "/../..";
        try {
            pll::tap_skews(corner, codes, options);
            FAIL("no throw");
        } catch (const pll::FailedRun& failure) {
            std::string message = failure.what();
            bool ff = std::string(name) == "ff";
            CHECK((message.find("tap_skews_0/tap_skew.raw") != std::string::npos) == !ff);
            CHECK(message.find("tap_skews_0_gmin") != std::string::npos);
            CHECK(message.find("tap_skews_1_transient") != std::string::npos);
        }
    }
    fs::remove_all(folder);
}
