// pllmodel: the loop model's linear figures, a phase step of the event model, the logic's start-up,
// the jitter estimate of a list of noise sources and supply jitter
#include <cmath>
#include <cstdio>
#include <ctime>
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
    "       pllmodel noise PARAMETERS SOURCES TABLE [--from HZ] [--to HZ] [--points-per-decade COUNT]\n"
    "       pllmodel supply PARAMETERS SENSITIVITIES\n"
    "  --step PS        phase step of the divider at the design Icp, bypass, no logic: error per cycle\n"
    "  --cycles COUNT   cycles of the step run (200)\n"
    "  --startup TABLE  the logic from reset on a tuning table of 'band vctrl_v frequency_ghz' lines, as the vco and model benches write it\n"
    "  noise            integrated jitter of each source and their sum, 10 kHz to 50 MHz, and the output phase noise\n"
    "                   of each in TABLE, from HZ (10e3) to HZ (50e6) at COUNT (20) points a decade\n"
    "  supply           supply-induced jitter of the linear oscillator at 97.5, 100 and 102.5 MHz for a file of sensitivities\n";

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

int noise(int argc, char** argv) {
    if (argc < 5) {
        std::cerr << usage;
        return 2;
    }
    double low = pll::loop::jitter_low, high = pll::loop::jitter_high;
    int points_per_decade = 20;
    for (int i = 5; i < argc; ++i) {
        std::string option = argv[i];
        if (i + 1 >= argc) throw std::runtime_error(option + " needs a value");
        double value = number(argv[++i], option);
        if (option == "--from")
            low = value;
        else if (option == "--to")
            high = value;
        else if (option == "--points-per-decade" && value >= 1 && value == std::floor(value))
            points_per_decade = static_cast<int>(value);
        else {
            std::cerr << usage;
            return 2;
        }
    }

    auto p = pll::loop::read_parameters(argv[2]);
    auto sources = pll::loop::read_sources(argv[3], p);
    auto estimate = pll::loop::integrated_jitter(p, sources);
    std::printf("# jitter estimate from the densities of %s through the linear view, delay %.3f ns, 10 kHz to 50 MHz\n",
                argv[3], pll::loop::loop_delay(p) * 1e9);
    for (const auto& source : estimate.sources) std::printf("jitter_fs_%s = %.2f\n", source.name.c_str(), source.rms * 1e15);
    std::printf("jitter_fs = %.2f\n", estimate.total * 1e15);

    std::ostringstream text;
    text << "# output phase noise in dBc/Hz of " << argv[3] << " with " << argv[2] << "\n";
    pll::loop::write_phase_noise(text, p, sources, low, high, points_per_decade);
    std::ofstream table(argv[4]);
    if (!table) throw std::runtime_error(std::string("cannot write ") + argv[4]);
    table << text.str();
    table.close();
    if (!table) throw std::runtime_error(std::string("write error on ") + argv[4]);
    return 0;
}

std::string megahertz(double f) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", f * 1e-6);
    std::string name = text;
    for (auto& c : name)
        if (c == '.') c = 'p';
    return name + "mhz";
}

int supply(const std::string& parameter_file, const std::string& sensitivity_file) {
    auto p = pll::loop::read_parameters(parameter_file);
    auto s = pll::loop::read_sensitivities(sensitivity_file);
    std::clock_t begin = std::clock();
    auto sweep = pll::loop::supply_sweep(p, s);
    double cpu = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;

    std::printf("# supply-induced jitter, an estimate from block sensitivities in the event model with the linear\n");
    std::printf("# oscillator, PRBS taps from seed 0x5b, output TIE pp, larger of ripple phases 0 and 90 degrees\n");
    std::printf("settle_cycles = %ld\n", pll::loop::settle_cycles(p));
    std::size_t swept = pll::loop::sweep_frequencies().size();
    for (std::size_t i = 0; i < sweep.points.size(); ++i) {
        const auto& point = sweep.points[i];
        std::string name = megahertz(point.reference) + "_" + (i < swept ? megahertz(point.frequency) : std::string("peak"));
        if (i >= swept) std::printf("supply_ripple_mhz_%s = %.4f\n", name.c_str(), point.frequency * 1e-6);
        std::printf("supply_jitter_ps_%s = %.4f\n", name.c_str(), point.jitter_pp * 1e12);
    }
    std::printf("supply_jitter_ps = %.4f\n", sweep.worst.jitter_pp * 1e12);
    std::printf("supply_jitter_ripple_mhz = %.4f\n", sweep.worst.frequency * 1e-6);
    std::printf("supply_jitter_reference_mhz = %.4f\n", sweep.worst.reference * 1e-6);
    std::printf("supply_cycles = %ld\n", sweep.cycles);
    std::printf("supply_evaluations = %ld\n", sweep.evaluations);
    std::printf("supply_cpu_s = %.2f\n", cpu);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) {
            std::cerr << usage;
            return 2;
        }
        if (std::string(argv[1]) == "noise") return noise(argc, argv);
        if (std::string(argv[1]) == "supply") {
            if (argc != 4) {
                std::cerr << usage;
                return 2;
            }
            return supply(argv[2], argv[3]);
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
