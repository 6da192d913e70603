// Machine-wide slots for ngspice runs: flock-held files in one shared folder, so that no more
// runs share the machine than its memory and cores hold, whichever process or bench starts them
#pragma once
#include <chrono>
#include <cstdint>
#include <optional>
#include <string>

namespace pll {

// No other run takes a slot while a loop run waits, so a loop run gets the next slot to come free.
enum class SlotClass { loop, other };

// Memory one ngspice run of the whole IP may take (about 1 MB per kit transistor instance).
constexpr std::uint64_t slot_memory_bytes = 5ull << 29;  // 2.5 GiB

// Runs the machine holds: memory over 2.5 GiB and its cores, whichever is fewer, at least one.
unsigned slot_count(unsigned cores, std::uint64_t mem_total_bytes);

// MemTotal of a /proc/meminfo text, in bytes; throws when it is missing, garbled or not in kB.
std::uint64_t meminfo_total_bytes(const std::string& meminfo_text);

// The slot count of this machine: online CPUs and /proc/meminfo's MemTotal; throws when either
// cannot be read.
unsigned machine_slot_count();

// The slot folder: $KOSI_STROBE_NGSPICE_SLOTS when set and not empty, else
// /tmp/kosi-strobe-ngspice-slots, which every process on the machine shares.
std::string slot_folder();

// One held slot: an open slot file under an exclusive flock. Closing it (or the end of every
// process holding a copy of its descriptor) releases the slot.
class Slot {
public:
    Slot(Slot&& other) noexcept;
    Slot& operator=(Slot&& other) noexcept;
    Slot(const Slot&) = delete;
    Slot& operator=(const Slot&) = delete;
    ~Slot();

    int descriptor() const { return fd_; }
    unsigned index() const { return index_; }
    void release();

private:
    friend class SlotPool;
    Slot(int fd, unsigned index) : fd_(fd), index_(index) {}
    int fd_ = -1;
    unsigned index_ = 0;
};

// Slot files folder/slot-0 to folder/slot-(count-1).
class SlotPool {
public:
    SlotPool(std::string folder, unsigned count);

    // The free slot of lowest index, or nothing; never waits. An other run gets nothing while a
    // loop run waits.
    std::optional<Slot> try_acquire(SlotClass run_class = SlotClass::other) const;

    // Waits for a slot, trying again every poll; no time limit. A loop run marks itself waiting
    // (a shared flock on folder/loop-waiting) until it has one.
    Slot acquire(SlotClass run_class = SlotClass::other,
                 std::chrono::milliseconds poll = std::chrono::seconds(1)) const;

    // True while a loop run waits for a slot, and also for the moment an other run holds the gate
    // to look at the slots.
    bool loop_waiting() const;

    const std::string& folder() const { return folder_; }
    unsigned count() const { return count_; }

private:
    std::string folder_;
    unsigned count_;
};

// The class of this process's ngspice runs, other unless set.
void set_ngspice_slot_class(SlotClass run_class);

// Waits for a slot of this machine's pool (slot_folder(), machine_slot_count()) in this
// process's class.
Slot acquire_ngspice_slot();

}  // namespace pll
