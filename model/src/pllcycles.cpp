// pllcycles: one line per reference cycle of a loop run's raw file, for plots
#include <iostream>
#include <string>

#include "measure.hpp"
#include "raw.hpp"

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: pllcycles RAW VDD\n"
                     "  prints time_us, phase error in ps (divider late positive), vctrl in V and the randomizer's\n"
                     "  enable at each reference edge of a settle.raw or transistor.raw\n";
        return 2;
    }
    try {
        auto waves = pll::read_raw(argv[1]);
        double half = 0.5 * std::stod(argv[2]);
        const auto& t = waves.get("time");
        auto reference = pll::crossings(t, waves.get("v(ref)"), half, pll::Edge::rising);
        auto divider = pll::crossings(t, waves.get("v(div)"), half, pll::Edge::rising);
        auto record = pll::phase_error(reference, divider);
        if (record.error.empty()) throw std::runtime_error("no paired reference and divider edges");
        const auto& vctrl = waves.get("v(vctrl)");
        const auto& enable = waves.get("v(rnd_en)");

        std::cout << "# time_us phase_error_ps vctrl_v rnd_en\n";
        for (std::size_t k = 0; k < record.error.size(); ++k) {
            double edge = record.reference_edges[k];
            std::cout << edge * 1e6 << " " << record.error[k] * 1e12 << " " << pll::value_at(t, vctrl, edge) << " "
                      << (pll::value_at(t, enable, edge) > half ? 1 : 0) << "\n";
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "pllcycles: " << error.what() << "\n";
        return 1;
    }
}
