#include "block_noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <atomic>
#include <functional>
#include <future>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>

#include "run.hpp"

namespace pll {

NoiseTable parse_noise_table(const std::string& text, const std::string& source) {
    NoiseTable table;
    std::istringstream lines(text);
    std::string line;
    int row = 0;
    while (std::getline(lines, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        double f = 0, s = 0;
        std::string rest;
        if (!(fields >> f >> s) || (fields >> rest))
            throw std::runtime_error(source + ": line " + std::to_string(row) + " is not a frequency and a density");
        if (!(f > 0) || !std::isfinite(f) || !(s >= 0) || !std::isfinite(s))
            throw std::runtime_error(source + ": line " + std::to_string(row) + " holds a frequency or density out of range");
        if (!table.frequency.empty() && !(f > table.frequency.back()))
            throw std::runtime_error(source + ": the frequency does not ascend at line " + std::to_string(row));
        table.frequency.push_back(f);
        table.density.push_back(s);
    }
    if (table.frequency.size() < 2) throw std::runtime_error(source + ": fewer than two rows of noise");
    return table;
}

NoiseTable read_noise_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("no noise table " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_noise_table(text.str(), path);
}

NoiseTable power_density(const NoiseTable& amplitude) {
    NoiseTable out = amplitude;
    for (double& s : out.density) s *= s;
    return out;
}

NoiseTable read_noise_spectrum(const std::string& path) { return power_density(read_noise_table(path)); }

std::vector<double> log_grid(double from, double to, int per_decade) {
    if (!(from > 0) || !(to > from) || per_decade < 1) throw std::runtime_error("log_grid: bad range");
    std::vector<double> grid;
    double decades = std::log10(to / from);
    int steps = static_cast<int>(std::floor(decades * per_decade + 1e-9));
    for (int i = 0; i <= steps; ++i) grid.push_back(from * std::pow(10.0, static_cast<double>(i) / per_decade));
    if (grid.back() < to * (1 - 1e-9)) grid.push_back(to);
    return grid;
}

double density_at(const NoiseTable& table, double frequency) {
    const auto& f = table.frequency;
    const auto& s = table.density;
    if (f.size() < 2 || s.size() != f.size()) throw std::runtime_error("density_at: table too short");
    if (frequency <= f.front()) return s.front();
    if (frequency >= f.back()) return s.back();
    std::size_t i = static_cast<std::size_t>(std::upper_bound(f.begin(), f.end(), frequency) - f.begin());
    double x0 = std::log(f[i - 1]), x1 = std::log(f[i]), x = std::log(frequency);
    if (!(s[i - 1] > 0) || !(s[i] > 0)) return s[i - 1] + (s[i] - s[i - 1]) * (frequency - f[i - 1]) / (f[i] - f[i - 1]);
    double y = std::log(s[i - 1]) + (std::log(s[i]) - std::log(s[i - 1])) * (x - x0) / (x1 - x0);
    return std::exp(y);
}

double integrate(const NoiseTable& table, double from, double to) {
    std::vector<double> points{from};
    for (double f : table.frequency)
        if (f > from && f < to) points.push_back(f);
    points.push_back(to);
    double sum = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        sum += 0.5 * (density_at(table, points[i - 1]) + density_at(table, points[i])) * (points[i] - points[i - 1]);
    return sum;
}

NoiseTable timing_density(const NoiseTable& voltage, double slew) {
    if (!(std::abs(slew) > 0) || !std::isfinite(slew)) throw std::runtime_error("timing_density: no slope");
    return scaled(voltage, 1.0 / (slew * slew));
}

NoiseTable gate_timing(const NoiseTable& input_noise, double input_slew, const NoiseTable& output_noise, double output_slew) {
    auto from_input = timing_density(input_noise, input_slew);
    auto out = timing_density(output_noise, output_slew);
    for (std::size_t i = 0; i < out.frequency.size(); ++i) out.density[i] = std::min(out.density[i], density_at(from_input, out.frequency[i]));
    return out;
}

bool input_sets_timing(const NoiseTable& input_noise, double input_slew, const NoiseTable& output_noise, double output_slew,
                       double frequency) {
    return density_at(timing_density(input_noise, input_slew), frequency) < density_at(timing_density(output_noise, output_slew), frequency);
}

double gain_at(const NoiseTable& output_noise, const NoiseTable& input_noise, double frequency) {
    double in = density_at(input_noise, frequency);
    if (!(in > 0)) throw std::runtime_error("gain_at: no input-referred noise");
    return std::sqrt(density_at(output_noise, frequency) / in);
}

NoiseTable fold_sampled(const NoiseTable& timing, double sample_rate, const std::vector<double>& grid) {
    double nyquist = sample_rate / 2;
    if (grid.empty() || grid.back() > nyquist * (1 + 1e-9)) throw std::runtime_error("fold_sampled: the grid runs past half the sampling rate");
    double above = timing.frequency.back() > nyquist ? integrate(timing, nyquist, timing.frequency.back()) : 0.0;
    double white = 2 * above / sample_rate;
    NoiseTable folded;
    folded.frequency = grid;
    for (double f : grid) folded.density.push_back(density_at(timing, f) + white);
    return folded;
}

double pair_filter(double frequency, double offset) {
    double s = std::sin(M_PI * frequency * offset);
    return 4 * s * s;
}

NoiseTable filtered(const NoiseTable& table, double offset) {
    NoiseTable out = table;
    for (std::size_t i = 0; i < out.frequency.size(); ++i) out.density[i] *= pair_filter(out.frequency[i], offset);
    return out;
}

NoiseTable gated(const NoiseTable& on, double duty, double rate, const std::vector<double>& grid) {
    if (!(duty > 0 && duty < 1)) throw std::runtime_error("gated noise: the duty must lie between 0 and 1");
    if (!(rate > 0)) throw std::runtime_error("gated noise: the rate must be positive");
    if (on.frequency.empty() || on.frequency.back() < 10 * rate / duty)
        throw std::runtime_error("gated noise: the on-state density stops below ten times rate / duty");
    const double pi = 3.141592653589793;
    auto coefficient = [&](long k) {
        if (k == 0) return duty * duty;
        double x = pi * static_cast<double>(k) * duty;
        return duty * duty * std::pow(std::sin(x) / x, 2);
    };
    long harmonics = static_cast<long>(std::ceil(100 / duty));

    NoiseTable out;
    for (double f : grid) {
        if (!(f > 0) || f > rate / 2) throw std::runtime_error("gated noise: the grid must lie in (0, rate / 2]");
        double sum = coefficient(0) * density_at(on, f);
        for (long k = 1; k <= harmonics; ++k) {
            double harmonic = static_cast<double>(k) * rate;
            sum += coefficient(k) * (density_at(on, harmonic - f) + density_at(on, harmonic + f));
        }
        out.frequency.push_back(f);
        out.density.push_back(sum);
    }
    return out;
}

NoiseTable scaled(const NoiseTable& table, double factor) {
    NoiseTable out = table;
    for (double& s : out.density) s *= factor;
    return out;
}

NoiseTable summed(const std::vector<NoiseTable>& tables) {
    if (tables.empty()) throw std::runtime_error("summed: no tables");
    NoiseTable out = tables.front();
    for (std::size_t t = 1; t < tables.size(); ++t)
        for (std::size_t i = 0; i < out.frequency.size(); ++i) out.density[i] += density_at(tables[t], out.frequency[i]);
    return out;
}

std::map<std::string, double> held_inputs(const std::vector<std::string>& gates, const std::string& tag,
                                          const std::map<std::string, double>& figures, double vdd) {
    std::map<std::string, double> held;
    for (const auto& gate : gates) {
        std::string name = "trip_" + tag + "_" + gate;
        auto found = figures.find(name);
        if (found == figures.end()) throw std::runtime_error("no switching point " + name);
        if (!(found->second > 0 && found->second < vdd))
            throw std::runtime_error("switching point " + name + " = " + std::to_string(found->second) + " V lies outside the supply");
        held[gate] = found->second;
    }
    return held;
}

namespace {

constexpr double reference_hz = 100e6;
constexpr double vco_hz = 3.2e9;
constexpr int taps = 8;
constexpr int stages_per_tap = 12;
constexpr int offset_stages = 12;   // Ts in the encoder and Ts' in each decoder
constexpr double noise_from = 1e3, noise_to = 10e9, block_to = 100e6, pump_to = 100e9;
constexpr int per_decade = 10;

// One gate of a path. Its lines name the input {IN}, the output {OUT} and its own nodes {P}.
struct Stage {
    std::string name;
    std::string gate;
    std::string side;             // loads besides the next gate of the chain
    std::string next;             // the next gate, in the held copy and after the chain's last gate
    bool rising = true;           // direction of the timed edge at the output
    std::string probe = "{OUT}";  // the node whose noise and slope are taken
    bool self_biased = false;     // biases itself, so its input is not swept
    std::string latch_load{};     // gate-only loads holding latches, left out of the trip search
    bool timed = true;            // false for a gate that only shapes the next one's input edge
};

std::string replaced(std::string text, const std::string& key, const std::string& value) {
    for (std::size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
        text.replace(at, key.size(), value);
    return text;
}

std::string expand(const std::string& text, const std::string& name, const std::string& in, const std::string& out) {
    return replaced(replaced(replaced(text, "{P}", name), "{IN}", in), "{OUT}", out);
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// devices copied from the IP where a gate is written inline in its cell
const std::string refr_driver =
    "X{P}_p {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62\n"
    "X{P}_n {OUT} {IN} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n";
const std::string flop_output =
    "X{P}_7 {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58\n"
    "X{P}_8 {OUT} vdd {P}_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
    "X{P}_9 {P}_s3 {IN} vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88\n"
    "C{P}_s3 {P}_s3 vss 1f\nC{P}_q {OUT} vss 2f\n";
const std::string div_inverter1 =
    "X{P}_p {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    "X{P}_n {OUT} {IN} vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58\n"
    "C{P}_w {OUT} vss 2f\n";
const std::string div_inverter2 =
    "X{P}_p {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
    "X{P}_n {OUT} {IN} vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58\n";
// one AC-coupled, self-biased low-Vt stage of clkbuf_chain, with its own coupling and feedback
const std::string clock_gain =
    "X{P}_c {IN} {P}_g sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n"
    "X{P}_r {P}_g {OUT} vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5\n"
    "X{P}_p {OUT} {P}_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
    "X{P}_n {OUT} {P}_g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    "C{P}_gw {P}_g vss 2f\nC{P}_w {OUT} vss 2f\n";
const std::string clock_taper =
    "X{P}_p {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.47 as=4.93 pd=17.58 ps=35.16\n"
    "X{P}_n {OUT} {IN} vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
    "C{P}_w {OUT} vss 2f\n";
const std::string clock_driver =
    "X{P}_p {OUT} {IN} vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=6 ad=6.52 as=8.70 pd=46.74 ps=62.32\n"
    "X{P}_n {OUT} {IN} vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.17 as=4.35 pd=15.58 ps=31.16\n";

// ref to refr in bypass, for a rising refr
std::vector<Stage> reference_stages() {
    const std::string inv = "X{P} {IN} {OUT} vdd vss randomizer_inv\n";
    const std::string slow = "X{P} {IN} {OUT} vdd vss randomizer_slow\n";
    Stage driver{"refr_driver", refr_driver, "C{P}_w {OUT} vss 4f\n", "", true};
    driver.latch_load = "X{P}_pfd {OUT} vss {P}_up {P}_upb {P}_dn {P}_dnb {P}_win vdd vss pfd\n";
    return {
        {"ref_in", inv,
         "X{P}_pg {OUT} {P}_pg vdd vss randomizer_inv\nX{P}_rep {OUT} {P}_rep vdd vss randomizer_inv\n"
         "X{P}_ck {OUT} {P}_ck vdd vss randomizer_drive\nC{P}_w {OUT} vss 4f\n",
         "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", false},
        {"ref_buf", inv, "C{P}_w {OUT} vss 6f\n", "X{P}_l {OUT} {P}_l vdd vss randomizer_slow\n", true},
        {"bypass1", slow, "", "X{P}_l {OUT} {P}_l vdd vss randomizer_slow\n", false},
        {"bypass2", slow, "", "X{P}_l {OUT} {P}_l vdd vss randomizer_slow\n", true},
        {"bypass3", slow, "", "X{P}_l {OUT} {P}_l vdd vss randomizer_slow\n", false},
        {"bypass4", slow, "X{P}_dec vss {OUT} vss vdd vdd vss randomizer_tgate\n",
         "X{P}_l {OUT} {P}_l vdd vss vdd vss randomizer_tgate\nX{P}_li {P}_l {P}_li vdd vss randomizer_inv\n", true},
        {"output_mux", "X{P} {IN} {OUT} vdd vss vdd vss randomizer_tgate\n", "X{P}_off vss {OUT} vss vdd vdd vss randomizer_tgate\n",
         "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", true},
        {"output_inv", inv, "", replaced(replaced(refr_driver, "{OUT}", "{P}_l"), "{IN}", "{OUT}"), false},
        driver,
    };
}

// div32's retiming flop and output driver, for a rising div
std::vector<Stage> divider_stages() {
    Stage evaluate{"flop_evaluate", "X{P} {IN} vss {P}_q vdd vss div32_flop\n", "", "", false, "x{P}.b"};
    Stage output{"flop_output", flop_output, "", replaced(replaced(div_inverter1, "{OUT}", "{P}_l"), "{IN}", "{OUT}"), true};
    Stage first{"driver1", div_inverter1, "", "", false};
    first.next = "X{P}_lp {P}_l {OUT} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
                 "X{P}_ln {P}_l {OUT} vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58\n";
    Stage second{"driver2", div_inverter2, "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\nC{P}_w {OUT} vss 30f\n", "", true};
    return {evaluate, output, first, second};
}

// clkbuf's path to clk_p, for a rising clk_p
std::vector<Stage> clock_stages() {
    Stage first{"first", "X{P} {IN} {P}_out vdd vss clkbuf_chain\nX{P}_n vss {P}_outn vdd vss clkbuf_chain\nX{P}_sp {P}_out {P}_outn spine\n",
                "", "", true, "x{P}.first", true};
    Stage second{"second", clock_gain, "", "", false, "{OUT}", true};
    second.next = "X{P}_lc {OUT} {P}_lg sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n"
                  "X{P}_lr {P}_lg {P}_lo vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5\n"
                  "X{P}_lp {P}_lo {P}_lg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
                  "X{P}_ln {P}_lo {P}_lg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
                  "C{P}_lgw {P}_lg vss 2f\nC{P}_lw {P}_lo vss 2f\n";
    Stage third{"third", clock_gain, "", "", true, "{OUT}", true};
    third.next = "X{P}_lp {P}_l {OUT} vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.47 as=4.93 pd=17.58 ps=35.16\n"
                 "X{P}_ln {P}_l {OUT} vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
                 "C{P}_lw {P}_l vss 2f\n";
    Stage fourth{"fourth", clock_taper, "", "", false};
    fourth.next = "X{P}_lp {P}_l {OUT} vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=6 ad=6.52 as=8.70 pd=46.74 ps=62.32\n"
                  "X{P}_ln {P}_l {OUT} vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.17 as=4.35 pd=15.58 ps=31.16\n"
                  "C{P}_lw {P}_l vss 2f\n";
    Stage fifth{"fifth", clock_driver,
                "X{P}_np {P}_on vss vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=6 ad=6.52 as=8.70 pd=46.74 ps=62.32\n"
                "X{P}_sp {OUT} {P}_on spine\n",
                "", true};
    return {first, second, third, fourth, fifth};
}

// The gates that an edge crosses in lock and shares with no edge of the other input. The line,
// the tap gates and the mux carry both pulses, so they are left out here.
const std::string inverter = "X{P} {IN} {OUT} vdd vss randomizer_inv\n";
const std::string starved = "X{P} {IN} {OUT} nbias pbias vdd vss randomizer_stage\n";

Stage untimed(Stage stage) {
    stage.timed = false;
    return stage;
}

std::vector<Stage> timed_only(const std::vector<Stage>& stages) {
    std::vector<Stage> out;
    for (const auto& s : stages)
        if (s.timed) out.push_back(s);
    return out;
}

// ref to the line's entry, for a rising ref
std::vector<Stage> reference_encoder_stages() {
    return {
        {"ref_in", inverter,
         "X{P}_buf {OUT} {P}_buf vdd vss randomizer_inv\nX{P}_rep {OUT} {P}_rep vdd vss randomizer_inv\n"
         "X{P}_ck {OUT} {P}_ck vdd vss randomizer_drive\nC{P}_w {OUT} vss 4f\n",
         "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", false},
        {"pulse_in", inverter, "X{P}_width {OUT} {P}_width nbias pbias vdd vss randomizer_stage\nC{P}_w {OUT} vss 2f\n",
         "X{P}_l {OUT} vdd vdd {P}_l vdd vss randomizer_nand3\n", true},
        {"pulse", "X{P} {IN} vdd vdd {OUT} vdd vss randomizer_nand3\n", "", "X{P}_l {OUT} vdd {P}_l vdd vss randomizer_nand2s\n", false},
        {"entry", "X{P} {IN} vdd {OUT} vdd vss randomizer_nand2s\n", "C{P}_w {OUT} vss 2f\n", "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", true},
    };
}

// div to the line's entry, for a rising div. Two starved stages stand for Ts ahead of the pulse
// cell, whose noise the line's term already holds.
std::vector<Stage> divider_encoder_stages() {
    return {
        {"div_in", inverter, "X{P}_buf {OUT} {P}_buf vdd vss randomizer_inv\nX{P}_spare {OUT} {P}_spare vdd vss randomizer_drive\nC{P}_w {OUT} vss 4f\n",
         "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", false},
        {"offset_in", inverter, "X{P}_load {OUT} {P}_load vdd vss randomizer_inv\nC{P}_w {OUT} vss 4f\n",
         "X{P}_l {OUT} {P}_l nbias pbias vdd vss randomizer_stage\n", true},
        untimed({"offset_a", starved, "", "", false}),
        untimed({"offset_b", starved, "X{P}_width {OUT} {P}_width nbias pbias vdd vss randomizer_stage\n", "", true}),
        {"pulse", "X{P} {IN} vdd vdd {OUT} vdd vss randomizer_nand3\n", "", "X{P}_l vdd {OUT} {P}_l vdd vss randomizer_nand2s\n", false},
        {"entry", "X{P} vdd {IN} {OUT} vdd vss randomizer_nand2s\n", "C{P}_w {OUT} vss 2f\n", "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", true},
    };
}

// One set's mux to refr (first) or divr (second), for a rising output. The chain's input rises at
// 1 ns and falls at 3 ns, so the flop is cleared before 1 ns while its clock is high and takes the
// clock's rise at 3 ns. The flop has no bias point to hold, so it only shapes the edge. For refr,
// two starved stages stand for Ts', whose noise the line's term already holds.
std::vector<Stage> decoder_stages(bool reference, double vdd) {
    std::string v = number(vdd);
    std::string clear = "V{P}_rst {P}_rst 0 PWL(0 " + v + " 0.3n " + v + " 0.33n 0)\nV{P}_rstb {P}_rstb 0 PWL(0 0 0.3n 0 0.33n " + v + ")\n";
    Stage mux{"mux", "X{P} {IN} {OUT} vdd vss randomizer_drive\n", "X{P}_other {OUT} vss {P}_other vdd vss randomizer_nor2\nC{P}_w {OUT} vss 4f\n",
              "", true};
    Stage clock{"clock", "X{P} {IN} vss {OUT} vdd vss randomizer_nor2\n", "C{P}_w {OUT} vss 1f\n", "X{P}_l {OUT} {P}_l vdd vss randomizer_inv\n", false};
    Stage clock_inv{"clock_inv", inverter, "C{P}_w {OUT} vss 2f\n", "", true};
    clock_inv.latch_load = "X{P}_ff vdd {OUT} vss vdd {P}_ff vdd vss randomizer_tspcr\n";
    Stage flop{"flop", "X{P} vdd {IN} {P}_rst {P}_rstb {OUT} vdd vss randomizer_tspcr\n" + clear, "", "", false};
    flop.latch_load = reference ? "X{P}_load {OUT} {P}_load vdd vss randomizer_inv\nC{P}_lw {P}_load vss 1f\n"
                                : "X{P}_kept {OUT} vss vss vdd {P}_kept vdd vss randomizer_tspcr\n";
    Stage flop_inv{"flop_inv", inverter, "", "", true};
    Stage edge{"edge", "X{P} {IN} vdd vdd {OUT} vdd vss randomizer_nand3\n", "C{P}_w {OUT} vss 4f\n",
               "X{P}_l {OUT} vdd {P}_l vdd vss randomizer_nand2\n", false};
    Stage merge{"merge", "X{P} {IN} vdd {OUT} vdd vss randomizer_nand2\n", "C{P}_w {OUT} vss 4f\n",
                "X{P}_l {OUT} {P}_l vdd vss vdd vss randomizer_tgate\nX{P}_li {P}_l {P}_li vdd vss randomizer_inv\n", true};
    auto output = reference_stages();
    std::vector<Stage> stages{untimed(mux), clock, clock_inv, untimed(flop)};
    if (reference) {
        flop_inv.side = "C{P}_w {OUT} vss 4f\n";
        flop_inv.latch_load = "X{P}_d {OUT} vss vss vdd {P}_d vdd vss randomizer_tspcr\n";
        flop_inv.next = "X{P}_l {OUT} {P}_l nbias pbias vdd vss randomizer_stage\n";
        stages.push_back(flop_inv);
        stages.push_back(untimed({"offset_a", starved, "", "", false}));
        stages.push_back(untimed({"offset_b", starved, "X{P}_width {OUT} {P}_width vdd vss randomizer_inv\n", "", true}));
    } else {
        flop_inv.side = "X{P}_width {OUT} {P}_width vdd vss randomizer_inv\nC{P}_w {OUT} vss 2f\n";
        flop_inv.next = "X{P}_l {OUT} vdd vdd {P}_l vdd vss randomizer_nand3\n";
        stages.push_back(flop_inv);
    }
    stages.insert(stages.end(), {edge, merge});
    stages.insert(stages.end(), output.end() - 3, output.end());
    return stages;
}

std::vector<Stage> line_stages(int count) {
    std::vector<Stage> stages;
    for (int i = 1; i <= count; ++i)
        stages.push_back({"line" + std::to_string(i), "X{P} {IN} {OUT} nbias pbias vdd vss randomizer_stage\n", "",
                          "X{P}_l {OUT} {P}_l nbias pbias vdd vss randomizer_stage\n", i % 2 == 0});
    return stages;
}

std::string bias_lines(const std::map<std::string, std::string>& keys) {
    return "* the line's bias at the stored trim code\nXbias " + keys.at("TRIM0") + " " + keys.at("TRIM1") + " " + keys.at("TRIM2") + " " +
           keys.at("TRIM3") + " " + keys.at("TRIM4") + " " + keys.at("TRIM5") + " " + keys.at("COARSE0") + " nbias pbias vdd vss randomizer_bias\n";
}

std::string probe_of(const Stage& stage, const std::string& in, const std::string& out) {
    return lower(expand(stage.probe, stage.name, in, out));
}

// With the PFD's flops in the circuit, ngspice fell back to gmin stepping at every DC point of
// every sweep (over 10 CPU minutes at ff). A latch load draws no DC current, so the switching
// points are found without it and the noise deck then holds every gate at the points found.
std::string trip_deck(const Corner& corner, const std::vector<Stage>& stages, const std::string& bias, const std::string& tag) {
    std::string lines, control;
    std::string half = number(corner.vdd / 2);
    for (const auto& s : stages)
        if (!s.self_biased) control += "let trip_" + tag + "_" + s.name + " = 0\n";
    for (const auto& s : stages) {
        std::string in = "in_" + s.name, out = "out_" + s.name, probe = probe_of(s, in, out);
        lines += "Vin_" + s.name + " " + in + " 0 DC " + half + "\n" + expand(s.gate + s.side + s.next, s.name, in, out) + "\n";
        if (s.self_biased) continue;
        std::string trip = "trip_" + tag + "_" + s.name;
        control += "dc vin_" + s.name + " 0 " + number(corner.vdd) + " 5m\n";
        control += "meas dc coarse_" + s.name + " when v(" + probe + ")=" + half + "\n";
        control += "let lo = coarse_" + s.name + " - 0.01\nlet hi = coarse_" + s.name + " + 0.01\n";
        control += "dc vin_" + s.name + " $&lo $&hi 0.1m\n";
        control += "meas dc fine_" + s.name + " when v(" + probe + ")=" + half + "\n";
        control += "let " + trip + " = fine_" + s.name + "\n";
        control += "alter vin_" + s.name + " dc = $&" + trip + "\ndestroy all\n";
    }
    for (const auto& s : stages)
        if (!s.self_biased) control += "print trip_" + tag + "_" + s.name + "\n";
    std::string text = read_text(corner.root + "/benches/noise/gate_trips.sp");
    return fill_template(text, {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()},
                                {"BIAS", bias}, {"STAGES", lines}, {"CONTROL", control}});
}

std::string noise_deck(const Corner& corner, const std::vector<Stage>& stages, const std::string& bias, const std::string& tag,
                       const std::map<std::string, double>& trips) {
    std::string lines, latches, control;
    std::string half = number(corner.vdd / 2);
    for (const auto& s : stages) {
        std::string in = "in_" + s.name, out = "out_" + s.name;
        std::string level = s.self_biased ? half : number(trips.at(s.name));
        lines += "Vin_" + s.name + " " + in + " 0 DC " + level + " AC 1\n" + expand(s.gate + s.side + s.next, s.name, in, out) + "\n";
        latches += expand(s.latch_load, s.name, in, out);
    }
    // The latch loads go after every gate, as the trip search left them out. Under mismatch each
    // device draws its own sample in netlist order, so any device placed between two gates would
    // shift every later gate's sample away from the one whose switching point was found.
    lines += latches;
    control += "op\n";
    for (const auto& s : stages) {
        std::string probe = probe_of(s, "in_" + s.name, "out_" + s.name);
        control += "let level_" + tag + "_" + s.name + " = v(" + probe + ")\nprint level_" + tag + "_" + s.name + "\n";
    }
    if (!bias.empty()) control += "let " + tag + "_nbias = v(nbias)\nlet " + tag + "_pbias = v(pbias)\nprint " + tag + "_nbias\nprint " + tag + "_pbias\n";
    control += "destroy all\n";
    for (const auto& s : stages) {
        std::string probe = probe_of(s, "in_" + s.name, "out_" + s.name);
        control += "noise v(" + probe + ") vin_" + s.name + " dec " + std::to_string(per_decade) + " " + number(noise_from) + " " +
                   number(noise_to) + "\nsetplot noise1\nwrdata noise_" + s.name + ".txt onoise_spectrum\nwrdata inoise_" + s.name +
                   ".txt inoise_spectrum\ndestroy all\n";
    }
    std::string text = read_text(corner.root + "/benches/noise/gate_noise.sp");
    return fill_template(text, {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()},
                                {"BIAS", bias}, {"STAGES", lines}, {"CONTROL", control}});
}

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    std::string text;
    for (const auto& [t, v] : points) text += (text.empty() ? "" : " ") + number(t) + " " + number(v);
    return text;
}

// An edge's slope at its crossing is taken between 45% and 55% of the supply, because ngspice's
// deriv-when measure failed on some of these edges.
constexpr double slope_span = 0.1;

// Crossings slope_span·vdd apart about `centre`, mid-supply unless given
std::string crossing_measures(const std::string& node, const std::string& name, bool rising, double vdd, const std::string& after,
                              double centre = -1) {
    if (centre < 0) centre = 0.5 * vdd;
    std::string edge = rising ? " rise=1" : " fall=1";
    return "meas tran " + name + "_lo when v(" + node + ")=" + number(centre - slope_span / 2 * vdd) + edge + " td=" + after + "\n" +
           "meas tran " + name + "_hi when v(" + node + ")=" + number(centre + slope_span / 2 * vdd) + edge + " td=" + after + "\n";
}

double crossing_slope(const std::map<std::string, double>& figures, const std::string& name, double vdd, const std::string& folder) {
    double span = figure(figures, name + "_hi", folder) - figure(figures, name + "_lo", folder);
    if (!(std::abs(span) > 0)) throw std::runtime_error(name + ": no time between the edge's crossings in " + folder);
    return slope_span * vdd / std::abs(span);
}

// The chain's input rises at 1 ns and falls at 3 ns, so every gate gives both edges unless a flop
// holds the chain after it. With both_edges false only each gate's timed edge is measured.
std::string edge_deck(const Corner& corner, const std::vector<Stage>& stages, const std::string& bias, double step, const std::string& tag,
                      bool both_edges = true) {
    std::string lines, control, half = number(corner.vdd / 2);
    std::string in = "chain_in";
    control += crossing_measures(in, "rise_" + tag + "_chain_in", true, corner.vdd, "0.5n");
    control += crossing_measures(in, "fall_" + tag + "_chain_in", false, corner.vdd, "0.5n");
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const auto& s = stages[k];
        std::string out = "chain_" + s.name;
        lines += expand(s.gate + s.side + s.latch_load + (k + 1 == stages.size() ? s.next : ""), s.name, in, out) + "\n";
        std::string probe = probe_of(s, in, out);
        if (both_edges || s.rising) control += crossing_measures(probe, "rise_" + tag + "_" + s.name, true, corner.vdd, "0.5n");
        if (both_edges || !s.rising) control += crossing_measures(probe, "fall_" + tag + "_" + s.name, false, corner.vdd, "0.5n");
        control += "meas tran at_" + tag + "_" + s.name + " when v(" + probe + ")=" + half + " cross=1 td=0.5n\n";
        in = out;
    }
    double v = corner.vdd;
    std::string edge = pwl({{0, v}, {1e-9, v}, {1.03e-9, 0}, {3e-9, 0}, {3.03e-9, v}});
    std::string text = read_text(corner.root + "/benches/noise/gate_edges.sp");
    return fill_template(text, {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()}, {"BIAS", bias},
                                {"STAGES", lines}, {"EDGE_PWL", edge}, {"TSTOP", "6n"}, {"STEP", number(step)}, {"CONTROL", control}});
}

