#include "slots.hpp"

#include <sys/file.h>
#include <sys/stat.h>
#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <utility>

#include "run.hpp"

namespace pll {

unsigned slot_count(unsigned cores, std::uint64_t mem_total_bytes) {
    std::uint64_t by_memory = mem_total_bytes / slot_memory_bytes;
    std::uint64_t count = std::min<std::uint64_t>(by_memory, cores);
    return static_cast<unsigned>(std::max<std::uint64_t>(count, 1));
}

std::uint64_t meminfo_total_bytes(const std::string& meminfo_text) {
    std::istringstream lines(meminfo_text);
    std::string line;
    std::optional<std::uint64_t> total;
    while (std::getline(lines, line)) {
        if (line.rfind("MemTotal:", 0) != 0) continue;
        if (total) throw std::runtime_error("meminfo: MemTotal given twice");
        std::istringstream fields(line.substr(9));
        std::string number, unit, extra;
        fields >> number >> unit;
        if (number.empty() || number.size() > 15 ||
            !std::all_of(number.begin(), number.end(), [](char c) { return c >= '0' && c <= '9'; }) ||
            unit != "kB" || (fields >> extra))
            throw std::runtime_error("meminfo: cannot read the MemTotal line \"" + line + "\"");
        std::uint64_t kilobytes = std::stoull(number);
        if (kilobytes == 0) throw std::runtime_error("meminfo: MemTotal is zero");
        total = kilobytes * 1024;
    }
    if (!total) throw std::runtime_error("meminfo: no MemTotal line");
    return *total;
}

unsigned machine_slot_count() {
    long cores = ::sysconf(_SC_NPROCESSORS_ONLN);
    if (cores < 1) throw std::runtime_error("cannot read the number of online CPUs");
    std::uint64_t total = meminfo_total_bytes(read_text("/proc/meminfo"));
    return slot_count(static_cast<unsigned>(std::min<long>(cores, std::numeric_limits<unsigned>::max())), total);
}

std::string slot_folder() {
    const char* set = std::getenv("KOSI_STROBE_NGSPICE_SLOTS");
    if (set && *set) return set;
    return "/tmp/kosi-strobe-ngspice-slots";
}

Slot::Slot(Slot&& other) noexcept : fd_(std::exchange(other.fd_, -1)), index_(other.index_) {}

Slot& Slot::operator=(Slot&& other) noexcept {
    if (this != &other) {
        release();
        fd_ = std::exchange(other.fd_, -1);
        index_ = other.index_;
    }
    return *this;
}

Slot::~Slot() { release(); }

void Slot::release() {
    if (fd_ >= 0) ::close(fd_);
    fd_ = -1;
}

namespace {

[[noreturn]] void fail(const std::string& what) {
    throw std::runtime_error("ngspice slots: " + what + ": " + std::strerror(errno));
}

// The folder is shared by every user of the machine: world-writable with the sticky bit, so
// nobody can remove a slot file that another holds.
void make_folder(const std::string& folder) {
    if (::mkdir(folder.c_str(), 01777) == 0) {
        ::chmod(folder.c_str(), 01777);  // past the umask; best effort
        return;
    }
    if (errno != EEXIST) fail("cannot make " + folder);
}

// Opens a slot file read-only (flock needs no write access), making it when missing. The
// descriptor closes on exec, so ngspice children of other threads never hold this slot.
int open_slot_file(const std::string& path) {
    for (int attempt = 0; attempt < 3; ++attempt) {
        int fd = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
        if (fd < 0 && errno != ENOENT) fail("cannot open " + path);
        if (fd < 0) {
            fd = ::open(path.c_str(), O_RDONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
            if (fd < 0 && errno != EEXIST) fail("cannot make " + path);
            if (fd < 0) continue;
            ::fchmod(fd, 0666);  // past the umask; best effort
        }
        struct stat status {};
        if (::fstat(fd, &status) != 0) fail("cannot stat " + path);
        if (!S_ISREG(status.st_mode)) {
            ::close(fd);
            errno = EINVAL;
            fail(path + " is not a plain file");
        }
        return fd;
    }
    fail("cannot open " + path);
}

// A non-blocking flock, retried on a signal; false when another open file holds a conflicting lock.
bool try_lock(int fd, int operation, const std::string& path) {
    while (true) {
        if (::flock(fd, operation | LOCK_NB) == 0) return true;
        if (errno == EINTR) continue;
        if (errno == EWOULDBLOCK) return false;
        fail("cannot lock " + path);
    }
}

void lock(int fd, int operation, const std::string& path) {
    while (::flock(fd, operation) != 0)
        if (errno != EINTR) fail("cannot lock " + path);
}

// An open file closed at the end of its scope.
struct OpenFile {
    int fd;
    explicit OpenFile(const std::string& path) : fd(open_slot_file(path)) {}
    OpenFile(const OpenFile&) = delete;
    OpenFile& operator=(const OpenFile&) = delete;
    ~OpenFile() { ::close(fd); }
};

std::atomic<SlotClass> process_class{SlotClass::other};

}  // namespace

SlotPool::SlotPool(std::string folder, unsigned count) : folder_(std::move(folder)), count_(std::max(count, 1u)) {
    if (folder_.empty()) throw std::runtime_error("ngspice slots: empty folder name");
}

bool SlotPool::loop_waiting() const {
    make_folder(folder_);
    std::string path = folder_ + "/loop-waiting";
    OpenFile gate(path);
    return !try_lock(gate.fd, LOCK_EX, path);
}

std::optional<Slot> SlotPool::try_acquire(SlotClass run_class) const {
    make_folder(folder_);

    // An other run holds the gate while it looks, so that a loop run that starts to wait
    // meanwhile is never passed over.
    std::string gate_path = folder_ + "/loop-waiting";
    OpenFile gate(gate_path);
    if (run_class == SlotClass::other && !try_lock(gate.fd, LOCK_EX, gate_path)) return std::nullopt;

    for (unsigned k = 0; k < count_; ++k) {
        std::string path = folder_ + "/slot-" + std::to_string(k);
        int fd = open_slot_file(path);
        bool locked = false;
        try {
            locked = try_lock(fd, LOCK_EX, path);
        } catch (...) {
            ::close(fd);
            throw;
        }
        if (locked) return Slot(fd, k);
        ::close(fd);
    }
    return std::nullopt;
}

Slot SlotPool::acquire(SlotClass run_class, std::chrono::milliseconds poll) const {
    std::optional<OpenFile> waiting;
    if (run_class == SlotClass::loop) {
        make_folder(folder_);
        std::string path = folder_ + "/loop-waiting";
        waiting.emplace(path);
        lock(waiting->fd, LOCK_SH, path);
    }
    while (true) {
        if (auto slot = try_acquire(run_class)) return std::move(*slot);
        std::this_thread::sleep_for(poll);
    }
}

void set_ngspice_slot_class(SlotClass run_class) { process_class = run_class; }

Slot acquire_ngspice_slot() {
    static const unsigned count = machine_slot_count();
    return SlotPool(slot_folder(), count).acquire(process_class);
}

}  // namespace pll
