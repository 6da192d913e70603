#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "tap_skews.hpp"

namespace pll {

int tap_skews_bench(const std::vector<std::string>& arguments) {
    TapSkewOptions options;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--step" && i + 1 < arguments.size()) {
            options.step = std::stod(arguments[++i]) * 1e-12;
        } else if (arguments[i] == "--lead" && i + 1 < arguments.size()) {
            options.lead_ps = std::stoi(arguments[++i]);
        } else if (arguments[i] == "--runs" && i + 1 < arguments.size()) {
            options.runs = std::stoi(arguments[++i]);
        } else if (arguments[i] == "--measure-only") {
            options.measure_only = true;
        } else {
            throw std::runtime_error("tap-skews: unknown option " + arguments[i] +
                                     " (--step PS, --lead PS, --runs 1|2|4, --measure-only)");
        }
    }

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "tap skews at " << corner.name << ", seed " << corner.seed << ": icp code " << codes.icp << ", trim code "
              << codes.trim;
    if (codes.corner == corner.name)
        std::cout << " (stored codes)\n";
    else
        std::cout << " (no codes stored for " << corner.name << ", the " << codes.corner << " codes are used)\n";
    std::cout << "figures from the schematic: randomizer, PFD, pump and loop filter on transistors, kit cells as drivers and "
                 "loads, each tap of both sets once\n";

    auto skews = tap_skews(corner, codes, options);

    std::cout << "step_ps = " << options.step * 1e12 << "\n";
    std::cout << "lead_ps = " << options.lead_ps << "\n";
    std::cout << "runs = " << skews.folders.size() << "\n";
    for (const auto& failure : skews.failed_tries) std::cout << "a try failed: " << failure << "\n";
    for (std::size_t r = 0; r < skews.folders.size(); ++r) {
        std::string tag = "_run" + std::to_string(r);
        int start = skews.start_try[r];
        std::cout << "run " << r << " found its operating point with " << skew_start_tries()[start].name << " (" << skews.folders[r]
                  << ")\n";
        std::cout << "start_try" << tag << " = " << start << "\n";
        std::cout << "nbias_start_v" << tag << " = " << skews.bias[r].nbias_start << "\n";
        std::cout << "pbias_start_v" << tag << " = " << skews.bias[r].pbias_start << "\n";
        std::cout << "nbias_v" << tag << " = " << skews.bias[r].nbias_mean << "\n";
        std::cout << "pbias_v" << tag << " = " << skews.bias[r].pbias_mean << "\n";
        std::cout << "line_span_ns" << tag << " = " << skews.bias[r].span * 1e9 << "\n";
    }
    for (int set = 0; set < 2; ++set) {
        const auto& values = set == 0 ? skews.set_a : skews.set_b;
        for (int tap = 0; tap < line_taps; ++tap)
            std::cout << "tap_skew_ps_tap" << tap << "_set" << set_name(set) << " = " << values[tap] * 1e12 << "\n";
    }
    std::cout << "tap_skew_mean_ps = " << skews.mean * 1e12 << "\n";
    std::cout << "tap_skew_spread_ps_rms = " << skews.spread * 1e12 << "\n";
    std::cout << "tap_skew_set_difference_ps = " << skews.set_difference * 1e12 << "\n";
    std::cout << "worst_tap_skew_ps = " << skews.worst * 1e12 << "\n";
    std::cout << "worst_tap = " << skews.worst_tap << "\n";
    std::cout << "worst_tap_set_b = " << skews.worst_set << "\n";
    if (options.measure_only) {
        std::cout << "runs of an earlier bench measured again, so their CPU is not known here\n";
    } else {
        double total = 0;
        for (std::size_t r = 0; r < skews.cpu_seconds.size(); ++r) {
            total += skews.cpu_seconds[r];
            std::cout << "cpu_minutes_run" << r << " = " << skews.cpu_seconds[r] / 60 << "\n";
        }
        std::cout << "cpu_minutes = " << total / 60 << "\n";
    }
    return 0;
}

}  // namespace pll
