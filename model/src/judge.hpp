// Lock verdicts of the loop bench and the figures they rest on
#pragma once
#include <cstddef>
#include <vector>

#include "fit.hpp"
#include "measure.hpp"

namespace pll {

// Cycles at each end of the judged cycles that the drift figure compares
constexpr std::size_t drift_cycles = 16;
constexpr double max_drift = 6e-12;

// Smallest mean error whose sign the pump's charge is checked against
constexpr double min_mean_error = 5e-12;

// 1/|s| of the closed loop's real pole nearest zero, for a gain
// G(s) = Icp Kvco (1 + s R Cz) / (N s^2 (Cz + Cp) (1 + s R Cz Cp / (Cz + Cp))) with Kvco in Hz/V.
// Throws when an input is not positive or when the slowest poles are a complex pair.
double slow_time_constant(double icp, double kvco_hz_per_v, int n, double r, double cz, double cp);

struct SettlingFit {
    double settled = 0;     // e_ss
    double amplitude = 0;   // A, at the first cycle
    double tau = 0;
    double scatter = 0;     // rms of the residuals
    double drift = 0;       // mean residual of the last drift_cycles less that of the first
};

// Least-squares e_i = e_ss + A exp(-(t_i - t_0) / tau) with tau given and t_0 = times.front()
SettlingFit fit_settling(const std::vector<double>& times, const std::vector<double>& errors, double tau);

struct SettledVerdict {
    bool locked = false;
    SettlingFit fit;
    double worst = 0;             // largest |error| over the judged cycles, with its sign
    double lock_time = -1;        // as judge_lock gives it
    std::size_t randomized = 0;   // judged cycles with the randomizer on
    std::size_t judged = 0;
    std::size_t slips = 0;
};

// The settling run is locked when every one of the last judged_cycles cycles ran with the
// randomizer on, no cycle slipped, |e_ss| + scatter <= window and |drift| <= max_drift.
SettledVerdict judge_settled(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                             std::size_t judged_cycles, double tau);

struct TransistorVerdict {
    bool locked = false;
    bool sign_right = false;
    std::size_t randomized = 0;
    double worst = 0;    // over the randomized cycles, with its sign
    double mean = 0;     // over the randomized cycles
    double charge = 0;
    std::size_t slips = 0;
};

// Verdict of the short run with every block on transistors. charge is the pump's charge into the
// filter over the randomized cycles, positive when vctrl moved up, and must exceed guard in size
// and carry the sign of the mean error.
TransistorVerdict judge_transistor(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                                   std::size_t min_randomized, double charge, double guard);

// Time average of v over the last whole tank period, between consecutive period_edges, that ends
// at or before at.
double period_mean(const std::vector<double>& t, const std::vector<double>& v, const std::vector<double>& period_edges,
                   double at);

// filter_charge with each node read as its tank-period mean, which averages out the ripple that
// the varactors put on vctrl at twice the tank frequency
double filter_charge_mean(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<double>& zero,
                          const std::vector<double>& period_edges, double vctrl_capacitance, double zero_capacitance,
                          double from, double to);

// Cubic through the two points on each side of at (the four at the end of the range when at lies
// near it), centred at at.
Cubic local_cubic(const std::vector<double>& v, const std::vector<double>& f, double at);

// Linear interpolation between the points on either side of at; v need not be sorted.
double interpolate(const std::vector<double>& v, const std::vector<double>& y, double at);

// For each cycle of record, whether the randomizer's output switch (high when its decoders feed
// the PFD) lies above level `delay` after the cycle's reference edge. A cycle whose sample falls
// outside the record counts as not randomized. Throws on an uneven or empty record.
std::vector<bool> switch_states(const PhaseRecord& record, const std::vector<double>& t,
                                const std::vector<double>& state, double level, double delay);

// Mean frequency of a free-running oscillator from the rising zero crossings of its differential
// voltage between from and to; throws with fewer than min_periods whole periods there.
double free_running_frequency(const std::vector<double>& t, const std::vector<double>& differential, double from,
                              double to, std::size_t min_periods);

struct StartReading {
    double first_edge = 0;     // the divider's first rising edge
    double driver_delay = 0;   // the reference driver's delay, its copy's edge less probe_start
    double reference = 0;      // where the reference source must start
};

// Places the transistor run's reference from its start run: the divider's first rising edge
// less lateness and the driver's delay. Throws when either edge is missing, when the delay lies
// outside 0 to 1 ns, or when the divider's first edge comes before earliest_edge, which means the
// deck's imposed count did not hold.
StartReading read_start(const std::vector<double>& t, const std::vector<double>& divider,
                        const std::vector<double>& probe, double level, double probe_start, double earliest_edge,
                        double lateness);

}  // namespace pll
