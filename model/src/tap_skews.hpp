// Tap skews of one corner and mismatch sample: each of the 8 taps of both ping-pong sets once
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "bench.hpp"
#include "skew_deck.hpp"

namespace pll {

// The runs take every step at the maximum, edges included. At 40 ps a single skew moved by up to
// 11 ps with the run's plan, and tt without mismatch read 6.3 ps rms of spread against 1.2 at 20 ps.
struct TapSkewOptions {
    double step = 20e-12;        // maximum time step of every run
    int lead_ps = 0;             // divider ahead of the reference at the randomizer's pins
    int runs = 2;                // 1, 2 or 4 decks, each with its own share of the taps
    bool measure_only = false;   // measure the runs already in the folders again
};

struct TapSkews {
    std::vector<double> set_a, set_b;   // s, taps 0 to 7
    double mean = 0;                    // of all 16
    double spread = 0;                  // rms of the 16 about their mean
    double set_difference = 0;          // mean of set A less mean of set B
    double worst = 0;                   // skew of largest magnitude, with its sign
    int worst_tap = -1, worst_set = -1;
    std::vector<double> cpu_seconds;    // one a run with its failed tries, none when measured again
    std::vector<DeckBias> bias;         // one a run
    std::vector<std::string> folders;   // one a run, the folder of its working try
    std::vector<int> start_try;         // one a run, the index in skew_start_tries()
    std::vector<std::string> failed_tries;
};

// One way into the deck's operating point: START's options, OPTRAN's line and the run folder's
// suffix. A stepping try is stopped when it reaches ngspice's transient operating point.
struct SkewStart {
    std::string name, options, optran, suffix;
    bool transient = false;
};

// The tries in order: the 1 Tohm shunt, gmin at 1e-10 without the shunt, and the same with a
// transient operating point of 100 ns
const std::vector<SkewStart>& skew_start_tries();

// The index of the first try taken at a corner. At ff the shunt's try reached ngspice's transient
// start in every run of the mismatch samples (CI run of 3af5049), so ff starts at gmin 1e-10.
// Throws on an unknown corner.
int first_skew_try(const std::string& corner);

struct TryOutcome {
    int index = -1;
    double cpu_seconds = 0;   // every try taken, failed or not
    std::vector<std::string> failures;
};

// Calls attempt(0), attempt(1) and so on until one returns its CPU seconds. A try fails by
// throwing FailedRun, whose CPU counts; when every try fails it throws FailedRun naming them all.
TryOutcome first_working_try(int tries, const std::function<double(int)>& attempt);

// Mean, spread, set difference and worst of 8 skews a set. Throws on another count or a value
// that is not finite.
TapSkews summarize_tap_skews(const std::vector<double>& set_a, const std::vector<double>& set_b);

// Skews of the pairs of every run, which must give every (tap, set) once with each set's taps in
// step. Throws naming the gap or the set out of step.
TapSkews skews_from_pairs(const std::vector<PairTimes>& pairs);

// Measured cycles of each run. A run's taps are ordered so that each falls once on each parity.
std::vector<std::vector<SkewCycle>> plan_tap_skew_runs(int runs, int lead_ps);

TapSkews tap_skews(const Corner& corner, const StoredCodes& codes, const TapSkewOptions& options = {});

}  // namespace pll
