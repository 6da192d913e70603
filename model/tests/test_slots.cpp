#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <future>
#include <optional>
#include <stdexcept>
#include <fstream>
#include <string>
#include <thread>

#include "slots.hpp"

using pll::meminfo_total_bytes;
using pll::Slot;
using pll::slot_count;
using pll::SlotPool;

namespace {

constexpr std::uint64_t GiB = 1ull << 30;

// a fresh folder under the system's temporary folder, removed at the end of the test
struct TempFolder {
    std::string path;
    TempFolder() {
        std::string name = (std::filesystem::temp_directory_path() / "test-slots-XXXXXX").string();
        if (!::mkdtemp(name.data())) throw std::runtime_error("mkdtemp failed");
        path = name;
    }
    ~TempFolder() { std::filesystem::remove_all(path); }
};

const std::string meminfo = "MemTotal:       24682296 kB\n"
                            "MemFree:        24016104 kB\n"
                            "MemAvailable:   24321552 kB\n"
                            "Buffers:           12840 kB\n"
                            "Cached:           535304 kB\n"
                            "SwapTotal:             0 kB\n"
                            "HugePages_Total:       0\n"
                            "Hugepagesize:       2048 kB\n";

// loop_waiting() also reads true while an other run holds the gate to look, which a polling
// other run does for a moment every poll. No loop run waits when it reads false once in 1000 reads
// 1 ms apart.
bool reads_clear(const SlotPool& pool) {
    for (int k = 0; k < 1000; ++k) {
        if (!pool.loop_waiting()) return true;
        std::this_thread::sleep_for(std::chrono::milliseconds(1));
    }
    return false;
}

}  // namespace

TEST_CASE("slot count: memory at 2.5 GiB a run and cores, whichever is fewer, at least one") {
    CHECK(slot_count(8, 47 * GiB / 2) == 8);  // 23.5 GiB holds 9 runs, 8 cores
    CHECK(slot_count(8, 16 * GiB) == 6);
    CHECK(slot_count(2, 24 * GiB) == 2);
    CHECK(slot_count(8, 1 * GiB) == 1);
    CHECK(slot_count(8, 20 * GiB) == 8);
    CHECK(slot_count(8, 20 * GiB - 1) == 7);
    CHECK(slot_count(0, 24 * GiB) == 1);
    CHECK(slot_count(8, 0) == 1);
}

TEST_CASE("meminfo: MemTotal in kB as bytes") {
    CHECK(meminfo_total_bytes(meminfo) == 24682296ull * 1024);
    CHECK(slot_count(8, meminfo_total_bytes(meminfo)) == 8);
    CHECK(meminfo_total_bytes("MemFree: 1 kB\nMemTotal: 2048 kB") == 2048ull * 1024);
}

TEST_CASE("meminfo: garbled or missing MemTotal throws") {
    CHECK_THROWS_AS(meminfo_total_bytes(""), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemFree:        24016104 kB\nMemAvailable:   24321552 kB\n"),
                    std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       lots kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       24682296\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       24682296 MB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       -24682296 kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       24.6 kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       24682296 kB extra\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       0 kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal:       99999999999999999999 kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("MemTotal: 1 kB\nMemTotal: 2 kB\n"), std::runtime_error);
    CHECK_THROWS_AS(meminfo_total_bytes("memtotal:       24682296 kB\n"), std::runtime_error);
}

TEST_CASE("machine slot count is between one and the online CPUs") {
    unsigned count = pll::machine_slot_count();
    CHECK(count >= 1);
    CHECK(count <= static_cast<unsigned>(::sysconf(_SC_NPROCESSORS_ONLN)));
}

TEST_CASE("slot folder: the environment overrides the machine's folder") {
    const char* before = std::getenv("KOSI_STROBE_NGSPICE_SLOTS");
    std::optional<std::string> saved = before ? std::optional<std::string>(before) : std::nullopt;
    ::unsetenv("KOSI_STROBE_NGSPICE_SLOTS");
    CHECK(pll::slot_folder() == "/tmp/kosi-strobe-ngspice-slots");
    ::setenv("KOSI_STROBE_NGSPICE_SLOTS", "/tmp/elsewhere", 1);
    CHECK(pll::slot_folder() == "/tmp/elsewhere");
    if (saved)
        ::setenv("KOSI_STROBE_NGSPICE_SLOTS", saved->c_str(), 1);
    else
        ::unsetenv("KOSI_STROBE_NGSPICE_SLOTS");
}

TEST_CASE("slot pool of two: two held at once, a third only after a release") {
    TempFolder temp;
    SlotPool pool(temp.path + "/slots", 2);
    auto first = pool.try_acquire();
    auto second = pool.try_acquire();
    REQUIRE(first);
    REQUIRE(second);
    CHECK(first->index() != second->index());
    CHECK_FALSE(pool.try_acquire());
    CHECK_FALSE(pool.try_acquire());

    unsigned freed = first->index();
    first->release();
    auto third = pool.try_acquire();
    REQUIRE(third);
    CHECK(third->index() == freed);
    CHECK_FALSE(pool.try_acquire());

    // a second pool on the same folder, as another process has, sees the same slots
    SlotPool other(temp.path + "/slots", 2);
    CHECK_FALSE(other.try_acquire());
    second.reset();
    CHECK(other.try_acquire());
}

TEST_CASE("slot pool: a blocking acquire waits for a release") {
    TempFolder temp;
    SlotPool pool(temp.path, 1);
    auto held = pool.try_acquire();
    REQUIRE(held);
    auto waiter = std::async(std::launch::async, [&] { return pool.acquire(pll::SlotClass::other, std::chrono::milliseconds(10)); });
    CHECK(waiter.wait_for(std::chrono::milliseconds(200)) == std::future_status::timeout);
    held->release();
    REQUIRE(waiter.wait_for(std::chrono::seconds(5)) == std::future_status::ready);
    Slot slot = waiter.get();
    CHECK(slot.index() == 0);
}

