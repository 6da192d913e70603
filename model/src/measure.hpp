// Edge timing, phase error, lock and power from simulated waveforms
#pragma once
#include <cstddef>
#include <optional>
#include <utility>
#include <vector>

namespace pll {

enum class Edge { rising, falling };

// Times where v crosses level in the given direction, by linear interpolation.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge);

// Level of v at time at, by linear interpolation; throws outside the record.
double value_at(const std::vector<double>& t, const std::vector<double>& v, double at);

struct PhaseRecord {
    std::vector<double> reference_edges;   // reference edges that own a cycle
    std::vector<double> error;             // t(div) - t(ref) for each, positive when div is late
    std::size_t slips = 0;                 // cycles with no divider edge or more than one
};

// Pairs each reference edge with the divider edges of its own cycle, which runs from half a
// period before the edge to half a period after it.
PhaseRecord phase_error(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges);

struct LockVerdict {
    bool locked = false;
    double residual = 0;          // mean phase error over the judged cycles
    double worst = 0;             // largest |error| over them, with its sign
    double lock_time = -1;        // start of the first run of judged cycles inside the window, -1 if none
    std::size_t randomized = 0;   // cycles with the randomizer on
    std::size_t judged = 0;
    std::size_t slips = 0;
};

// The loop is locked when the last `last` cycles all lie within +-window with the randomizer on,
// no cycle slipped, and at least min_randomized cycles ran with the randomizer on.
LockVerdict judge_lock(const PhaseRecord& record, const std::vector<bool>& randomized, double window,
                       std::size_t last, std::size_t min_randomized);

// Mean of -v(supply) * i(source) over [from, to]: ngspice gives a source's current into its plus node.
double average_power(const std::vector<double>& t, const std::vector<double>& supply_voltage,
                     const std::vector<double>& source_current, double from, double to);

// Charge that the pump put into the loop filter between from and to: the change of the charge
// held on vctrl's capacitance and on the zero capacitor behind the filter resistor. Positive
// when the pump has moved vctrl up.
double filter_charge(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<double>& zero,
                     double vctrl_capacitance, double zero_capacitance, double from, double to);

// Time that v spends above level within [from, to].
double high_time(const std::vector<double>& t, const std::vector<double>& v, double level, double from, double to);

// Index of the entry with the largest magnitude.
std::size_t worst_index(const std::vector<double>& values);

}  // namespace pll

namespace pll {

// Tank cycles between consecutive rising divider edges, counted as rising zero crossings of the
// differential tank voltage in (edge, next edge]. Divider edges before `from` start no period.
std::vector<int> cycles_per_period(const std::vector<double>& tank_edges, const std::vector<double>& divider_edges, double from);

// Lowest and highest value of v over [from, end of record]; throws when no point lies there.
std::pair<double, double> extremes_after(const std::vector<double>& t, const std::vector<double>& v, double from);

}  // namespace pll
