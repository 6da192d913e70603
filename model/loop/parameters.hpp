// Parameters of the loop model in SI units and their file format
#pragma once
#include <istream>
#include <string>
#include <vector>

namespace pll::loop {

// The pump's code that gives the design current (200 uA at 10 uA a code)
constexpr int design_icp_code = 20;

struct Parameters {
    double fr = 100e6;   // Hz
    int N = 32;
    int n = 8;           // tap positions a period

    // Pump: up current at the design code, up current per code, down over up, offset into vctrl
    double icp = 200e-6;
    double icp_per_code = 10e-6;
    double down_over_up = 1;
    double offset_current = 0;

    // Filter: R in series with Cz, Cp (varactors included) from vctrl to ground
    double R = 11e3, Cz = 80e-12, Cp = 3.2e-12;

    // Oscillator without a tuning table: kvco (Hz/V) about lock_vctrl, where it runs at N fr
    double kvco = 150e6;
    double lock_vctrl = 0.9;
    double vdd = 1.8;

    // Line: span at span_code and its change per code (a higher code is a shorter span)
    double span = 10e-9;
    double span_code = 64;
    double span_per_code = -75e-12;

    // Divider edge against reference edge at each tap, and of the ping-pong sets on odd and even cycles
    std::vector<double> skews = std::vector<double>(8, 0.0);
    double odd_offset = 0, even_offset = 0;

    // PFD
    double reset_delay = 100e-12;
    double window = 60e-12;   // half width of the lock window

    // Delays of the linear view: the PFD's sampling and the randomizer's mean tap delay
    double sampling_delay = 5e-9;
    double randomizer_delay = 4.4e-9;

    double period() const { return 1 / fr; }
    double span_at(int code) const { return span + (code - span_code) * span_per_code; }
};

// The plan's nominal loop
Parameters nominal_parameters();

// Reads `name = value` lines, `skews` with n values, `#` starting a comment. fr, N, n, R, Cz, Cp,
// kvco, span, skews and icp or icp_per_code are required, the rest keep the nominal values. Throws,
// naming the source and the line, on a missing, unknown or repeated name, a garbled number or a
// wrong count of skews.
Parameters parse_parameters(std::istream& input, const std::string& source);
Parameters read_parameters(const std::string& path);

// Throws when a value is outside what the model can run
void check_parameters(const Parameters& parameters);

}  // namespace pll::loop
