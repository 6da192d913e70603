// pllmodel: the loop model's linear figures, a phase step of the event model and the logic's start-up
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "loop.hpp"

namespace {

const char* usage =
    "usage: pllmodel PARAMETERS [--step PS [--cycles COUNT]] [--startup TABLE]\n"
    "  --step PS        phase step of the divider at the design Icp, bypass, no logic: error per cycle\n"
    "  --cycles COUNT   cycles of the step run (200)\n"
    "  --startup TABLE  the logic from reset on a tuning table of 'band vctrl_v frequency_ghz' lines, as the vco and model benches write it\n";

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) {
            std::cerr << usage;
            return 2;
        }
        std::string parameter_file = argv[1];
        bool step_run = false, startup = false;
        double step = 0;
        long cycles = 200;
        std::string table_file;
        for (int i = 2; i < argc; ++i) {
            std::string option = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc) throw std::runtime_error(option + " needs a value");
                return argv[++i];
            };
            if (option == "--step") {
                step_run = true;
                step = number(value(), option) * 1e-12;
            } else if (option == "--cycles") {
                double count = number(value(), option);
                if (count < 1 || count != std::floor(count)) throw std::runtime_error("--cycles needs a positive whole number");
                cycles = static_cast<long>(count);
            } else if (option == "--startup") {
                startup = true;
                table_file = value();
            } else {
                std::cerr << usage;
                return 2;
            }
        }

        auto p = pll::loop::read_parameters(parameter_file);
        auto figures = pll::loop::linear_figures(p);
        std::printf("# linear view, delay %.3f ns\n", pll::loop::loop_delay(p) * 1e9);
        std::printf("bandwidth_mhz = %.4f\n", figures.bandwidth * 1e-6);
        std::printf("peaking_db = %.4f\n", figures.peaking_db);
        std::printf("noise_bandwidth_mhz = %.4f\n", figures.noise_bandwidth * 1e-6);

        if (step_run) {
            pll::loop::FixedRun run;
            run.start.vctrl = run.start.vctrl_zero = p.lock_vctrl;
            run.start.phase_error = step;
            run.cycles = cycles;
            run.pump_current = p.icp;
            auto records = pll::loop::run_fixed(p, {}, run);
            pll::loop::StepResponse linear(p, step, 0);
            std::printf("# phase step of %.1f ps, event model in bypass and linear view without delay\n", step * 1e12);
            std::printf("# cycle time_ns error_ps linear_ps vctrl_v\n");
            for (std::size_t i = 0; i < records.size(); ++i) {
                const auto& record = records[i];
                std::printf("%zu %.3f %.4f %.4f %.6f\n", i, record.time * 1e9, record.error * 1e12,
                            linear(record.time) * 1e12, record.vctrl);
            }
        }

        if (startup) {
            auto table = pll::read_tuning_table(table_file);
            pll::loop::StartupRun run;
            auto result = pll::loop::run_startup(p, table, run);
            std::printf("# the logic from reset on %s\n", table_file.c_str());
            std::printf("locked = %d\n", result.locked ? 1 : 0);
            std::printf("lock_cycle = %ld\n", result.lock_cycle);
            std::printf("band = %d\nicp = %d\ntrim = %d\n", result.codes.band, result.codes.icp, result.codes.line);
            std::printf("band_fail = %d\ntrim_fail = %d\n", result.band_fail ? 1 : 0, result.trim_fail ? 1 : 0);
            std::printf("lock_vctrl_v = %.4f\n", result.vctrl);
            if (!result.locked) return 1;
            auto locked = pll::loop::locked_parameters(p, table, result);
            auto at_lock = pll::loop::linear_figures(locked);
            std::printf("# linear view at the chosen codes, Kvco %.1f MHz/V\n", locked.kvco * 1e-6);
            std::printf("locked_bandwidth_mhz = %.4f\n", at_lock.bandwidth * 1e-6);
            std::printf("locked_peaking_db = %.4f\n", at_lock.peaking_db);
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "pllmodel: " << error.what() << "\n";
        return 1;
    }
}
