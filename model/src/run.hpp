// ngspice runs in their own folders, deck templates and printed figures
#pragma once
#include <map>
#include <string>

namespace pll {

struct RunResult {
    int status = -1;            // ngspice's exit status, -1 when it did not exit normally
    double cpu_seconds = 0;     // user and system time of the ngspice process
    std::string log;
    bool stopped = false;       // stopped on its stop_at text, so status is not 0
};

// Runs `ngspice -b deck.sp` in folder, log in folder/run.log. With stop_at, the log is read once
// a second and the run is stopped as soon as it holds that text.
RunResult run_ngspice(const std::string& folder, const std::string& deck_text, const std::string& stop_at = "");

// Replaces every {{KEY}} of the template; throws if a key is unknown or one is left.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values);

// The "name = number" lines of a log; throws on a name printed twice with different values.
std::map<std::string, double> printed_figures(const std::string& log);

// False when the log shows an error, a failed measure, an aborted analysis or a time-step failure.
bool clean_log(const std::string& log);

std::string read_text(const std::string& path);

}  // namespace pll
