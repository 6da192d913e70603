#include "run.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <condition_variable>
#include <csignal>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "slots.hpp"

namespace pll {

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

namespace {

// A development run on a shared machine can cap its own ngspice runs below the machine's slots
// with KOSI_STROBE_OWN_RUNS; unset, a bench runs as many as the slots give it.
class OwnRuns {
  public:
    OwnRuns() {
        const char* set = std::getenv("KOSI_STROBE_OWN_RUNS");
        if (set && *set) {
            limit_ = std::atoi(set);
            if (limit_ < 1) throw std::runtime_error("KOSI_STROBE_OWN_RUNS must be a positive count");
        }
    }
    void acquire() {
        std::unique_lock<std::mutex> lock(mutex_);
        freed_.wait(lock, [&] { return limit_ == 0 || running_ < limit_; });
        ++running_;
    }
    void release() {
        std::lock_guard<std::mutex> lock(mutex_);
        --running_;
        freed_.notify_one();
    }

  private:
    std::mutex mutex_;
    std::condition_variable freed_;
    int limit_ = 0, running_ = 0;
};

OwnRuns& own_runs() {
    static OwnRuns runs;
    return runs;
}

struct OwnRun {
    OwnRun() { own_runs().acquire(); }
    ~OwnRun() { own_runs().release(); }
    OwnRun(const OwnRun&) = delete;
    OwnRun& operator=(const OwnRun&) = delete;
};

}  // namespace

RunResult run_ngspice(const std::string& folder, const std::string& deck_text, const std::string& stop_at) {
    ::mkdir(folder.c_str(), 0755);
    {
        std::ofstream deck(folder + "/deck.sp");
        if (!deck) throw std::runtime_error("cannot write " + folder + "/deck.sp");
        deck << deck_text;
    }

    // A machine-wide slot for the run's whole life, waited for without a time limit. The child
    // keeps its copy of the slot's descriptor through exec, so the slot stays held while ngspice
    // runs even if this process dies first; every other slot descriptor closes on exec.
    OwnRun own;
    Slot slot = acquire_ngspice_slot();
    pid_t child = ::fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
        if (::fcntl(slot.descriptor(), F_SETFD, 0) != 0) ::_exit(126);
        if (::chdir(folder.c_str()) != 0) ::_exit(126);
        int log = ::open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0) ::_exit(126);
        ::dup2(log, 1);
        ::dup2(log, 2);
        int nothing = ::open("/dev/null", O_RDONLY);
        if (nothing >= 0) ::dup2(nothing, 0);
        ::execlp("ngspice", "ngspice", "-b", "deck.sp", static_cast<char*>(nullptr));
        ::_exit(127);
    }

    int status = 0;
    struct rusage usage {};
    bool stopped = false;
    while (true) {
        pid_t done = ::wait4(child, &status, stop_at.empty() || stopped ? 0 : WNOHANG, &usage);
        if (done == child) break;
        if (done < 0) {
            if (errno == EINTR) continue;
            throw std::runtime_error("wait4 failed");
        }
        ::sleep(1);
        std::ifstream log(folder + "/run.log");
        std::ostringstream text;
        text << log.rdbuf();
        if (text.str().find(stop_at) != std::string::npos) {
            ::kill(child, SIGKILL);
            stopped = true;
        }
    }
    slot.release();
    RunResult result;
    result.stopped = stopped;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.cpu_seconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                         1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    result.log = read_text(folder + "/run.log");
    return result;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    std::size_t at = 0;
    while (true) {
        auto open = text.find("{{", at);
        if (open == std::string::npos) break;
        auto close = text.find("}}", open);
        if (close == std::string::npos) throw std::runtime_error("template: unclosed {{");
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error("template: no value for {{" + key + "}}");
        out += text.substr(at, open - at) + found->second;
        at = close + 2;
    }
    return out + text.substr(at);
}

// A failed meas keeps an old value and an aborted analysis still writes its data, so any error
// voids the run. The one exception is the expression parser's "out of range for cosh" (or ^),
// which the kit's resistor models raise at wild Newton iterates of the operating point and
// which the solver then recovers from.
bool clean_log(const std::string& log) {
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        bool error = line.rfind("Error", 0) == 0 || line.find("failed!") != std::string::npos ||
                     line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos;
        bool parser_range = line.rfind("Error: ", 0) == 0 && line.find(" out of range for ") != std::string::npos;
        if (error && !parser_range) return false;
    }
    return true;
}

std::map<std::string, double> printed_figures(const std::string& log) {
    static const std::regex line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*$)");
    std::map<std::string, double> figures;
    std::istringstream in(log);
    std::string text;
    std::smatch match;
    while (std::getline(in, text)) {
        if (!std::regex_match(text, match, line)) continue;
        double value = std::stod(match[2]);
        auto [where, fresh] = figures.emplace(match[1], value);
        if (!fresh && where->second != value)
            throw std::runtime_error("figure " + match[1].str() + " printed twice with different values");
    }
    return figures;
}

}  // namespace pll
