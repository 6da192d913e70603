// Noise sources of the jitter estimate and their transfer to the output
#pragma once
#include <string>
#include <vector>

namespace pll::loop {

// Where a source enters the loop, and the unit of its density
enum class NoiseEntry {
    input_time,      // s^2/Hz, a timing error at the PFD input (reference path, divider, line, tap skew)
    pump_current,    // A^2/Hz into vctrl, averaged over the reference period
    vctrl_voltage,   // V^2/Hz on vctrl with the loop open
    vco_phase,       // rad^2/Hz of the free-running oscillator's phase, twice L(f)
    output_time,     // s^2/Hz, a timing error after the loop (clock buffer and spine)
};

// One-sided density on an ascending grid of positive frequencies
struct NoiseSource {
    std::string name;
    NoiseEntry entry = NoiseEntry::input_time;
    std::vector<double> frequency;
    std::vector<double> density;
};

}  // namespace pll::loop
