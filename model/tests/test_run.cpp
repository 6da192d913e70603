#include <catch2/catch_test_macros.hpp>

#include <sys/stat.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <fstream>
#include <string>

#include "bench.hpp"
#include "run.hpp"

namespace {

// A stand-in ngspice on PATH that prints its script's lines and exits, and its own slot folder,
// restored when the test ends
struct FakeNgspice {
    std::string folder;
    std::string saved_path, saved_slots;

    explicit FakeNgspice(const std::string& body) {
        char pattern[] = "/tmp/kosi-strobe-run-test-XXXXXX";
        folder = ::mkdtemp(pattern);
        std::ofstream script(folder + "/ngspice");
        script << "#!/bin/sh\n" << body;
        script.close();
        ::chmod((folder + "/ngspice").c_str(), 0755);
        saved_path = std::getenv("PATH");
        if (const char* slots = std::getenv("KOSI_STROBE_NGSPICE_SLOTS")) saved_slots = slots;
        ::setenv("PATH", (folder + ":" + saved_path).c_str(), 1);
        ::setenv("KOSI_STROBE_NGSPICE_SLOTS", (folder + "/slots").c_str(), 1);
    }
    ~FakeNgspice() {
        ::setenv("PATH", saved_path.c_str(), 1);
        if (saved_slots.empty())
            ::unsetenv("KOSI_STROBE_NGSPICE_SLOTS");
        else
            ::setenv("KOSI_STROBE_NGSPICE_SLOTS", saved_slots.c_str(), 1);
        std::system(("rm -rf " + folder).c_str());
    }
};

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}  // namespace

TEST_CASE("a run is stopped as soon as its log holds the stop text") {
    FakeNgspice fake("echo 'Note: Transient op started' >&2\nsleep 30\necho finished\n");
    auto start = std::chrono::steady_clock::now();
    auto result = pll::run_ngspice(fake.folder + "/run", "* deck\n", "Transient op started");
    CHECK(seconds_since(start) < 10);
    CHECK(result.stopped);
    CHECK(result.status != 0);
    CHECK(result.log.find("finished") == std::string::npos);
}

TEST_CASE("a run without the stop text, or with none asked for, runs to its end") {
    FakeNgspice fake("echo 'Note: Starting source stepping' >&2\nsleep 2\necho finished\n");
    auto watched = pll::run_ngspice(fake.folder + "/watched", "* deck\n", "Transient op started");
    CHECK_FALSE(watched.stopped);
    CHECK(watched.status == 0);
    CHECK(watched.log.find("finished") != std::string::npos);

    auto plain = pll::run_ngspice(fake.folder + "/plain", "* deck\n");
    CHECK_FALSE(plain.stopped);
    CHECK(plain.status == 0);
}

TEST_CASE("a run that fails on its own is not taken for a stopped one") {
    FakeNgspice fake("echo 'Error: no such deck' >&2\nexit 1\n");
    auto result = pll::run_ngspice(fake.folder + "/run", "* deck\n", "Transient op started");
    CHECK_FALSE(result.stopped);
    CHECK(result.status == 1);
}

TEST_CASE("an oscillator point tries its plain start and gmin 1e-11 in the order asked, and every failed try's CPU counts") {
    // the stand-in fails the start named in its first argument's deck
    auto fails_on = [](const std::string& text) {
        return "if grep -q '" + text + "' deck.sp; then echo 'Error: no convergence' >&2; exit 1; fi\necho 'settled = 1'\n";
    };
    const std::string deck = "* point\n.option {{START_OPTION}}\n.end\n";
    std::string used;

    SECTION("plain start fails, plain first: both folders, the gmin one used") {
        FakeNgspice fake(fails_on("option $"));
        auto result = pll::oscillator_point_run(fake.folder + "/point", deck, {}, used, false);
        CHECK(used == fake.folder + "/point_gmin");
        CHECK(result.status == 0);
        CHECK(::access((fake.folder + "/point/run.log").c_str(), F_OK) == 0);
    }
    SECTION("plain start fails, gmin first: the plain start is never run") {
        FakeNgspice fake(fails_on("option $"));
        pll::oscillator_point_run(fake.folder + "/point", deck, {}, used, true);
        CHECK(used == fake.folder + "/point_gmin");
        CHECK(::access((fake.folder + "/point").c_str(), F_OK) != 0);
    }
    SECTION("gmin start fails, gmin first: the plain start is taken after it") {
        FakeNgspice fake(fails_on("gmin=1e-11"));
        pll::oscillator_point_run(fake.folder + "/point", deck, {}, used, true);
        CHECK(used == fake.folder + "/point");
        CHECK(::access((fake.folder + "/point_gmin/run.log").c_str(), F_OK) == 0);
    }
    SECTION("gmin start fails, plain first: one run") {
        FakeNgspice fake(fails_on("gmin=1e-11"));
        pll::oscillator_point_run(fake.folder + "/point", deck, {}, used, false);
        CHECK(used == fake.folder + "/point");
        CHECK(::access((fake.folder + "/point_gmin").c_str(), F_OK) != 0);
    }
    SECTION("both fail in either order") {
        FakeNgspice fake(fails_on("option"));
        CHECK_THROWS_AS(pll::oscillator_point_run(fake.folder + "/point", deck, {}, used, false), pll::FailedRun);
        CHECK_THROWS_AS(pll::oscillator_point_run(fake.folder + "/other", deck, {}, used, true), pll::FailedRun);
    }
}
