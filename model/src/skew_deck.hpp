// The tap-skew deck of benches/phase/tap_skew.sp: its stimulus, bias check and (tap, set) pairs
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "raw.hpp"

namespace pll {

constexpr double reference_period = 10e-9;
constexpr int line_taps = 8;

struct SkewCycle {
    int lead_ps = 0, tap = 0;
    bool measured = false;
};

struct SkewDeck {
    std::vector<SkewCycle> cycles;   // warm-up, measured cycles, trailing edge
    std::vector<double> starts;      // reference source's rising edges
    double stop = 0;
};

// The measured cycles between a warm-up cycle, whose outputs hang on the operating point's
// register states, and one more edge on tap 7, so that the last pair is taken as in lock, with a
// next reference edge.
//
// The warm-up cycle takes tap 7. At ff with mismatch a deck whose select started on tap 3 failed
// every stepping method and stayed in ngspice's transient start for over 18 CPU minutes.
SkewDeck skew_deck(const std::vector<SkewCycle>& measured);

// PWL points as ngspice takes them, "t0 v0 t1 v1 ..."
std::string pwl(const std::vector<std::pair<double, double>>& points);

// REF_PWL, DIV_PWL, SEL0_PWL to SEL2_PWL and TSTOP of the deck
std::map<std::string, std::string> skew_keys(const SkewDeck& deck, double vdd);

struct PairTimes {
    SkewCycle cycle;
    double ref = 0, div = 0, refr = 0, divr = 0;
    int set = -1;
};

struct DeckBias {
    double nbias_start = 0, pbias_start = 0, nbias_mean = 0, pbias_mean = 0, span = 0;
};

DeckBias read_bias(const SkewDeck& deck, const Waveforms& waves, double vdd);

// One pair a measured cycle, or a throw naming every cycle without one
std::vector<PairTimes> read_pairs(const SkewDeck& deck, const Waveforms& waves, const std::string& deck_name, double vdd);

std::string set_name(int set);

}  // namespace pll
