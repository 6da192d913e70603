#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "line_trim.hpp"

using Catch::Approx;

namespace {

// The logic's own walk, one code a window: long below `boundary`, short from it on
int logic_walk(int start, int boundary) {
    auto long_at = [&](int code) { return code < boundary; };
    bool previous = long_at(start);
    int code = start + (previous ? 1 : -1);
    while (long_at(code) == previous) code += previous ? 1 : -1;
    return code + (long_at(code) ? 1 : -1);
}

// The trim's walk with a jump, answering from the same line
pll::TrimStep walk_with_jump(int start, int jump, int boundary, int& runs) {
    std::map<int, bool> answers{{start, start < boundary}};
    runs = 1;
    if (jump != start) {
        answers[jump] = jump < boundary;
        ++runs;
    }
    pll::TrimStep step;
    while (!(step = pll::next_trim_step(start, answers)).done) {
        answers[step.code] = step.code < boundary;
        ++runs;
    }
    return step;
}

}  // namespace

TEST_CASE("majority of the sampler's readings, ties short") {
    CHECK(pll::majority_long({true}));
    CHECK_FALSE(pll::majority_long({false}));
    CHECK(pll::majority_long({true, true, false}));
    CHECK_FALSE(pll::majority_long({true, false}));
    CHECK_FALSE(pll::majority_long({false, true}));
    CHECK_FALSE(pll::majority_long({true, true, true, true, false, false, false, false}));
    CHECK(pll::majority_long({true, false, true, false, true, false, true, true}));
    CHECK_THROWS(pll::majority_long({}));
}

TEST_CASE("upward walk keeps the last long code") {
    std::map<int, bool> answers;
    auto step = pll::next_trim_step(46, answers);
    CHECK_FALSE(step.done);
    CHECK(step.code == 46);

    answers[46] = true;
    step = pll::next_trim_step(46, answers);
    CHECK_FALSE(step.done);
    CHECK(step.code == 47);

    answers[47] = true;
    answers[48] = true;
    CHECK(pll::next_trim_step(46, answers).code == 49);

    answers[49] = false;
    step = pll::next_trim_step(46, answers);
    CHECK(step.done);
    CHECK(step.code == 48);
    CHECK(step.turnover == 49);
}

TEST_CASE("downward walk keeps the last short code") {
    std::map<int, bool> answers{{46, false}};
    CHECK(pll::next_trim_step(46, answers).code == 45);
    answers[45] = false;
    CHECK(pll::next_trim_step(46, answers).code == 44);
    answers[44] = true;
    auto step = pll::kept_trim_code(46, answers);
    CHECK(step.code == 45);
    CHECK(step.turnover == 44);
}

TEST_CASE("a jump past the turnover closes in from the far side") {
    std::map<int, bool> answers{{46, true}, {52, false}};
    CHECK(pll::next_trim_step(46, answers).code == 51);
    answers[51] = false;
    CHECK(pll::next_trim_step(46, answers).code == 50);
    answers[50] = true;
    auto step = pll::kept_trim_code(46, answers);
    CHECK(step.code == 50);
    CHECK(step.turnover == 51);

    std::map<int, bool> down{{84, false}, {78, true}};
    CHECK(pll::next_trim_step(84, down).code == 79);
    down[79] = false;
    step = pll::kept_trim_code(84, down);
    CHECK(step.code == 79);
    CHECK(step.turnover == 78);
}

TEST_CASE("the jump never changes the code the logic keeps") {
    for (int boundary : {20, 43, 47, 48, 50, 90})
        for (int start : {28, 46, 47, 84})
            for (int jump : {start, start - 5, start + 3, boundary - 1, boundary, boundary + 2}) {
                if (jump < 1 || jump > 126) continue;
                int runs = 0;
                auto step = walk_with_jump(start, jump, boundary, runs);
                INFO("boundary " << boundary << ", start " << start << ", jump " << jump);
                CHECK(step.code == logic_walk(start, boundary));
                CHECK(std::abs(step.code - step.turnover) == 1);
            }
}

TEST_CASE("a jump near the turnover saves runs") {
    int runs = 0;
    walk_with_jump(46, 49, 50, runs);
    CHECK(runs == 3);
    walk_with_jump(46, 46, 50, runs);
    CHECK(runs == 5);
}

TEST_CASE("a missing answer fails") {
    CHECK_THROWS(pll::kept_trim_code(46, {}));
    CHECK_THROWS(pll::kept_trim_code(46, {{46, true}, {47, true}}));
    CHECK_THROWS(pll::kept_trim_code(46, {{47, true}, {48, false}}));
    CHECK_THROWS(pll::kept_trim_code(46, {{46, true}, {50, false}}));
}

