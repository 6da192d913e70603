// Phase noise of the free-running VCO at its lock point, an estimate from its impulse sensitivity and device noise
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "noise.hpp"
#include "vco_runs.hpp"

namespace pll {

// One kick read from the free run: its phase in the cycle (0 to 1 from the rising zero
// crossing of tank_p - tank_n) and the phase step it left, positive for an advance.
struct PhaseStep {
    double phase = 0;
    double step = 0;   // rad
};

// The phase step of a kick from the rising crossings around it. Lines through `window`
// crossings before the kick and through up to `window` crossings after `skip` more cycles, all
// before `limit` (the next kick), are both evaluated at the kick, so a slow drift of the free
// run cancels. Throws when fewer than two crossings lie on either side.
PhaseStep phase_step(const std::vector<double>& crossings, double kick_start, double kick_centre, int skip, int window,
                     double limit);

// The frequency's move per volt on a node after a kick on it: lines through the crossings
// before and after the kick, chosen as for phase_step, give the periods, and the node's mean over the
// same spans gives its move. Throws when the crossings do not surround the kick or the node did
// not move.
double frequency_step(const std::vector<double>& time, const std::vector<double>& node, const std::vector<double>& crossings,
                      double kick_start, int skip, int window, double limit);

// One device's noise current into the held nodes at each bias point of the cycle, as
// amplitude densities (A/sqrt(Hz)) on a common frequency grid
struct DeviceNoise {
    std::string name;
    std::vector<std::vector<double>> into_p, into_n, into_c;   // [point][frequency]
    bool series_source = false;   // the coil's winding: its low-frequency current circulates in the coil
};

struct ImpulseSensitivity {
    std::vector<double> phase;   // ascending in [0, 1)
    std::vector<double> gamma;
};

// Gamma at a phase by periodic linear interpolation; throws on an empty or unsorted table.
double gamma_at(const ImpulseSensitivity& isf, double phase);

struct LtvInput {
    ImpulseSensitivity tank, common;    // kicks on tank_p and on ctap; tank_n takes tank_p's half a cycle on
    std::vector<double> points;  // phases of the bias points
    std::vector<double> noise_frequency;
    double carrier = 0, qmax = 0;
};

// L(f) in 1/Hz of one device at each offset. Every point's current into a held node is weighted
// by that node's Gamma. A device feeding two nodes is taken as a floating source, its largest
// node positive and the others negative. The white part comes from the density at the carrier
// and goes through Gamma_eff,rms with its mean removed; the mean, Gamma_eff,dc, takes the
// density at the offset itself, so flicker is upconverted through it:
//   L = [ mean(G^2)|f0 - mean(G)^2|f0 + mean(G)^2|df ] / (2 qmax^2 (2 pi df)^2),
// with G = Gamma_eff x one-sided amplitude density.
std::vector<double> device_phase_noise(const LtvInput& input, const DeviceNoise& device, const std::vector<double>& offsets);

struct DeviceShare {
    std::string name;
    double share_100k = 0, share_1m = 0, share_10m = 0;
    double flicker_100k = 0;   // the part of its L at 100 kHz that comes through Gamma_dc
};

struct VcoNoise {
    loop::NoiseSource source;            // "vco", vco_phase, 2 L(f) on 1 kHz to 100 MHz
    std::vector<DeviceShare> devices;    // by share at 1 MHz, largest first
    double gamma_rms_tank = 0, gamma_dc_tank = 0, gamma_rms_common = 0, gamma_dc_common = 0;
    double qmax = 0, kick_charge = 0, carrier = 0, swing = 0;
    double vctrl = 0;   // where the point settled, the stored vctrl or 20 mV above it
    std::map<std::string, double> point_figures;   // what the oscillator point printed
    double linearity = 0;   // with linearity: largest |Gamma| difference at twice the kick, over the tank's peak |Gamma|
    std::vector<double> gate_gain;   // Hz/V of one varactor gate (p side) of each section
    double step = 0, cpu = 0, point_cpu = 0, isf_cpu = 0, noise_cpu = 0;
    int kicks_tank = 0, kicks_common = 0, points = 0;
    bool isf_retried = false;   // the kicked run ran again at half the step
};

// The oscillator point (benches/loop/vco_point.sp) for the start state, then the kicked free run
// (benches/noise/vco_isf.sp) and .noise at the cycle's bias points (benches/noise/vco_noise.sp).
// max_step is the transient's maximum step. With linearity, three tank kicks are repeated at
// twice the charge.
// on_point, when given, gets the settled point's tank drive as soon as the point has settled.
VcoNoise vco_noise(const Corner& corner, int band, double vctrl, double max_step = 1.5e-12, bool linearity = false,
                   const std::function<void(const TankDrive&)>& on_point = {});

// The device vectors of an ASCII noise raw file: name to amplitude density, frequency under
// "frequency". Throws on a missing, truncated or garbled file.
std::map<std::string, std::vector<double>> read_noise_raw(const std::string& path);

int vco_noise_bench(const std::vector<std::string>& options);

}  // namespace pll
