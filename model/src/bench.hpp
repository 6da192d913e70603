// What every pllchar bench shares: the corner from signoff's variables, runs and printed figures
#pragma once
#include <map>
#include <stdexcept>
#include <string>

#include "run.hpp"

namespace pll {

// One corner and sample as signoff hands it to a command bench
struct Corner {
    std::string name, dir, header, netlist, root;
    double vdd = 1.8;
    int seed = 0;   // 0 when mismatch is off
};

// Reads SIGNOFF_CORNER, _DIR, _HEADER, _NETLIST, _VDD and, when set, _SEED; the root is the
// working folder, where signoff starts every bench.
Corner corner_from_env();

// Throws when the variable is unset or empty.
std::string env(const char* name);

std::string number(double value);

// KEY0..KEYn-1 set to the nets vddb or vss from the bits of code
void code_bits(std::map<std::string, std::string>& keys, const std::string& name, int code, int bits);

// TRIM0..TRIM5 and COARSE0 from a line trim code of 0 to 127, the coarse band in bit 6
void trim_bits(std::map<std::string, std::string>& keys, int code);

// The standard cells of the kit, for the benches' drivers and loads
std::string standard_cells();

// A run that failed, with the CPU it took
struct FailedRun : std::runtime_error {
    FailedRun(const std::string& message, double cpu) : std::runtime_error(message), cpu_seconds(cpu) {}
    double cpu_seconds = 0;
};

// Runs a deck and throws FailedRun on a non-zero exit, an error in the log or a failed measure.
RunResult checked_run(const std::string& folder, const std::string& deck);
RunResult oscillator_point_run(const std::string& folder, const std::string& deck,
                               std::map<std::string, std::string> keys, std::string& used_folder, bool gmin_first = false);

// A printed figure of a run; throws when it is missing.
double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& folder);

// Codes of the warm-start field, benches/loop/warm_start.txt, one line a corner
struct StoredCodes {
    int band = -1, icp = -1, trim = -1;
    double vctrl = 0;     // settled vctrl of 3.2 GHz in that band
    std::string corner;   // the corner whose line they come from
};

// The codes stored for a corner. With typical_fallback a corner that has no line of its own
// takes tt's; without it, or when tt has none either, it throws.
StoredCodes stored_codes(const std::string& root, const std::string& corner, bool typical_fallback);

// d_cosim opens the compiled logic as pll_ctrl.vvp in the run folder; compiled names one of
// the builds of rtl/build.sh.
void link_logic(const std::string& root, const std::string& folder, const std::string& compiled = "pll_ctrl.vvp");

}  // namespace pll
