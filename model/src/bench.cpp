#include "bench.hpp"

#include <sys/stat.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

namespace pll {

std::string env(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("$") + name + " is not set");
    return value;
}

Corner corner_from_env() {
    Corner corner;
    corner.name = env("SIGNOFF_CORNER");
    corner.dir = env("SIGNOFF_DIR");
    corner.header = env("SIGNOFF_HEADER");
    corner.netlist = env("SIGNOFF_NETLIST");
    corner.vdd = std::stod(env("SIGNOFF_VDD"));
    const char* seed = std::getenv("SIGNOFF_SEED");
    if (seed && *seed) corner.seed = std::stoi(seed);
    char cwd[4096];
    if (!::getcwd(cwd, sizeof cwd)) throw std::runtime_error("getcwd failed");
    corner.root = cwd;
    return corner;
}

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void code_bits(std::map<std::string, std::string>& keys, const std::string& name, int code, int bits) {
    if (code < 0 || code >= (1 << bits)) throw std::runtime_error(name + " code out of range");
    for (int bit = 0; bit < bits; ++bit)
        keys[name + std::to_string(bit)] = (code >> bit) & 1 ? "vddb" : "vss";
}

void trim_bits(std::map<std::string, std::string>& keys, int code) {
    if (code < 0 || code >= 128) throw std::runtime_error("TRIM code out of range");
    code_bits(keys, "TRIM", code & 63, 6);
    code_bits(keys, "COARSE", code >> 6, 1);
}

std::string standard_cells() {
    return env("PDK_ROOT") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

RunResult checked_run(const std::string& folder, const std::string& deck) {
    auto result = run_ngspice(folder, deck);
    if (result.status != 0) throw FailedRun("ngspice failed in " + folder + " (see run.log)", result.cpu_seconds);
    if (!clean_log(result.log)) throw FailedRun("an error or failed measurement in " + folder + " (see run.log)", result.cpu_seconds);
    return result;
}

// The forced start of benches/loop/vco_point.sp can fail its first time step on the solver's
// path alone (ss, band 5, 1.0 V), so a failed point runs once more with gmin raised to 1e-11, or
// the other way round where the caller knows the plain start fails. Every failed try's CPU counts.
RunResult oscillator_point_run(const std::string& folder, const std::string& deck,
                               std::map<std::string, std::string> keys, std::string& used_folder, bool gmin_first) {
    std::vector<std::pair<std::string, std::string>> tries{{"", ""}, {"gmin=1e-11", "_gmin"}};
    if (gmin_first) std::swap(tries[0], tries[1]);
    double failed_cpu = 0;
    for (std::size_t i = 0; i < tries.size(); ++i) {
        keys["START_OPTION"] = tries[i].first;
        used_folder = folder + tries[i].second;
        try {
            auto result = checked_run(used_folder, fill_template(deck, keys));
            result.cpu_seconds += failed_cpu;
            return result;
        } catch (const FailedRun& failure) {
            failed_cpu += failure.cpu_seconds;
            if (i + 1 == tries.size()) throw FailedRun(failure.what(), failed_cpu);
        }
    }
    throw std::logic_error("oscillator_point_run: no try");
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& folder) {
    auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error("no figure " + name + " in " + folder + "/run.log");
    return found->second;
}

StoredCodes stored_codes(const std::string& root, const std::string& corner, bool typical_fallback) {
    std::istringstream lines(read_text(root + "/benches/loop/warm_start.txt"));
    std::string line;
    std::map<std::string, StoredCodes> table;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        StoredCodes codes;
        std::string rest;
        if (!(fields >> codes.corner >> codes.band >> codes.icp >> codes.trim >> codes.vctrl) || (fields >> rest))
            throw std::runtime_error("warm_start.txt: bad line: " + line);
        if (codes.band < 0 || codes.band > 7 || codes.icp < 0 || codes.icp > 31 || codes.trim < 0 || codes.trim > 127 ||
            !(codes.vctrl >= 0.4 && codes.vctrl <= 1.4))
            throw std::runtime_error("warm_start.txt: code or vctrl out of range: " + line);
        table[codes.corner] = codes;
    }
    if (table.count(corner)) return table[corner];
    if (typical_fallback && table.count("tt")) return table["tt"];
    throw std::runtime_error("no warm-start codes stored for corner " + corner);
}

void link_logic(const std::string& root, const std::string& folder, const std::string& build) {
    std::string compiled = root + "/build/logic/" + build;
    if (::access(compiled.c_str(), R_OK) != 0) throw std::runtime_error(compiled + " is missing (run rtl/build.sh)");
    ::mkdir(folder.c_str(), 0755);
    std::string link = folder + "/pll_ctrl.vvp";
    ::unlink(link.c_str());
    if (::symlink(compiled.c_str(), link.c_str()) != 0) throw std::runtime_error("cannot link " + link);
}

}  // namespace pll
