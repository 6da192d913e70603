// Block benches; each reads its corner from the SIGNOFF_* variables and prints
// "name = number" figures, as signoff runs a command bench
#pragma once
#include <string>
#include <vector>

#include "raw.hpp"

namespace pll {

// an oscillator-chain run: divider count and spine swing after the tank has settled
struct ChainFigures {
    double tank_amplitude = 0, tank_hz = 0;
    std::vector<int> cycles;       // tank cycles in each whole divider period
    bool counts_32 = false;        // at least four periods, every one of 32 cycles
    double spine_low = 0, spine_high = 0;   // the higher low and the lower high of the two sides
    bool spine_follows = false;    // both sides past a quarter of the supply either side of mid-rail
};
ChainFigures chain_figures(const Waveforms& waves, double vdd);

int line_bench(const std::vector<std::string>& options);
int phase_bench(const std::vector<std::string>& options);
int spur_bench(const std::vector<std::string>& options);
int vco_bench(const std::vector<std::string>& options);
int model_bench(const std::vector<std::string>& options);
int tap_skews_bench(const std::vector<std::string>& options);
int lead_sweep_bench(const std::vector<std::string>& options);
int spur_check_bench(const std::vector<std::string>& options);
int pushing_bench(const std::vector<std::string>& options);
int line_trim_bench(const std::vector<std::string>& options);
int chain_count_bench(const std::vector<std::string>& options);

}  // namespace pll