// nodes of the divider and clock buffer in tank_edges.sp, with the stage each one times
const std::vector<std::tuple<std::string, std::string, bool>> tank_nodes{
    {"flop_evaluate", "xdiv32.xretime1.b", false}, {"flop_output", "xdiv32.retimed", true},
    {"driver1", "xdiv32.retimed_b", false},        {"driver2", "div", true},
    {"first", "xclkbuf.xpath_p.first", true},      {"second", "xclkbuf.xpath_p.second", false},
    {"third", "xclkbuf.xpath_p.third", true},      {"fourth", "xclkbuf.xpath_p.fourth", false},
    {"fifth", "clk_p", true},
};

}  // namespace

std::string tank_deck(const Corner& corner, const TankDrive& drive, double step) {
    std::string control, half = number(corner.vdd / 2);
    // The tank swings about its own common mode, which lies far below mid-supply, and at the
    // settled swing it never reaches mid-supply plus the span at ff.
    control += crossing_measures("tank_p", "slope_tank_p", true, corner.vdd, "6n", drive.common_mode);
    for (const auto& [name, node, rising] : tank_nodes)
        control += crossing_measures(node, "slope_" + name, rising, corner.vdd, "6n");
    std::string text = read_text(corner.root + "/benches/noise/tank_edges.sp");
    std::map<std::string, std::string> keys{{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()},
                                            {"ROOT", corner.root}, {"TSTOP", "17n"}, {"STEP", number(step)}, {"CONTROL", control}};
    auto drive_keys = tank_drive_keys(drive);
    keys.insert(drive_keys.begin(), drive_keys.end());
    return fill_template(text, keys);
}