TEST_CASE("contradictory answers fail") {
    CHECK_THROWS(pll::next_trim_step(46, {{46, true}, {45, false}}));
    CHECK_THROWS(pll::next_trim_step(46, {{46, false}, {47, true}}));
    CHECK_THROWS(pll::next_trim_step(46, {{46, true}, {47, false}, {50, true}}));
    CHECK_THROWS(pll::next_trim_step(46, {{46, true}, {200, false}}));
    CHECK_THROWS(pll::next_trim_step(0, {{0, true}}));
    CHECK_THROWS(pll::next_trim_step(127, {{127, false}}));
}

TEST_CASE("the trim's ends stop on trim_fail") {
    CHECK_THROWS(pll::next_trim_step(125, {{125, true}, {126, true}}));
    CHECK_THROWS(pll::next_trim_step(125, {{125, true}, {126, true}, {127, false}}));
    CHECK(pll::kept_trim_code(124, {{124, true}, {125, true}, {126, false}}).code == 125);
    CHECK_THROWS(pll::next_trim_step(3, {{3, false}, {2, false}, {1, false}}));
    CHECK(pll::kept_trim_code(3, {{3, false}, {2, false}, {1, true}}).code == 2);
}

TEST_CASE("the jump's code from the span per code") {
    CHECK(pll::predicted_trim_code(46, 10.3e-9, 9.8e-9, -75e-12) == 53);
    CHECK(pll::predicted_trim_code(46, 9.5e-9, 9.8e-9, -75e-12) == 42);
    CHECK(pll::predicted_trim_code(84, 10.1e-9, 10.0e-9, -29e-12) == 87);
    CHECK(pll::predicted_trim_code(46, 20e-9, 10e-9, -75e-12) == 126);
    CHECK(pll::predicted_trim_code(46, 5e-9, 10e-9, -75e-12) == 1);
    CHECK_THROWS(pll::predicted_trim_code(46, 10.3e-9, 9.8e-9, 75e-12));
    CHECK_THROWS(pll::predicted_trim_code(46, NAN, 9.8e-9, -75e-12));
    CHECK_THROWS(pll::predicted_trim_code(46, 10.3e-9, 9.8e-9, 0));
}

TEST_CASE("span error against the period") {
    CHECK(pll::span_error_pct(9.8e-9, 10e-9) == Approx(-2.0));
    CHECK(pll::span_error_pct(10.3e-9, 10e-9) == Approx(3.0));
    CHECK_THROWS(pll::span_error_pct(9.8e-9, 0));
    CHECK_THROWS(pll::span_error_pct(NAN, 10e-9));
    CHECK_THROWS(pll::span_error_pct(0, 10e-9));
}

namespace {

// A run read on one pulse, with the sampler's figures of that pulse alone
std::string trim_log(double span_ns, double end_first, double bb, double clock_rise, double data_rise,
                     int pulse = pll::trim_read_pulse) {
    std::string cycle = "_cycle" + std::to_string(pulse);
    std::ostringstream log;
    log << "span_ns" << cycle << " = " << span_ns << "\n"
        << "end_first_v" << cycle << " = " << end_first << "\n"
        << "bb_v" << cycle << " = " << bb << "\n"
        << "clock_rise_s" << cycle << " = " << clock_rise << "\n"
        << "data_rise_s" << cycle << " = " << data_rise << "\n"
        << "span_ns = " << span_ns << "\n"
        << "nbias_v = 1.0113\n"
        << "pbias_v = 0.4127\n";
    return log.str();
}

}  // namespace

TEST_CASE("one code's run read back") {
    auto read = pll::parse_trim_read(46, trim_log(9.98048, 1.799, 1.799, 26.4084e-9, 26.2295e-9), "code46", 1.8);
    CHECK(read.code == 46);
    CHECK(read.span == Approx(9.98048e-9));
    CHECK(read.long_answer);
    CHECK(read.readings.size() == 1);
    CHECK(read.threshold == Approx(9.80158e-9).epsilon(1e-5));
    CHECK(read.nbias == Approx(1.0113));
    CHECK(read.pbias == Approx(0.4127));

    auto short_read = pll::parse_trim_read(49, trim_log(9.71112, 1.799, -0.0004, 26.14e-9, 26.229e-9), "code49", 1.8);
    CHECK_FALSE(short_read.long_answer);
    CHECK(short_read.threshold == Approx(9.80012e-9).epsilon(1e-5));
}

TEST_CASE("a garbled or missing run fails") {
    CHECK_THROWS(pll::parse_trim_read(46, "", "empty", 1.8));
    std::string whole = trim_log(9.98, 1.799, 1.799, 26.41e-9, 26.23e-9);
    std::string no_bb = whole;
    std::string bb_line = "bb_v_cycle" + std::to_string(pll::trim_read_pulse);
    no_bb.erase(no_bb.find(bb_line), no_bb.find('\n', no_bb.find(bb_line)) - no_bb.find(bb_line) + 1);
    CHECK_THROWS(pll::parse_trim_read(46, no_bb, "no bb", 1.8));
    CHECK_THROWS(pll::parse_trim_read(46, trim_log(9.98, 1.799, 0.9, 26.41e-9, 26.23e-9), "bb between the rails", 1.8));
    CHECK_THROWS(pll::parse_trim_read(46, trim_log(9.98, 0.02, 1.799, 26.41e-9, 26.23e-9), "not clocked", 1.8));
    CHECK_THROWS(pll::parse_trim_read(28, trim_log(28.5, 1.799, 1.799, 26.41e-9, 26.23e-9), "slow bias", 1.8));
    CHECK_THROWS(pll::parse_trim_read(46, trim_log(9.98, 1.799, 1.799, 26.41e-9, 26.23e-9, pll::trim_read_pulse + 1),
                                      "another pulse read", 1.8));
}

