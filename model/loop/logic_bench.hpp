// Self-checking bench of the logic with its loops closed around the loop model
#pragma once
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "parameters.hpp"
#include "tuning.hpp"

namespace pll::loop {

// What the cases hold the logic to
struct BenchLimits {
    double vctrl_low = 0.45, vctrl_high = 1.35;   // V, vctrl at lock
    double product_target = 200e-6 * 150e6;       // Icp x Kvco, A Hz/V
    double product_tolerance = 0.06;
};

struct BenchInputs {
    Parameters parameters;
    std::map<std::string, std::vector<BandCurve>> tables;   // tt, ss and ff
    BenchLimits limits;
};

struct CaseResult {
    std::string name;
    bool passed = false;
    std::string reason;   // empty on a pass
};

std::vector<std::string> logic_bench_cases();

// Runs the named cases in order (all of them when names is empty). A case that throws fails with
// the exception's text as its reason. Throws on an unknown name.
std::vector<CaseResult> run_logic_bench(const BenchInputs& inputs, const std::vector<std::string>& names = {});

// The command line: PARAMETERS TT_TABLE SS_TABLE FF_TABLE [--case NAME]... Prints a PASS or FAIL
// line a case and then `failures = N`, and returns 0. On unreadable inputs it prints the error
// to err and no figure, and returns 1, or 2 on a wrong command line. --list prints the case names.
int logic_bench_main(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace pll::loop
