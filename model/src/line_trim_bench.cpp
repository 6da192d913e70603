#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "benches.hpp"
#include "line_trim.hpp"

namespace pll {

int line_trim_bench(const std::vector<std::string>& arguments) {
    LineTrimOptions options;
    int code = -1;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--step" && i + 1 < arguments.size()) {
            options.step = std::stod(arguments[++i]) * 1e-12;
        } else if (arguments[i] == "--code" && i + 1 < arguments.size()) {
            code = std::stoi(arguments[++i]);
        } else if (arguments[i] == "--skew-run" && i + 1 < arguments.size()) {
            TapSkews skews;
            skews.folders.push_back(arguments[++i]);
            options.start_seed = tap_skew_seed(skews);
        } else {
            throw std::runtime_error("line-trim: unknown option " + arguments[i] + " (--step PS, --code N, --skew-run FOLDER)");
        }
    }

    auto corner = corner_from_env();
    auto codes = stored_codes(corner.root, corner.name, true);
    std::cout << "line trim at " << corner.name << ", seed " << corner.seed << ", stored codes of " << codes.corner << " (Icp "
              << codes.icp << ", trim " << codes.trim << "), schematic\n";

    // one code alone, unseeded, for a check of the step
    if (code >= 0) {
        auto read = read_trim_code(corner, codes, code, options.step, "", 0);
        std::cout << "code " << code << " alone at a " << number(options.step * 1e12) << " ps maximum step (" << read.folder << ")\n";
        std::cout << "span_ns = " << number(read.span * 1e9) << "\n";
        std::cout << "trim_long = " << (read.long_answer ? 1 : 0) << "\n";
        std::cout << "trim_threshold_ns = " << number(read.threshold * 1e9) << "\n";
        std::cout << "trim_start_try = " << read.start_try << "\n";
        std::cout << "cpu_minutes = " << number(read.cpu / 60) << "\n";
        return 0;
    }

    print_line_trim(trim_line(corner, codes, options));
    return 0;
}

}  // namespace pll
