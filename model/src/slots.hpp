// Machine-wide slots for ngspice runs: flock-held files in one shared folder, so that no more
// runs share the machine than its memory and cores hold, whichever process or bench starts them
#pragma once
#include <chrono>
#include <cstdint>
#include <optional>
#include <string>

namespace pll {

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

    // A free slot, or nothing when every slot is held; never waits.
    std::optional<Slot> try_acquire() const;

    // Waits for a free slot, trying again every poll; no time limit.
    Slot acquire(std::chrono::milliseconds poll = std::chrono::seconds(1)) const;

    const std::string& folder() const { return folder_; }
    unsigned count() const { return count_; }

private:
    std::string folder_;
    unsigned count_;
};

// Waits for a slot of this machine's pool (slot_folder(), machine_slot_count()).
Slot acquire_ngspice_slot();

}  // namespace pll