TEST_CASE("the tap-skew run's operating point renamed for the trim deck") {
    std::string skew = ".nodeset v(vdd)=1.799910\n"
                       ".nodeset v(sel0)=1.800000\n"
                       ".nodeset v(xcore.xrandomizer.nbias)=1.022548\n"
                       ".nodeset v(xcore.xrandomizer.pbias)=0.402780\n"
                       ".nodeset v(xcore.xrandomizer.xbias.unit)=0.607997\n"
                       ".nodeset v(xcore.xpfd.rst)=0.000120\n"
                       ".nodeset v(xcore.xcp.gn4)=0.686855\n"
                       ".nodeset v(xcore.xlpf.zero)=0.900000\n"
                       ".nodeset v(xcore.refr)=0.000000\n"
                       ".nodeset v(xcore.refr_late)=1.800000\n"
                       ".nodeset v(xvco.tank_p)=1.100000\n";
    std::string seed = pll::skew_seed(skew);
    CHECK(seed == ".nodeset v(xdut.nbias)=1.022548\n"
                  ".nodeset v(xdut.pbias)=0.402780\n"
                  ".nodeset v(xdut.xbias.unit)=0.607997\n"
                  ".nodeset v(xpfd.rst)=0.000120\n"
                  ".nodeset v(xcp.gn4)=0.686855\n"
                  ".nodeset v(xlpf.zero)=0.900000\n"
                  ".nodeset v(refr)=0.000000\n");
}

TEST_CASE("a seed without the bias or with a garbled line fails") {
    CHECK_THROWS(pll::skew_seed(""));
    CHECK_THROWS(pll::skew_seed(".nodeset v(xcore.xrandomizer.nbias)=1.02\n"));
    CHECK_THROWS(pll::skew_seed(".nodeset v(xcore.xrandomizer.nbias)=1.02\n.nodeset v(xcore.xrandomizer.pbias)=\n"));
    CHECK_THROWS(pll::skew_seed(".nodeset v(xcore.xrandomizer.nbias)=1.02\n.nodeset v(xcore.xrandomizer.pbias)=0.4x\n"));
    CHECK_THROWS(pll::skew_seed(".nodeset v(xcore.xrandomizer.nbias)=1.02\n.ic v(xcore.xrandomizer.pbias)=0.4\n"));
    CHECK_THROWS(pll::held_start(".nodeset v(xdut.nbias)=1.02\n.nodeset v(xdut.tap0)=0\n"));
    CHECK_THROWS(pll::held_start(".nodeset v(xdut.nbias)=1.02\n.nodeset v(xdut.pbias)=nan\n"));
}

TEST_CASE("the other codes hold every node but the bias and the trim bits") {
    CHECK(pll::moved_by_code("xdut.nbias"));
    CHECK(pll::moved_by_code("xdut.pbias"));
    CHECK(pll::moved_by_code("xdut.xbias.leg4"));
    CHECK(pll::moved_by_code("trim3"));
    CHECK(pll::moved_by_code("coarse"));
    CHECK(pll::moved_by_code("xb_trim5.x1"));
    CHECK_FALSE(pll::moved_by_code("xdut.tap0"));
    CHECK_FALSE(pll::moved_by_code("xdut.nbias_copy"));
    CHECK_FALSE(pll::moved_by_code("trim6"));
    CHECK_FALSE(pll::moved_by_code("vctrl"));
    CHECK_FALSE(pll::moved_by_code("xcp.gn4"));

    std::string stored = ".nodeset v(vdd)=1.799910\n"
                         ".nodeset v(trim0)=0.000000\n"
                         ".nodeset v(xdut.pbias)=0.413465\n"
                         ".nodeset v(xdut.nbias)=1.010950\n"
                         ".nodeset v(xdut.xbias.leg1)=0.412152\n"
                         ".nodeset v(xdut.tap0)=0.000012\n";
    CHECK(pll::held_start(stored) == ".ic v(vdd)=1.799910\n"
                                     ".nodeset v(trim0)=0.000000\n"
                                     ".nodeset v(xdut.pbias)=0.413465\n"
                                     ".nodeset v(xdut.nbias)=1.010950\n"
                                     ".nodeset v(xdut.xbias.leg1)=0.412152\n"
                                     ".ic v(xdut.tap0)=0.000012\n");
}