namespace {

// A job whose deck needs the figures of an earlier run gives that run's deck as first and
// builds its own deck from the first run's figures.
struct Job {
    std::string name, deck;
    std::string first_name{}, first_deck{};
    std::function<std::string(const std::map<std::string, double>&)> after_first{};
    std::function<std::string()> late_deck{};   // a deck that waits on a figure from outside
};

struct Done {
    std::string folder;
    std::map<std::string, double> figures;
};

std::string make_folder(const std::string& path) {
    ::mkdir(path.c_str(), 0755);
    return path;
}

struct JobRuns {
    std::vector<std::pair<std::string, RunResult>> runs;
    std::string failure;
    double failed_cpu_seconds = 0;
};

JobRuns run_job(const std::string& base, const Job& job) {
    JobRuns out;
    try {
        std::string deck = job.late_deck ? job.late_deck() : job.deck;
        if (!job.first_name.empty()) {
            RunResult first = checked_run(base + "/" + job.first_name, job.first_deck);
            out.runs.push_back({job.first_name, first});
            deck = job.after_first(printed_figures(first.log));
        }
        out.runs.push_back({job.name, checked_run(base + "/" + job.name, deck)});
    } catch (const FailedRun& e) {
        out.failure = e.what();
        out.failed_cpu_seconds = e.cpu_seconds;
    } catch (const std::exception& e) {
        out.failure = e.what();
    }
    return out;
}

double stage_slope(const std::map<std::string, double>& figures, const std::string& tag, const Stage& s, double vdd, const std::string& folder) {
    return crossing_slope(figures, (s.rising ? "rise_" : "fall_") + tag + "_" + s.name, vdd, folder);
}

struct GateNoise {
    NoiseTable input, output;
};

GateNoise gate_noise(const std::string& folder, const std::string& name) {
    return {read_noise_spectrum(folder + "/inoise_" + name + ".txt"), read_noise_spectrum(folder + "/noise_" + name + ".txt")};
}

// Sum over gates of each gate's timing density. A gate's input slope is the slope of the edge
// that drives it in the chain transient.
NoiseTable path_timing(const std::string& folder, const std::vector<Stage>& stages, const std::vector<double>& input_slews,
                       const std::vector<double>& output_slews, const std::string& tag, BlockNoise& result) {
    std::vector<NoiseTable> parts;
    for (std::size_t k = 0; k < stages.size(); ++k) {
        auto noise = gate_noise(folder, stages[k].name);
        std::string gate = tag + "_" + stages[k].name;
        result.figures["gain_" + gate + "_10k"] = gain_at(noise.output, noise.input, 1e4);
        for (auto [f, label] : {std::pair{1e4, "10k"}, std::pair{1e7, "10m"}})
            result.regimes[gate + "_" + label] =
                input_sets_timing(noise.input, input_slews[k], noise.output, output_slews[k], f) ? "input" : "output";
        parts.push_back(gate_timing(noise.input, input_slews[k], noise.output, output_slews[k]));
    }
    return summed(parts);
}

double sigma_ps(const NoiseTable& timing) {
    return std::sqrt(integrate(timing, timing.frequency.front(), timing.frequency.back())) * 1e12;
}

loop::NoiseSource source(const std::string& name, loop::NoiseEntry entry, const NoiseTable& table) {
    loop::NoiseSource s;
    s.name = name;
    s.entry = entry;
    s.frequency = table.frequency;
    s.density = table.density;
    return s;
}

NoiseTable on_grid(const NoiseTable& table, const std::vector<double>& grid) {
    NoiseTable out;
    out.frequency = grid;
    for (double f : grid) out.density.push_back(density_at(table, f));
    return out;
}

}  // namespace