TEST_CASE("slot pool: a slot held by another process is freed when it exits") {
    TempFolder temp;
    SlotPool pool(temp.path, 1);
    int ready[2], go[2];
    REQUIRE(::pipe(ready) == 0);
    REQUIRE(::pipe(go) == 0);
    pid_t child = ::fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        ::close(go[1]);
        auto slot = pool.try_acquire();
        char byte = slot ? 'y' : 'n';
        if (::write(ready[1], &byte, 1) != 1) ::_exit(2);
        if (::read(go[0], &byte, 1) < 0) ::_exit(2);
        ::_exit(0);  // the slot is never released by hand: the exit frees it
    }
    char byte = 0;
    REQUIRE(::read(ready[0], &byte, 1) == 1);
    CHECK(byte == 'y');
    CHECK_FALSE(pool.try_acquire());
    ::close(go[1]);
    int status = 0;
    REQUIRE(::waitpid(child, &status, 0) == child);
    CHECK(WIFEXITED(status));
    CHECK(pool.try_acquire());
    ::close(ready[0]);
    ::close(ready[1]);
    ::close(go[0]);
}

using pll::SlotClass;

TEST_CASE("slot pool: both classes try the slots in index order, and an other run takes a slot freed while no loop run waits") {
    TempFolder temp;
    SlotPool pool(temp.path, 3);
    for (SlotClass run_class : {SlotClass::loop, SlotClass::other}) {
        auto slot = pool.try_acquire(run_class);
        REQUIRE(slot);
        CHECK(slot->index() == 0);
    }

    auto first = pool.try_acquire(SlotClass::other);
    auto second = pool.try_acquire(SlotClass::loop);
    auto third = pool.try_acquire(SlotClass::other);
    REQUIRE(first);
    REQUIRE(second);
    REQUIRE(third);
    CHECK(first->index() == 0);
    CHECK(second->index() == 1);
    CHECK(third->index() == 2);
    CHECK_FALSE(pool.try_acquire(SlotClass::loop));
    CHECK_FALSE(pool.try_acquire(SlotClass::other));

    // a slot that a loop run held goes to a waiting other run
    auto waiter = std::async(std::launch::async, [&] { return pool.acquire(SlotClass::other, std::chrono::milliseconds(5)); });
    CHECK(waiter.wait_for(std::chrono::milliseconds(100)) == std::future_status::timeout);
    CHECK(reads_clear(pool));
    second->release();
    REQUIRE(waiter.wait_for(std::chrono::seconds(5)) == std::future_status::ready);
    CHECK(waiter.get().index() == 1);
}

TEST_CASE("slot pool: no other run takes a slot while a loop run waits, in either order of arrival") {
    const auto poll = std::chrono::milliseconds(5);
    for (bool loop_first : {true, false}) {
        TempFolder temp;
        SlotPool pool(temp.path, 1);
        auto held = pool.try_acquire(SlotClass::other);
        REQUIRE(held);
        CHECK_FALSE(pool.loop_waiting());

        std::future<Slot> loop, other;
        auto start_loop = [&] { loop = std::async(std::launch::async, [&] { return pool.acquire(SlotClass::loop, poll); }); };
        auto start_other = [&] { other = std::async(std::launch::async, [&] { return pool.acquire(SlotClass::other, poll); }); };
        if (loop_first) {
            start_loop();
            start_other();
        } else {
            start_other();
            std::this_thread::sleep_for(std::chrono::milliseconds(50));
            start_loop();
        }
        for (int k = 0; k < 1000 && !pool.loop_waiting(); ++k) std::this_thread::sleep_for(std::chrono::milliseconds(1));
        REQUIRE(pool.loop_waiting());

        held->release();
        REQUIRE(loop.wait_for(std::chrono::seconds(5)) == std::future_status::ready);
        Slot loop_slot = loop.get();
        CHECK(loop_slot.index() == 0);
        CHECK(reads_clear(pool));
        CHECK(other.wait_for(std::chrono::milliseconds(100)) == std::future_status::timeout);

        loop_slot.release();
        REQUIRE(other.wait_for(std::chrono::seconds(5)) == std::future_status::ready);
        CHECK(other.get().index() == 0);
    }
}

TEST_CASE("slot pool: a missing or garbled folder throws for every class") {
    TempFolder temp;
    for (SlotClass run_class : {SlotClass::loop, SlotClass::other}) {
        CHECK_THROWS_AS(SlotPool(temp.path + "/missing/slots", 2).try_acquire(run_class), std::runtime_error);
    }

    // a plain file where the folder should be
    std::string file = temp.path + "/not-a-folder";
    { std::ofstream(file) << "x"; }
    CHECK_THROWS_AS(SlotPool(file, 2).try_acquire(SlotClass::other), std::runtime_error);
    CHECK_THROWS_AS(SlotPool(file, 2).try_acquire(SlotClass::loop), std::runtime_error);

    // folders where the slot and gate files should be
    for (std::string name : {"slot-0", "loop-waiting"}) {
        std::string folder = temp.path + "/garbled-" + name;
        std::filesystem::create_directories(folder + "/" + name);
        SlotPool pool(folder, 2);
        CHECK_THROWS_AS(pool.try_acquire(SlotClass::other), std::runtime_error);
        CHECK_THROWS_AS(pool.acquire(SlotClass::loop, std::chrono::milliseconds(1)), std::runtime_error);
    }
}
