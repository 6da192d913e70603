// The line trim of the logic on a mismatch sample, one static run a code, decided by the sampler
#pragma once
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "tap_skews.hpp"

namespace pll {

constexpr int trim_lowest = 0;
constexpr int trim_highest = 127;

// The pulse whose span and sampler answer a code's run reads. Pulse 0 reads 0.055 to 0.065%
// shorter than pulse 1 at tt (seeds 1 to 3, nine codes) and 0.11% at ff seed 2, inside the 0.2%
// that the line's timing is held to, and reading it ends each run 10 ns sooner.
constexpr int trim_read_pulse = 0;

// The sampler's answer over a window as the logic takes it: long when more than half the readings
// are long, so a tie counts as short. Throws when there is no reading.
bool majority_long(const std::vector<bool>& readings);

// Where the trim stands: the next code to run, or the code the logic keeps.
struct TrimStep {
    bool done = false;
    int code = -1;
    int turnover = -1;   // when done, the code whose answer turned over
};

// The logic's walk from `start` on the answers known so far (code to long). It moves toward the
// start's answer (long asks for a higher code) and keeps the last code before the answer turns,
// so the kept code lies on the start's side of the turnover. The answers may come from a jump
// past the turnover, in which case the walk closes in from the far side. Throws when the answers
// cannot come from a line whose span falls with the code (a short code below a long one), when
// the start has no answer and is not asked for, or where the logic would stop on trim_fail at
// code 0 or 127.
TrimStep next_trim_step(int start, const std::map<int, bool>& answers);

// The code the logic keeps, from a finished walk. Throws when an answer the walk needs is missing.
TrimStep kept_trim_code(int start, const std::map<int, bool>& answers);

// The code whose span would meet the target, from a span and the span's change per code (negative,
// the span falls as the code rises), held inside 1 to 126. Throws on a figure that is not finite
// or a change per code that is not negative.
int predicted_trim_code(int code, double span, double target, double span_per_code);

// 100 (span - period) / period
double span_error_pct(double span, double period);

struct TrimRead {
    int code = -1;
    bool long_answer = false;
    std::vector<bool> readings;
    double span = 0, threshold = 0;
    double nbias = 0, pbias = 0;
    double cpu = 0;              // with any failed try
    bool seeded = false;
    int start_try = -1;          // index in skew_start_tries()
    std::string folder, nodeset;
};

// The figures of one run of benches/loop/line_trim.sp, its answer taken on trim_read_pulse. Throws
// when a figure is missing, the bias is not in its running state (span beyond 15% of the period),
// the line's end has not clocked the sampler or a level lies between the rails.
TrimRead parse_trim_read(int code, const std::string& log, const std::string& folder, double vdd);

struct LineTrim {
    int start_code = -1, code = -1, steps = 0;
    double span = 0, span_error_pct = 0, cpu = 0;
    int predicted_code = -1;
    double step = 0;
    std::vector<TrimRead> reads;   // in the order run
};

// .nodeset lines for the trim deck from the .nodeset lines of a tap-skew run's operating point:
// the randomizer, PFD, pump and filter under xcore renamed to the trim deck's own instances, the
// bench's nodes dropped. Throws on a line that is not a .nodeset of one node, or when the
// randomizer's bias is not among them.
std::string skew_seed(const std::string& skew_nodeset);

// The trim deck's own nodes that a change of code moves at the operating point: the trim bits and
// their buffers, and the randomizer's bias with its DAC
bool moved_by_code(const std::string& node);

// A later run's start from the .nodeset lines of the stored code's operating point: .ic holds
// every node but those moved by the code, which keep their .nodeset. Throws like skew_seed.
std::string held_start(const std::string& stored_nodeset);

// At 20 ps the span of tt seed 1 at its kept code moved -0.21% against 10 ps and the sampler's
// answer there turned over, so the trim takes 10 ps.
struct LineTrimOptions {
    double step = 10e-12;
    int run_limit = 12;
    std::string start_seed;   // .nodeset lines for the stored code's run, none when empty
};

// The start seed from the first tap-skew run of the same sample, read from its log
std::string tap_skew_seed(const TapSkews& skews);

// One static run of the line at a code. With a seed file (.nodeset or .ic lines) it takes every
// start try from first_try seeded, then the same tries unseeded. A run whose bias is not in its
// running state fails.
TrimRead read_trim_code(const Corner& corner, const StoredCodes& codes, int code, double step, const std::string& nodeset_file,
                        int first_try);

LineTrim trim_line(const Corner& corner, const StoredCodes& codes, const LineTrimOptions& options = {});

// The trim's figures as "name = number" lines
void print_line_trim(const LineTrim& trim);

}  // namespace pll