BlockNoise block_noise(const Corner& corner, const std::function<TankDrive()>& tank, bool halving, unsigned parallel) {
    StoredCodes codes = stored_codes(corner.root, corner.name, true);
    std::map<std::string, std::string> keys{{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"STDCELLS", standard_cells()},
                                            {"VCTRL", number(codes.vctrl)}};
    code_bits(keys, "ICP", codes.icp, 5);
    trim_bits(keys, codes.trim);
    std::string bias = bias_lines(keys);
    std::string half = number(corner.vdd / 2);
    constexpr double step = 2e-12;
    const int line_count = 6;

    const std::vector<std::pair<std::string, std::vector<Stage>>> randomized{
        {"reference_encoder", reference_encoder_stages()},
        {"divider_encoder", divider_encoder_stages()},
        {"reference_decoder", decoder_stages(true, corner.vdd)},
        {"divider_decoder", decoder_stages(false, corner.vdd)},
    };
    auto divider = divider_stages();
    auto clock = clock_stages();
    auto line = line_stages(line_count);
    std::vector<Stage> line_held{line.front()};

    std::string spine_include = ".include " + corner.root + "/circuits/spine.spice\n";
    std::map<std::string, std::string> table_keys{{"PER_DECADE", std::to_string(per_decade)}, {"FROM", number(noise_from)},
                                                  {"TO", number(block_to)}};
    auto pump_keys = keys;
    pump_keys.insert(table_keys.begin(), table_keys.end());
    pump_keys["TABLE"] = "pump_on.txt";
    // far past fr / duty, so that the pulses' folding of the white part is summed
    pump_keys["TO"] = number(pump_to);
    auto filter_keys = pump_keys;
    filter_keys["TABLE"] = "filter.txt";
    auto duty_keys = keys;
    double v = corner.vdd;
    duty_keys["EDGE_PWL"] = pwl({{0, v}, {2e-9, v}, {2.03e-9, 0}, {7e-9, 0}, {7.03e-9, v}, {12e-9, v}, {12.03e-9, 0}});
    duty_keys["TSTOP"] = "14n";
    duty_keys["HALF"] = half;

    std::vector<Job> jobs{
        {"pump_on", fill_template(read_text(corner.root + "/benches/noise/pump_on.sp"), pump_keys)},
        {"filter", fill_template(read_text(corner.root + "/benches/noise/filter.sp"),
                                 {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"PER_DECADE", table_keys["PER_DECADE"]},
                                  {"FROM", table_keys["FROM"]}, {"TO", table_keys["TO"]}, {"TABLE", "filter.txt"}})},
    };
    auto with_spine = [&](const std::string& deck) {
        return replaced(deck, ".include " + corner.netlist + "\n", ".include " + corner.netlist + "\n" + spine_include);
    };
    auto held_gates = [&](const std::vector<Stage>& stages, const std::string& bias_text, const std::string& tag, bool spine) {
        Job job{tag + "_noise", "", tag + "_trips", trip_deck(corner, stages, bias_text, tag), {}};
        if (spine) job.first_deck = with_spine(job.first_deck);
        job.after_first = [&corner, stages, bias_text, tag, spine, with_spine](const std::map<std::string, double>& figures) {
            std::vector<std::string> swept;
            for (const auto& s : stages)
                if (!s.self_biased) swept.push_back(s.name);
            auto deck = noise_deck(corner, stages, bias_text, tag, held_inputs(swept, tag, figures, corner.vdd));
            return spine ? with_spine(deck) : deck;
        };
        return job;
    };
    for (const auto& [tag, chain] : randomized) jobs.push_back(held_gates(timed_only(chain), bias, tag, false));
    jobs.push_back(held_gates(divider, "", "divider", false));
    jobs.push_back(held_gates(clock, "", "clock", true));
    jobs.push_back(held_gates(line_held, bias, "line", false));
    auto duty_deck = [&](double at) {
        auto k = duty_keys;
        k["STEP"] = number(at);
        return fill_template(read_text(corner.root + "/benches/noise/pump_duty.sp"), k);
    };
    std::vector<std::pair<std::string, std::function<std::string(double)>>> transients{
        {"reference_encoder_edges", [&](double at) { return edge_deck(corner, randomized[0].second, bias, at, randomized[0].first, false); }},
        {"divider_encoder_edges", [&](double at) { return edge_deck(corner, randomized[1].second, bias, at, randomized[1].first, false); }},
        {"reference_decoder_edges", [&](double at) { return edge_deck(corner, randomized[2].second, bias, at, randomized[2].first, false); }},
        {"divider_decoder_edges", [&](double at) { return edge_deck(corner, randomized[3].second, bias, at, randomized[3].first, false); }},
        {"line_edges", [&](double at) { return edge_deck(corner, line, bias, at, "line"); }},
        {"tank_edges", [&](double at) { return tank_deck(corner, tank(), at); }},
        {"pump_duty", duty_deck},
    };
    // The tank deck is built in its job, because it waits for the settled oscillator point.
    for (const auto& [name, deck] : transients) {
        Job job{name, ""}, half{name + "_half", ""};
        if (name == "tank_edges") {
            job.late_deck = [deck = deck, at = step]() { return deck(at); };
            half.late_deck = [deck = deck, at = step / 2]() { return deck(at); };
        } else {
            job.deck = deck(step);
            half.deck = deck(step / 2);
        }
        jobs.push_back(job);
        if (halving) jobs.push_back(half);
    }

    std::string base = make_folder(corner.dir + "/block-noise");
    for (const auto& job : jobs) {
        make_folder(base + "/" + job.name);
        if (!job.first_name.empty()) make_folder(base + "/" + job.first_name);
    }
    std::vector<JobRuns> outcomes(jobs.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t i = next++; i < jobs.size(); i = next++) outcomes[i] = run_job(base, jobs[i]);
    };
    std::size_t workers = parallel > 0 ? std::min<std::size_t>(parallel, jobs.size()) : jobs.size();
    std::vector<std::future<void>> runs;
    for (std::size_t w = 0; w < workers; ++w) runs.push_back(std::async(std::launch::async, worker));
    for (auto& run : runs) run.get();
    BlockNoise result;
    result.halving = halving;
    std::map<std::string, Done> done;
    std::string failure;
    for (const auto& job : outcomes) {
        for (const auto& [name, run] : job.runs) {
            result.cpu_seconds += run.cpu_seconds;
            result.figures["cpu_" + name + "_s"] = run.cpu_seconds;
            done[name] = {base + "/" + name, printed_figures(run.log)};
        }
        result.cpu_seconds += job.failed_cpu_seconds;
        if (failure.empty()) failure = job.failure;
    }
    if (!failure.empty()) throw std::runtime_error(failure);
    auto& fig = result.figures;

    // pump: the on-state density gated by its pulses in lock
    auto width = [&](const std::string& job, const std::string& name) { return figure(done[job].figures, name, done[job].folder); };
    double up = width("pump_duty", "up_width_s"), dn = width("pump_duty", "dn_width_s");
    if (!(up > 0) || !(dn > 0)) throw std::runtime_error("pump_duty: no pulse width");
    result.pump_duty = 0.5 * (up + dn) * reference_hz;
    fig["pump_up_width_ps"] = up * 1e12;
    fig["pump_dn_width_ps"] = dn * 1e12;
    if (halving) {
        double up_half = width("pump_duty_half", "up_width_s"), dn_half = width("pump_duty_half", "dn_width_s");
        fig["pump_width_halving_change_ps"] = 0.5 * (up_half + dn_half - up - dn) * 1e12;
    }
    fig["pump_dc_current_a"] = figure(done["pump_on"].figures, "pump_dc_a", done["pump_on"].folder);
    result.pump_on = read_noise_spectrum(done["pump_on"].folder + "/pump_on.txt");
    auto sampled_grid = log_grid(noise_from, reference_hz / 2, per_decade);
    auto open_grid = log_grid(noise_from, block_to, per_decade);
    result.sources.push_back(source("pump", loop::NoiseEntry::pump_current, gated(result.pump_on, result.pump_duty, reference_hz, sampled_grid)));

    // filter
    auto filter = read_noise_spectrum(done["filter"].folder + "/filter.txt");
    result.sources.push_back(source("filter_resistor", loop::NoiseEntry::vctrl_voltage, on_grid(filter, open_grid)));

    // gate paths: slopes from the edges run, noise from the held copies
    auto slopes = [&](const std::vector<Stage>& stages, const std::string& tag, const std::string& job) {
        std::vector<double> slews;
        for (const auto& s : stages) {
            double slew = stage_slope(done[job].figures, tag, s, corner.vdd, done[job].folder);
            fig["slope_" + tag + "_" + s.name + "_v_per_ps"] = slew * 1e-12;
            if (halving) {
                double half_step = stage_slope(done[job + "_half"].figures, tag, s, corner.vdd, done[job + "_half"].folder);
                fig["slope_" + tag + "_" + s.name + "_halving_change"] = half_step / slew - 1;
            }
            slews.push_back(slew);
        }
        return slews;
    };
    auto levels = [&](const std::vector<Stage>& stages, const std::string& tag, const std::string& job) {
        for (const auto& s : stages) {
            if (!s.self_biased) fig["trip_" + tag + "_" + s.name + "_v"] = figure(done[tag + "_trips"].figures, "trip_" + tag + "_" + s.name, done[tag + "_trips"].folder);
            fig["level_" + tag + "_" + s.name + "_v"] = figure(done[job].figures, "level_" + tag + "_" + s.name, done[job].folder);
        }
    };

    // Every gate but the first is driven by the gate before it. ref_in inverts, so its input
    // edge is the driver's edge of the other direction.
    auto inputs = [](const std::vector<double>& output_slews, double first) {
        std::vector<double> in{first};
        in.insert(in.end(), output_slews.begin(), output_slews.end() - 1);
        return in;
    };

    // randomized paths: each timed gate on its own, summed per input
    std::map<std::string, std::vector<NoiseTable>> path_parts;
    for (const auto& [tag, chain] : randomized) {
        std::string job = tag + "_edges";
        levels(timed_only(chain), tag, tag + "_noise");
        auto slews = slopes(chain, tag, job);
        double driver_slew = crossing_slope(done[job].figures, (chain.front().rising ? "fall_" : "rise_") + tag + "_chain_in", corner.vdd,
                                            done[job].folder);
        fig["slope_" + tag + "_chain_in_v_per_ps"] = driver_slew * 1e-12;
        auto input_slews = inputs(slews, driver_slew);
        std::string path = tag.substr(0, tag.find('_')) + "_path";
        for (std::size_t k = 0; k < chain.size(); ++k) {
            if (!chain[k].timed) continue;
            auto gate = path_timing(done[tag + "_noise"].folder, {chain[k]}, {input_slews[k]}, {slews[k]}, tag, result);
            result.sigma_ps[tag + "_" + chain[k].name] = sigma_ps(gate);
            path_parts[path].push_back(gate);
        }
    }
    for (const std::string path : {"reference_path", "divider_path"}) {
        auto timing = summed(path_parts.at(path));
        result.sigma_ps[path] = sigma_ps(timing);
        result.sources.push_back(source(path, loop::NoiseEntry::input_time, fold_sampled(timing, reference_hz, sampled_grid)));
    }

    // tank drive, refused below the buffer's need
    TankDrive drive = tank();
    fig["tank_drive_swing_v"] = drive.swing;
    fig["tank_drive_cm_v"] = drive.common_mode;
    fig["tank_drive_ghz"] = drive.frequency * 1e-9;
    const auto& tank_run = done["tank_edges"];
    BufferSwing outputs{figure(tank_run.figures, "buffer_low_p", tank_run.folder), figure(tank_run.figures, "buffer_high_p", tank_run.folder),
                        figure(tank_run.figures, "buffer_low_n", tank_run.folder), figure(tank_run.figures, "buffer_high_n", tank_run.folder)};
    check_buffer_swing(outputs, corner.vdd, drive.swing, tank_run.folder);

    // divider and clock buffer slopes from the tank-driven run
    auto tank_slopes = [&](const std::vector<Stage>& stages) {
        std::vector<double> slews;
        for (const auto& s : stages) {
            double slew = crossing_slope(done["tank_edges"].figures, "slope_" + s.name, corner.vdd, done["tank_edges"].folder);
            fig["slope_tank_" + s.name + "_v_per_ps"] = slew * 1e-12;
            if (halving) {
                double half_step = crossing_slope(done["tank_edges_half"].figures, "slope_" + s.name, corner.vdd, done["tank_edges_half"].folder);
                fig["slope_tank_" + s.name + "_halving_change"] = half_step / slew - 1;
            }
            slews.push_back(slew);
        }
        return slews;
    };
    double tank_slew = crossing_slope(done["tank_edges"].figures, "slope_tank_p", corner.vdd, done["tank_edges"].folder);
    fig["slope_tank_tank_p_v_per_ps"] = tank_slew * 1e-12;
    levels(divider, "divider", "divider_noise");
    auto divider_slews = tank_slopes(divider);
    auto divider_timing = path_timing(done["divider_noise"].folder, divider, inputs(divider_slews, tank_slew), divider_slews, "divider", result);
    result.sigma_ps["divider"] = sigma_ps(divider_timing);
    result.sources.push_back(source("divider", loop::NoiseEntry::input_time, fold_sampled(divider_timing, reference_hz, sampled_grid)));

    // line: one held stage, its slope as the mean of both edges' 1/slew^2 in the middle of the chain
    levels(line_held, "line", "line_noise");
    fig["line_nbias_v"] = figure(done["line_noise"].figures, "line_nbias", done["line_noise"].folder);
    fig["line_pbias_v"] = figure(done["line_noise"].figures, "line_pbias", done["line_noise"].folder);
    const Stage& middle = line[2];
    const auto& edges = done["line_edges"].figures;
    const std::string& edges_folder = done["line_edges"].folder;
    double rise = crossing_slope(edges, "rise_line_" + middle.name, corner.vdd, edges_folder);
    double fall = crossing_slope(edges, "fall_line_" + middle.name, corner.vdd, edges_folder);
    double stage_delay = (figure(edges, "at_line_" + line[4].name, edges_folder) - figure(edges, "at_line_" + middle.name, edges_folder)) / 2;
    if (!(stage_delay > 0)) throw std::runtime_error("line_edges: no stage delay");
    double offset = offset_stages * stage_delay;
    double inverse_slew2 = 0.5 * (1 / (rise * rise) + 1 / (fall * fall));
    fig["line_stage_delay_ps"] = stage_delay * 1e12;
    if (halving) {
        const auto& half_edges = done["line_edges_half"].figures;
        const std::string& half_folder = done["line_edges_half"].folder;
        double delay_half = (figure(half_edges, "at_line_" + line[4].name, half_folder) - figure(half_edges, "at_line_" + middle.name, half_folder)) / 2;
        fig["line_stage_delay_halving_change_ps"] = (delay_half - stage_delay) * 1e12;
    }
    fig["line_rise_slope_v_per_ps"] = rise * 1e-12;
    fig["line_fall_slope_v_per_ps"] = fall * 1e-12;
    fig["line_offset_ps"] = offset * 1e12;
    // A stage's input edge is the stage before it, so both sides see the same mean over the two edges.
    double mean_slew = 1 / std::sqrt(inverse_slew2);
    auto stage_timing = path_timing(done["line_noise"].folder, line_held, {mean_slew}, {mean_slew}, "line", result);
    std::vector<NoiseTable> per_tap;
    double mean_variance = 0;
    for (int k = 0; k < taps; ++k) {
        auto tap = summed({scaled(filtered(stage_timing, offset), stages_per_tap * k), scaled(stage_timing, 2 * offset_stages)});
        double sigma = sigma_ps(tap);
        result.line_tap_sigma_ps.push_back(sigma);
        mean_variance += sigma * sigma / taps;
        per_tap.push_back(fold_sampled(tap, reference_hz, sampled_grid));
    }
    NoiseTable line_mean = scaled(summed(per_tap), 1.0 / taps);
    result.sigma_ps["line"] = std::sqrt(mean_variance);
    result.sources.push_back(source("line", loop::NoiseEntry::input_time, line_mean));

    // clock buffer, per output edge at the oscillator's rate
    levels(clock, "clock", "clock_noise");
    auto clock_slews = tank_slopes(clock);
    auto clock_timing = path_timing(done["clock_noise"].folder, clock, inputs(clock_slews, tank_slew), clock_slews, "clock", result);
    result.sigma_ps["clock_buffer"] = sigma_ps(clock_timing);
    result.sources.push_back(source("clock_buffer", loop::NoiseEntry::output_time, fold_sampled(clock_timing, vco_hz, open_grid)));
    return result;
}

