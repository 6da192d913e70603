// Settled oscillator points, the drive run and the tuning table that the vco and model benches share
#pragma once
#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "tuning.hpp"

namespace pll {

constexpr int vco_bands = 8;
constexpr double vco_window_low = 0.4;
constexpr double vco_window_high = 1.4;
constexpr double vco_window_centre = 0.9;
constexpr double vco_grid_step = 0.05;
constexpr double vco_centre_shift = 0.02;
constexpr double coil_inductance = 1.5e-9;

// HEADER, NETLIST, ROOT, STDCELLS and the band code of the oscillator decks
std::map<std::string, std::string> vco_keys(const Corner& corner, int band);

struct OscillatorPoint {
    TankPoint tank;
    double swing = 0, common_mode = 0, vctrl_cap = 0, gate_max = 0, pair_max = 0, buffer_power = 0, cpu = 0;
    std::map<std::string, double> figures;   // all that the run printed, its start state too
};

// The WARM_START lines of benches/loop/vco_point.sp that start a point from the learned start of
// a settled point in the same band, with vctrl's start moved by vctrl_shift. Throws when that
// point did not settle, a figure is missing or not finite, or the shift exceeds 0.2 V.
std::string warm_start(const std::map<std::string, double>& figures, double vctrl_shift);

// A settled oscillator with its real loads and vctrl on the filter (benches/loop/vco_point.sp);
// throws when the point fails twice or does not settle. start holds the deck's WARM_START lines.
OscillatorPoint oscillator_point(const Corner& corner, int band, double vctrl, const std::string& start = "");

// The decks that drive div32 and clkbuf from two sine sources in place of the tank take the
// settled point's swing (differential peak), common mode and frequency.
struct TankDrive {
    double swing = 0, common_mode = 0, frequency = 0;
};
TankDrive tank_drive(const OscillatorPoint& point);

// CM, AMP (one side's peak, half the swing) and FREQ; throws on a value that is not positive
std::map<std::string, std::string> tank_drive_keys(const TankDrive& drive);

// The settled point at the stored band and vctrl, or 20 mV above it when that point fails
OscillatorPoint stored_point(const Corner& corner, int band, double vctrl);

// The buffer follows a swing when each output passes a quarter of the supply either side of
// mid-supply over the judged periods, the rule by which the vco bench finds its need.
bool buffer_follows(double low, double high, double vdd);
struct BufferSwing {
    double low_p = NAN, high_p = NAN, low_n = NAN, high_n = NAN;
};
// Throws, naming the deck and the swing, unless both outputs follow it
void check_buffer_swing(const BufferSwing& outputs, double vdd, double tank_swing, const std::string& deck);

struct DriveRun {
    CapacitanceCurve curve;
    double cpu = 0;
};

// The tank's large-signal capacitance over the window at the centre point's swing
DriveRun drive_run(const Corner& corner, const OscillatorPoint& centre);

struct TuningRuns {
    OscillatorPoint low_end, centre, high_end;
    DriveRun drive;
    TankModel model;
    std::vector<BandCurve> table;
    double cpu = 0;
};

// Settled points at band 0, 0.4 V, the centre band at 0.9 V (or 0.92 V when that fails) and
// band 7, 1.4 V, the drive run at the centre point's swing, and every band of the tank model
// pinned to the three points. The end points run in parallel with the centre point and the drive
// run. centre_settled, when given, gets the centre point before the drive run.
TuningRuns tuning_runs(const Corner& corner, int centre_band,
                       const std::function<void(const OscillatorPoint&)>& centre_settled = {});

}  // namespace pll
