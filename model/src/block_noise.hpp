// Noise of the loop's in-band sources at the lock point, from .noise at their bias points
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "noise.hpp"
#include "vco_runs.hpp"

namespace pll {

// A one-sided density on an ascending grid of positive frequencies
struct NoiseTable {
    std::vector<double> frequency, density;
};

// The two columns that ngspice's wrdata writes for onoise_spectrum. Throws on a missing file, an
// unparsed line, fewer than two rows, a frequency that does not ascend or a negative density.
NoiseTable read_noise_table(const std::string& path);
NoiseTable parse_noise_table(const std::string& text, const std::string& source);

// ngspice's onoise_spectrum is an amplitude density (V or A per root Hz); this squares it.
NoiseTable power_density(const NoiseTable& amplitude);
NoiseTable read_noise_spectrum(const std::string& path);

std::vector<double> log_grid(double from, double to, int per_decade);

// Log-log interpolation, held flat outside the table
double density_at(const NoiseTable& table, double frequency);

// Trapezoids on the table's own points between from and to
double integrate(const NoiseTable& table, double from, double to);

// An edge's timing density from its output voltage noise and its slope at the crossing (s^2/Hz)
NoiseTable timing_density(const NoiseTable& voltage, double slew);

// A gate's timing density, on the output table's grid. Below the gate's bandwidth its noise moves
// the trip point and acts as input-referred noise over the input edge's slope. Above it the noise
// acts on the output node during the transition, as output noise over the output slope. Each
// formula overstates the other's regime, so the smaller of the two is taken at every frequency.
NoiseTable gate_timing(const NoiseTable& input_noise, double input_slew, const NoiseTable& output_noise, double output_slew);
bool input_sets_timing(const NoiseTable& input_noise, double input_slew, const NoiseTable& output_noise, double output_slew,
                       double frequency);

// The gate's small-signal gain |A(f)| from its output and input-referred densities
double gain_at(const NoiseTable& output_noise, const NoiseTable& input_noise, double frequency);

// An edge sampled at sample_rate. The part above sample_rate / 2 folds into a white per-edge
// error (density 2 sigma^2 / sample_rate); the part below passes as it is. The grid must lie
// at or below sample_rate / 2.
NoiseTable fold_sampled(const NoiseTable& timing, double sample_rate, const std::vector<double>& grid);

// The filter that the difference of two samples of one noise, offset apart, sees: 4 sin^2(pi f offset)
double pair_filter(double frequency, double offset);
NoiseTable filtered(const NoiseTable& table, double offset);

NoiseTable scaled(const NoiseTable& table, double factor);

// A noise current that flows only while a window of the given duty is open once a period, as the
// pump's does during the PFD's reset pulse. The window's Fourier coefficients c_k = d sinc(k d)
// fold the on-state density about every harmonic of the rate: S(f) = sum |c_k|^2 S_on(|f - k rate|).
// White noise far wider than the rate comes out as d S_on, noise narrower than it as d^2 S_on.
// The on-state table must reach well past rate / duty; it is held flat beyond its last point.
NoiseTable gated(const NoiseTable& on, double duty, double rate, const std::vector<double>& grid);
NoiseTable summed(const std::vector<NoiseTable>& tables);   // on the first table's grid

// The input at which each swept gate is held, from the printed figures trip_TAG_GATE of the
// run that swept them. Throws when a gate has no figure or its figure lies outside (0, vdd).
std::map<std::string, double> held_inputs(const std::vector<std::string>& gates, const std::string& tag,
                                          const std::map<std::string, double>& figures, double vdd);

struct BlockNoise {
    std::vector<loop::NoiseSource> sources;
    std::map<std::string, double> sigma_ps;      // per source where it has a timing figure
    std::vector<double> line_tap_sigma_ps;       // taps 0 to 7
    double pump_duty = 0;
    NoiseTable pump_on;                          // A^2/Hz while both switches conduct
    std::map<std::string, double> figures;       // bias points, slopes and widths the runs gave
    std::map<std::string, std::string> regimes;  // per gate and frequency, "input" or "output"
    bool halving = false;
    double cpu_seconds = 0;
};

// Runs the decks of benches/noise at the corner's lock point, with the divider and buffer driven
// at the tank drive that `tank` returns. The tank runs call it from their own threads and wait
// on it, so the settled point can still be running. With halving, every transient is run again
// at half the step and the change is reported. With parallel above 0 at most that many jobs run
// at once, otherwise all of them.
BlockNoise block_noise(const Corner& corner, const std::function<TankDrive()>& tank, bool halving = false,
                       unsigned parallel = 0);

// The tank-driven deck of div32 and clkbuf (benches/noise/tank_edges.sp) at the given drive
std::string tank_deck(const Corner& corner, const TankDrive& drive, double step);

int block_noise_bench(const std::vector<std::string>& options);

}  // namespace pll
