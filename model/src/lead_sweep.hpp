// Pump charge of the randomizer's pairs with the divider leading the reference
#pragma once
#include <string>
#include <vector>

#include "pair_charges.hpp"
#include "raw.hpp"
#include "skew_deck.hpp"

namespace pll {

// Measured cycles of each run. Run r takes leads r, r + runs and so on, in the order given, and
// each lead takes taps 7 down to 0 and then 0 up to 7. Every tap then falls once on each parity,
// so once in each ping-pong set, and no pair comes one slot after a tap-7 pair, where an ended
// tap-7 pair would share its time with the next one. Throws on no leads, a lead given twice or
// outside 0 to 1000 ps, or a run count outside 1 to the number of leads.
std::vector<std::vector<SkewCycle>> plan_lead_sweep(const std::vector<int>& leads, int runs);

// Vectors of benches/phase/lead_sweep.sp that the reading takes besides the tap-skew deck's
std::string window_end_node(int set);
std::string kept_node(int set);
std::string tap_node(int tap);

struct LeadPair {
    int lead_ps = 0, tap = -1, set = -1;
    double ref = 0, div = 0, refr = 0, divr = 0;   // rising edges at the randomizer's pins and outputs
    double window_end = 0;                         // the serving set's window end after the pair
    double from = 0, to = 0;                       // the charge window
    double charge = 0;                             // into the filter over the window
    double gap = 0;                                // low time between the pair's pulses at its tap, 0 when merged
    bool merged = false;                           // one pulse at the tap where two were sent
    bool ended = false;                            // divr came after the window end, so the window end sent it
    bool lost = false;                             // the set's lost-pulse register set at that window end
};

// With the divider ahead the pair's correction is due down, so a pair of positive charge at a
// lead above 0 pumps the wrong way. At lead 0 no sign is due.
bool wrong_sign(const LeadPair& pair);

// A pair's charge window must leave at least this much before its first and after its last edge,
// for the PFD's reset and the pump's turn-off.
constexpr double pair_clearance = 0.4e-9;

// One pair a measured cycle, each from its own cycle's edges. A cycle owns the outputs from
// halfway after the previous cycle's expected refr to halfway to the next one's, and its charge
// window runs up to pair_reach either side of its edges, at most halfway to the neighbouring
// pairs' edges. Throws, naming every cycle at fault, when a measured cycle has not exactly one
// refr and one divr, no one set serving it, no one window end of that set, or no clear charge
// window, and on a missing vector or a value that is not finite.
std::vector<LeadPair> read_lead_pairs(const SkewDeck& deck, const Waveforms& waves, const FilterCharge& filter, double vdd,
                                      const std::string& deck_name);

struct LeadSummary {
    int pairs = 0, judged = 0, wrong = 0, ended = 0, lost = 0;
    int least_wrong_lead = 0, least_ended_lead = 0;   // ps, meaningful only when wrong or ended is not 0
    double right_low = 0, right_high = 0;             // charge range of the judged pairs of the right sign
    double wrong_low = 0, wrong_high = 0;             // and of the wrong sign
};

// Counts over every pair, judged at every lead but 0. Throws unless every lead has every tap of
// both sets once, or on a charge that is not finite.
LeadSummary summarize_lead_sweep(const std::vector<LeadPair>& pairs, const std::vector<int>& leads);

}  // namespace pll