int block_noise_bench(const std::vector<std::string>& options) {
    bool halving = false;
    unsigned parallel = 0;
    for (std::size_t i = 0; i < options.size(); ++i) {
        if (options[i] == "--halving") {
            halving = true;
        } else if (options[i] == "--jobs" && i + 1 < options.size()) {
            int count = std::stoi(options[++i]);
            if (count < 1) throw std::runtime_error("--jobs takes a count of at least 1");
            parallel = static_cast<unsigned>(count);
        } else {
            throw std::runtime_error("block-noise takes only --halving and --jobs N, not " + options[i]);
        }
    }
    Corner corner = corner_from_env();
    StoredCodes codes = stored_codes(corner.root, corner.name, true);
    auto point = std::async(std::launch::async, stored_point, corner, codes.band, codes.vctrl).share();
    BlockNoise noise = block_noise(corner, [point] { return tank_drive(point.get()); }, halving, parallel);
    std::cout << "# divider and buffer driven at the settled point at band " << codes.band << ", " << number(point.get().tank.vctrl)
              << " V\n";
    auto print = [](const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; };
    std::cout << "# estimates from .noise at the bias points and slopes from transients; corner " << corner.name << ", seed " << corner.seed
              << "\n";
    std::cout << "# transients at the " << (noise.halving ? "2 ps step and again at 1 ps" : "2 ps step only, no halving check") << "\n";
    for (const auto& [name, value] : noise.figures) print(name, value);
    for (const auto& [name, regime] : noise.regimes) std::cout << "regime_" << name << " = " << regime << "\n";
    print("pump_duty", noise.pump_duty);
    print("pump_on_density_10k_a2_per_hz", density_at(noise.pump_on, 1e4));
    print("pump_on_density_1m_a2_per_hz", density_at(noise.pump_on, 1e6));
    for (const auto& [name, value] : noise.sigma_ps) print(name + "_sigma_ps", value);
    for (int k = 0; k < static_cast<int>(noise.line_tap_sigma_ps.size()); ++k) print("line_tap" + std::to_string(k) + "_sigma_ps", noise.line_tap_sigma_ps[k]);
    for (const auto& s : noise.sources)
        for (double f : {1e4, 1e5, 1e6, 1e7}) {
            NoiseTable t{s.frequency, s.density};
            char tag[32];
            std::snprintf(tag, sizeof tag, "%gk", f / 1e3);
            print(s.name + "_density_" + tag, density_at(t, f));
        }
    print("block_noise_cpu_s", noise.cpu_seconds);
    return 0;
}

}  // namespace pll
