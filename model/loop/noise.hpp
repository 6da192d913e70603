// Noise sources of the jitter estimate and their transfer to the output
#pragma once
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "parameters.hpp"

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

// Band of the integrated jitter
constexpr double jitter_low = 10e3, jitter_high = 50e6;

// Throw, naming the source, on a grid out of order or a non-positive or non-finite value, and the
// second also on a grid that does not reach from low to high
void check_source(const NoiseSource& source);
void check_source(const NoiseSource& source, double low, double high);

// The source's density at f, log-log between its points
double source_density(const NoiseSource& source, double f);

// Timing density at the output (s^2/Hz) of a density S entering at `entry`, at offset f
double output_density(const Parameters& p, NoiseEntry entry, double density, double f, double delay);
double output_density(const Parameters& p, NoiseEntry entry, double density, double f);

struct SourceJitter {
    std::string name;
    double rms = 0;   // s
};

struct JitterEstimate {
    std::vector<SourceJitter> sources;   // in the order given
    double total = 0;                    // s rms, variances added
};

// rms output jitter of each source and of their sum over [low, high]
JitterEstimate integrated_jitter(const Parameters& p, const std::vector<NoiseSource>& sources,
                                 double low = jitter_low, double high = jitter_high);

// A white per-cycle timing error of rms sigma at the PFD input: 2 sigma^2 / fr from low to fr/2
NoiseSource white_input_timing(const std::string& name, double sigma, double fr, double low = 1e3);

struct TapSkew {
    NoiseSource noise;       // white per-cycle error of the skews about their own set's mean
    double spread = 0;       // s rms of that error
    double set_offset = 0;   // s, odd set's mean minus even set's, a line at fr/2
    double mean = 0;         // s, mean of every skew, a static offset
};

// The tap-skew source from the measured skews of each ping-pong set, one value a tap
TapSkew tap_skew_source(const std::string& name, const std::vector<double>& odd_skews,
                        const std::vector<double>& even_skews, double fr, double low = 1e3);

// Sources file: `source NAME ENTRY` followed by `FREQUENCY DENSITY` lines, `white NAME SIGMA` for a
// per-cycle error at the PFD, `tap_skew NAME` with the odd set's skews then the even set's on the line,
// and `#` starting a comment. Throws, naming the file and line, on anything else.
std::vector<NoiseSource> parse_sources(std::istream& input, const std::string& origin, const Parameters& p);
std::vector<NoiseSource> read_sources(const std::string& path, const Parameters& p);

// Output phase noise L = 10 log10(S_phi / 2), S_phi = (2 pi f_vco)^2 S_out, of each source and the sum,
// one line a frequency on a log grid from low to high, after a `#` header naming the columns
void write_phase_noise(std::ostream& output, const Parameters& p, const std::vector<NoiseSource>& sources,
                       double low = jitter_low, double high = jitter_high, int points_per_decade = 20);

}  // namespace pll::loop
