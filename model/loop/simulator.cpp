#include "simulator.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <optional>
#include <queue>
#include <set>
#include <stdexcept>

#include "logic.hpp"
#include "spectrum.hpp"

namespace pll::loop {

namespace {

constexpr double force_levels[4] = {0, 0.6, 0.9, 1.2};
constexpr double two_pi = 6.283185307179586;

// Five-point Gauss-Legendre on [-1, 1]
constexpr double gauss_nodes[5] = {-0.9061798459386640, -0.5384693101056831, 0, 0.5384693101056831, 0.9061798459386640};
constexpr double gauss_weights[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889, 0.4786286704993665,
                                     0.2369268850561891};

enum class Kind { reference, refr, divr, pfd_reset, record };

struct Event {
    double time;
    long order;
    Kind kind;
    long cycle;
    bool operator>(const Event& other) const {
        return time > other.time || (time == other.time && order > other.order);
    }
};

// Charge on Cp and Cz under a constant current I: the total charge ramps, the difference
// vp - vz relaxes to I R Cz / (Cz + Cp) with tau = R Cz Cp / (Cz + Cp).
struct Filter {
    double R, Cz, Cp;

    void advance(double& vp, double& vz, double current, double dt) const {
        double total = Cz + Cp, tau = R * Cz * Cp / total;
        double charge = Cp * vp + Cz * vz + current * dt;
        double settled = current * R * Cz / total;
        double difference = settled + (vp - vz - settled) * std::exp(-dt / tau);
        vp = (charge + Cz * difference) / total;
        vz = (charge - Cp * difference) / total;
    }

    double tau() const { return R * Cz * Cp / (Cz + Cp); }
};

class Loop {
public:
    Loop(const Parameters& p, const std::vector<BandCurve>& table, Logic* logic, bool every_band = true)
        : p_(p), table_(table), logic_(logic), filter_{p.R, p.Cz, p.Cp}, period_(p.period()) {
        check_parameters(p);

        // A divider edge may leave the line ahead of its reference edge, so both edges take a common
        // insertion delay that keeps every randomized edge after the edge that launched it.
        double least = *std::min_element(p.skews.begin(), p.skews.end()) + std::min(p.odd_offset, p.even_offset);
        insertion_ = std::max(0.0, -least);

        if (!table.empty() && every_band)
            for (int band = 0; band < 8; ++band) vco_frequency(p, table, band, p.lock_vctrl);
    }

    // Fixed-run set-up
    bool randomize = false;
    std::vector<int> taps;
    double fixed_current = 0;

    // Start-up inputs
    std::set<long> lost_cycles, early_cycles;
    std::vector<PhaseStep> reference_steps;
    std::function<void(long, Logic&)> port;

    // Warm start: codes that the logic's outputs do not move, and reference edges in reset
    std::optional<Codes> held_codes;
    long reset_cycles = 0;

    // Supply ripple, and the oscillator's edges kept from edges_from on when edges is set
    double edges_from = 0;
    std::vector<double>* edges = nullptr;
    mutable long evaluations = 0;
    void set_ripple(const Ripple& tone);

    Codes codes;
    LogicOutputs outputs;
    std::vector<CycleRecord> records;

    void start(const StartState& state, long cycles);
    bool step();   // false once the last requested cycle is recorded
    long cycles_recorded() const { return recorded_; }
    void extend(long cycles) { last_cycle_ = cycles - 1; }

private:
    const Parameters& p_;
    const std::vector<BandCurve>& table_;
    Logic* logic_;
    Filter filter_;
    double period_;
    double insertion_ = 0;
    Ripple ripple_;
    double ripple_insertion_ = 0;

    double t_ = 0, vp_ = 0, vz_ = 0, phase_ = 0;
    bool up_ = false, down_ = false, reset_pending_ = false, window_ = false;
    double refr_time_ = 0, divr_time_ = 0, last_divider_ = NAN;
    long pulse_cycle_ = -1, last_reference_ = -1, last_cycle_ = 0, recorded_ = 0, order_ = 0;
    std::vector<int> cycle_taps_;
    std::vector<char> cycle_randomized_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;

    double frequency(double v) const { return vco_frequency(p_, table_, codes.band, std::clamp(v, 0.0, p_.vdd)); }
    bool forced() const { return logic_ && outputs.force_level != 0; }
    bool pump_idle() const { return logic_ && outputs.trim_mode; }
    double up_current() const { return fixed_current > 0 ? fixed_current : p_.icp_per_code * codes.icp; }
    double down_current() const { return up_current() * p_.down_over_up; }
    double pulse_current() const { return (up_ ? up_current() : 0) - (down_ ? down_current() : 0); }
    double current() const { return pulse_current() + p_.offset_current; }

    void schedule(double time, Kind kind, long cycle) { queue_.push({time, order_++, kind, cycle}); }
    double reference_shift(long cycle) const {
        double shift = 0;
        for (const auto& step : reference_steps)
            if (step.cycle <= cycle) shift += step.shift;
        return shift;
    }
    CycleRecord& record(long cycle) {
        if (cycle < 0) throw std::logic_error("loop model: record of a cycle before the first");
        if (static_cast<long>(records.size()) <= cycle) records.resize(cycle + 1);
        return records[cycle];
    }

    bool rippled() const { return ripple_.amplitude != 0; }
    double pushed_cycles(double from, double dt) const;
    double pushed_frequency(double t) const { return rippled() ? ripple_.vco_hz_per_v * ripple_.value(t) : 0; }
    double reference_ripple() const;
    double divider_ripple(long cycle) const;
    void keep_edges(double upto, double limit);

    // VCO cycles gained over dt from the present state, Gauss panels no longer than tau / 2
    double phase_gain(double dt) const;
    void advance(double dt);
    double crossing(double target, double limit) const;
    bool advance_to(double time);

    int tap_of(long cycle) const;
    bool randomized_of(long cycle) const;
    double tap_delay(long cycle) const;
    double divider_extra(long cycle) const;
    void apply_outputs();

    void on_reference(long cycle);
    void on_divider();
    void on_refr(long cycle);
    void on_divr(long cycle);
    void on_reset();
    void on_record(long cycle);
};

void Loop::set_ripple(const Ripple& tone) {
    ripple_ = tone;
    if (!rippled()) return;
    if (!(tone.frequency > 0) || !std::isfinite(tone.frequency) || !std::isfinite(tone.amplitude))
        throw std::runtime_error("loop model: ripple needs a positive frequency and a finite amplitude");

    // Ripple can bring either PFD edge ahead of the edge that launched it, so both take a common
    // insertion delay of the most that ripple can take away.
    ripple_insertion_ = std::fabs(tone.amplitude) * (std::fabs(tone.reference_s_per_v) + std::fabs(tone.divider_s_per_v)) +
                        std::fabs(tone.skew_amplitude);
}

// Pushing integrated in closed form: cos a - cos b = 2 sin((a + b) / 2) sin((b - a) / 2)
double Loop::pushed_cycles(double from, double dt) const {
    if (!rippled() || ripple_.vco_hz_per_v == 0 || dt <= 0) return 0;
    double w = two_pi * ripple_.frequency;
    double middle = w * (from + 0.5 * dt) + ripple_.phase;
    return ripple_.vco_hz_per_v * ripple_.amplitude / w * 2 * std::sin(middle) * std::sin(0.5 * w * dt);
}

double Loop::reference_ripple() const {
    if (!rippled()) return 0;
    return ripple_insertion_ + ripple_.reference_s_per_v * ripple_.value(t_);
}

double Loop::divider_ripple(long cycle) const {
    if (!rippled()) return 0;
    double delay = ripple_insertion_ + ripple_.divider_s_per_v * ripple_.value(t_);
    if (randomized_of(cycle)) {
        double edge = cycle * period_ + reference_shift(cycle);
        delay += ripple_.skew_amplitude * std::sin(two_pi * ripple_.frequency * edge + ripple_.phase);
    }
    return delay;
}

// Keeps the edges at whole phases above the present one, up to upto and short of the divider's
void Loop::keep_edges(double upto, double limit) {
    if (!edges || t_ + limit < edges_from) return;
    for (double m = std::floor(phase_) + 1; m <= upto && m < p_.N; m += 1) {
        double at = t_ + crossing(m - phase_, limit);
        if (at >= edges_from) edges->push_back(at);
    }
}

double Loop::phase_gain(double dt) const {
    if (dt <= 0) return 0;
    if (forced()) return frequency(force_levels[outputs.force_level]) * dt + pushed_cycles(t_, dt);
    int panels = std::max(1, static_cast<int>(std::ceil(dt / (0.5 * filter_.tau()))));
    double width = dt / panels, gain = 0;
    for (int panel = 0; panel < panels; ++panel)
        for (int k = 0; k < 5; ++k) {
            double at = (panel + 0.5 * (1 + gauss_nodes[k])) * width;
            double vp = vp_, vz = vz_;
            filter_.advance(vp, vz, current(), at);
            gain += 0.5 * width * gauss_weights[k] * frequency(vp);
            ++evaluations;
        }
    return gain + pushed_cycles(t_, dt);
}

void Loop::advance(double dt) {
    if (dt <= 0) return;
    if (!forced()) {
        if (pulse_cycle_ >= 0) record(pulse_cycle_).charge += pulse_current() * dt;
        filter_.advance(vp_, vz_, current(), dt);
        // Out of the pump's compliance the current stops, so vctrl stays at the rail
        vp_ = std::clamp(vp_, 0.0, p_.vdd);
    }
    t_ += dt;
}

// Time at which the phase gain reaches target, within (0, limit], by bracketed Newton steps
double Loop::crossing(double target, double limit) const {
    double low = 0, high = limit;
    double x = std::clamp(target / frequency(vp_), 0.0, limit);
    for (int iteration = 0; iteration < 100; ++iteration) {
        double error = phase_gain(x) - target;
        if (error > 0)
            high = x;
        else
            low = x;
        if (high - low < 1e-17) break;
        double vp = vp_, vz = vz_;
        if (!forced()) filter_.advance(vp, vz, current(), x);
        double slope = frequency(forced() ? force_levels[outputs.force_level] : vp) + pushed_frequency(t_ + x);
        double next = x - error / slope;
        if (!(next > low && next < high)) next = 0.5 * (low + high);
        if (std::fabs(next - x) < 1e-18) {
            x = next;
            break;
        }
        x = next;
    }
    return x;
}

// Advances to `time`, or stops at a divider edge before it and returns false
bool Loop::advance_to(double time) {
    double dt = time - t_;
    if (dt < 0) throw std::logic_error("loop model: an event in the past");
    if (forced()) vp_ = vz_ = force_levels[outputs.force_level];
    double gain = phase_gain(dt);
    if (phase_ + gain < p_.N) {
        keep_edges(phase_ + gain, dt);
        advance(dt);
        phase_ += gain;
        return true;
    }
    double at = crossing(p_.N - phase_, dt);
    keep_edges(p_.N, at);
    if (edges && t_ + at >= edges_from) edges->push_back(t_ + at);
    advance(at);
    phase_ = 0;
    on_divider();
    return false;
}

int Loop::tap_of(long cycle) const {
    if (cycle <= last_reference_ && cycle >= 0 && cycle < static_cast<long>(cycle_taps_.size())) return cycle_taps_[cycle];
    if (logic_) return outputs.sel;
    if (taps.empty()) return 0;
    return taps[static_cast<std::size_t>(std::max(cycle, 0L)) % taps.size()];
}

bool Loop::randomized_of(long cycle) const {
    if (cycle <= last_reference_ && cycle >= 0 && cycle < static_cast<long>(cycle_randomized_.size()))
        return cycle_randomized_[cycle];
    return logic_ ? outputs.rnd_en : randomize;
}

double Loop::tap_delay(long cycle) const {
    if (!randomized_of(cycle)) return 0;
    return insertion_ + tap_of(cycle) * p_.span_at(codes.line) / p_.n;
}

double Loop::divider_extra(long cycle) const {
    if (!randomized_of(cycle)) return 0;
    double set_offset = (cycle % 2 != 0) ? p_.odd_offset : p_.even_offset;
    return p_.skews[tap_of(cycle)] + set_offset;
}

void Loop::apply_outputs() {
    outputs = logic_->outputs();
    codes.band = outputs.band;
    codes.icp = outputs.icp;
    codes.line = outputs.line_code;
    if (held_codes) codes = *held_codes;
    if (outputs.force_level != 0) vp_ = vz_ = force_levels[outputs.force_level];
    if (outputs.trim_mode) up_ = down_ = reset_pending_ = false;
}

void Loop::start(const StartState& state, long cycles) {
    last_cycle_ = cycles - 1;
    codes = state.codes;
    vp_ = state.vctrl;
    vz_ = state.vctrl_zero;
    if (logic_) {
        logic_->reset();
        apply_outputs();
    }

    // The phase that puts the first divider edge at phase_error, with the offset current before
    // the first reference edge and the up pulse after it
    double e0 = state.phase_error;
    if (std::fabs(e0) >= 0.5 * period_) throw std::runtime_error("loop model: start error must be under half a period");
    double begin = std::min(0.0, e0) - 0.25 * period_;
    t_ = begin;
    phase_ = 0;
    double needed = 0;
    {
        double vp = vp_, vz = vz_;
        auto gain = [&](double dt, double current) {
            if (dt <= 0) return;
            for (int k = 0; k < 5; ++k) {
                double a = vp, b = vz;
                filter_.advance(a, b, current, 0.5 * dt * (1 + gauss_nodes[k]));
                needed += 0.5 * dt * gauss_weights[k] * frequency(a);
            }
            filter_.advance(vp, vz, current, dt);
        };
        if (forced()) {
            needed = frequency(force_levels[outputs.force_level]) * (e0 - begin);
        } else {
            bool pulse = e0 > 0 && !(logic_ ? outputs.rnd_en : randomize) && !pump_idle();
            gain(std::min(0.0, e0) - begin, p_.offset_current);
            if (e0 > 0) gain(e0, p_.offset_current + (pulse ? up_current() : 0));
        }
        needed += pushed_cycles(begin, e0 - begin);
    }
    phase_ = p_.N - needed;
    if (phase_ < 0) throw std::runtime_error("loop model: start error longer than a divider period");

    schedule(0, Kind::reference, 0);
}

bool Loop::step() {
    if (recorded_ > last_cycle_) return false;
    Event next = queue_.top();
    if (!advance_to(next.time)) return true;
    queue_.pop();
    switch (next.kind) {
        case Kind::reference: on_reference(next.cycle); break;
        case Kind::refr: on_refr(next.cycle); break;
        case Kind::divr: on_divr(next.cycle); break;
        case Kind::pfd_reset: on_reset(); break;
        case Kind::record: on_record(next.cycle); break;
    }
    return recorded_ <= last_cycle_;
}

void Loop::on_reference(long cycle) {
    int tap = tap_of(cycle);
    bool randomized = randomized_of(cycle);
    bool idle = pump_idle();
    last_reference_ = cycle;
    cycle_taps_.push_back(tap);
    cycle_randomized_.push_back(randomized);

    auto& entry = record(cycle);
    entry.time = t_;
    entry.vctrl = vp_;
    entry.tap = tap;
    entry.randomized = randomized;
    entry.band = codes.band;
    entry.icp = codes.icp;
    entry.trim = codes.line;

    if (logic_) {
        LogicInputs inputs;
        inputs.win = window_;
        inputs.bb = p_.span_at(codes.line) > period_;
        inputs.lost = lost_cycles.count(cycle) > 0;
        inputs.early = early_cycles.count(cycle) > 0;
        entry.lock = outputs.lock;
        entry.state = outputs.state;
        if (reset_cycles > 0) logic_->hold_reset(cycle < reset_cycles);
        if (port) port(cycle, *logic_);
        logic_->clock(inputs);
        apply_outputs();
    }

    if (!idle) schedule(t_ + tap_delay(cycle) + reference_ripple(), Kind::refr, cycle);
    schedule(t_ + 0.5 * period_, Kind::record, cycle);
    schedule((cycle + 1) * period_ + reference_shift(cycle + 1), Kind::reference, cycle + 1);
}

void Loop::on_divider() {
    last_divider_ = t_;
    long cycle = std::lround((t_ - reference_shift(last_reference_)) / period_);
    if (logic_) {
        logic_->divider_edge();
        apply_outputs();
    }
    if (!pump_idle()) schedule(t_ + tap_delay(cycle) + divider_extra(cycle) + divider_ripple(cycle), Kind::divr, cycle);
}

void Loop::on_refr(long cycle) {
    if (up_ || pump_idle()) return;
    if (!down_) pulse_cycle_ = cycle;
    up_ = true;
    refr_time_ = t_;
    if (down_ && !reset_pending_) {
        reset_pending_ = true;
        schedule(t_ + p_.reset_delay, Kind::pfd_reset, cycle);
    }
}

void Loop::on_divr(long cycle) {
    if (down_ || pump_idle()) return;
    if (!up_) pulse_cycle_ = cycle;
    down_ = true;
    divr_time_ = t_;
    if (up_ && !reset_pending_) {
        reset_pending_ = true;
        schedule(t_ + p_.reset_delay, Kind::pfd_reset, cycle);
    }
}

void Loop::on_reset() {
    if (!reset_pending_) return;
    up_ = down_ = reset_pending_ = false;
    pulse_cycle_ = -1;
    window_ = std::fabs(divr_time_ - refr_time_) <= p_.window;
}

void Loop::on_record(long cycle) {
    auto& entry = record(cycle);
    if (std::isnan(last_divider_)) {
        entry.error = NAN;
    } else {
        double error = last_divider_ - entry.time;
        entry.error = error - period_ * std::round(error / period_);
    }
    entry.window = window_;
    recorded_ = cycle + 1;
}

}  // namespace

double Ripple::value(double t) const { return amplitude * std::sin(two_pi * frequency * t + phase); }

double vco_frequency(const Parameters& p, const std::vector<BandCurve>& table, int band, double v) {
    double f = 0;
    if (table.empty()) {
        f = p.N * p.fr + p.kvco * (v - p.lock_vctrl);
    } else {
        const BandCurve* curve = nullptr;
        for (const auto& entry : table)
            if (entry.band == band) curve = &entry;
        if (!curve) throw std::runtime_error("loop model: the tuning table has no band " + std::to_string(band));
        const auto& x = curve->vctrl;
        const auto& y = curve->frequency;
        if (x.size() < 2 || x.size() != y.size()) throw std::runtime_error("loop model: band curve too short or unequal");
        std::size_t upper = 1;
        while (upper + 1 < x.size() && x[upper] < v) ++upper;
        if (!(x[upper] > x[upper - 1])) throw std::runtime_error("loop model: band curve vctrl does not rise");
        f = y[upper - 1] + (v - x[upper - 1]) * (y[upper] - y[upper - 1]) / (x[upper] - x[upper - 1]);
    }
    // Far outside a table the extrapolated line could stop the oscillator, which the model cannot run
    return std::max(f, 0.05 * p.N * p.fr);
}

double vco_gain(const Parameters& p, const std::vector<BandCurve>& table, int band, double v) {
    const double half = 5e-3;
    return (vco_frequency(p, table, band, v + half) - vco_frequency(p, table, band, v - half)) / (2 * half);
}

Parameters locked_parameters(const Parameters& p, const std::vector<BandCurve>& table, const StartupResult& result) {
    if (!result.locked) throw std::runtime_error("loop model: the start-up did not lock");
    Parameters locked = p;
    locked.icp = p.icp_per_code * result.codes.icp;
    locked.kvco = vco_gain(p, table, result.codes.band, result.vctrl);
    check_parameters(locked);
    return locked;
}

std::vector<CycleRecord> run_fixed(const Parameters& p, const std::vector<BandCurve>& table, const FixedRun& run) {
    if (run.cycles < 1) throw std::runtime_error("loop model: no cycles to run");
    Loop loop(p, table, nullptr);
    loop.randomize = run.randomize;
    loop.taps = run.taps.empty() ? prbs_taps(run.seed, 127) : run.taps;
    for (int tap : loop.taps)
        if (tap < 0 || tap >= p.n) throw std::runtime_error("loop model: tap outside 0 to n - 1");
    loop.fixed_current = run.pump_current;
    loop.start(run.start, run.cycles);
    while (loop.step()) {
    }
    loop.records.resize(run.cycles);
    return loop.records;
}

RippleResult run_ripple(const Parameters& p, const std::vector<BandCurve>& table, const RippleRun& run) {
    const auto& fixed = run.fixed;
    if (fixed.cycles < 1) throw std::runtime_error("loop model: no cycles to run");
    if (run.edges_from < 0 || run.edges_from >= fixed.cycles)
        throw std::runtime_error("loop model: edges must be kept from a cycle of the run");
    Loop loop(p, table, nullptr);
    loop.randomize = fixed.randomize;
    loop.taps = fixed.taps.empty() ? prbs_taps(fixed.seed, 127) : fixed.taps;
    for (int tap : loop.taps)
        if (tap < 0 || tap >= p.n) throw std::runtime_error("loop model: tap outside 0 to n - 1");
    loop.fixed_current = fixed.pump_current;
    loop.set_ripple(run.ripple);

    RippleResult result;
    loop.edges = &result.edges;
    loop.edges_from = run.edges_from * p.period();
    loop.start(fixed.start, fixed.cycles);
    while (loop.step()) {
    }
    loop.records.resize(fixed.cycles);
    result.cycles = loop.records;
    result.evaluations = loop.evaluations;
    return result;
}

StartupResult run_startup(const Parameters& p, const std::vector<BandCurve>& table, const StartupRun& run) {
    if (table.empty()) throw std::runtime_error("loop model: the logic's start-up needs a tuning table");
    if (p.n != 8) throw std::runtime_error("loop model: the logic selects one of 8 taps, so n must be 8");
    Logic logic;
    Loop loop(p, table, &logic);
    loop.lost_cycles.insert(run.lost_cycles.begin(), run.lost_cycles.end());
    loop.early_cycles.insert(run.early_cycles.begin(), run.early_cycles.end());
    for (const auto& step : run.reference_steps)
        if (step.cycle < 1 || std::fabs(step.shift) >= 0.5 * p.period())
            throw std::runtime_error("loop model: a reference step must come after cycle 0 and be under half a period");
    loop.reference_steps = run.reference_steps;
    loop.port = run.port;
    loop.start(run.start, run.max_cycles);

    StartupResult result;
    while (loop.step()) {
        long done = loop.cycles_recorded();
        if (result.lock_cycle < 0 && done > 0) {
            const auto& last = loop.records[done - 1];
            if (last.lock && last.randomized) {
                result.lock_cycle = done - 1;
                loop.extend(std::min(run.max_cycles, done + run.cycles_after_lock));
            }
        }
    }
    loop.records.resize(loop.cycles_recorded());
    result.cycles = loop.records;
    result.locked = result.lock_cycle >= 0 && result.cycles.back().lock && result.cycles.back().randomized;
    result.codes = loop.codes;
    result.band_fail = loop.outputs.band_fail;
    result.trim_fail = loop.outputs.trim_fail;
    if (result.lock_cycle >= 0 && result.lock_cycle + 1 < static_cast<long>(result.cycles.size())) {
        double sum = 0;
        for (std::size_t i = result.lock_cycle + 1; i < result.cycles.size(); ++i) sum += result.cycles[i].vctrl;
        result.vctrl = sum / static_cast<double>(result.cycles.size() - result.lock_cycle - 1);
    } else {
        result.vctrl = result.cycles.back().vctrl;
    }
    return result;
}

WarmStartResult run_warm_start(const Parameters& p, const std::vector<BandCurve>& table, const WarmStartRun& run) {
    if (table.empty()) throw std::runtime_error("loop model: the warm start needs a tuning table");
    if (p.n != 8) throw std::runtime_error("loop model: the logic selects one of 8 taps, so n must be 8");
    if (run.cycles < 1) throw std::runtime_error("loop model: no cycles to run");
    if (run.reset_cycles < 0) throw std::runtime_error("loop model: a negative count of reset cycles");
    const auto& codes = run.start.codes;
    if (codes.band < 0 || codes.band > 7 || codes.icp < 0 || codes.icp > 31 || codes.line < 0 || codes.line > 127)
        throw std::runtime_error("loop model: warm-start codes outside the logic's registers");
    vco_frequency(p, table, codes.band, p.lock_vctrl);

    Logic logic;
    logic.set_warm_start(true);
    logic.queue_write(register_codes, (codes.icp << 3) | codes.band);
    logic.queue_write(register_trim, codes.line);
    logic.queue_write(register_control, control_rnd_allow | control_track | control_band_override | control_icp_override |
                                       control_trim_override);

    Loop loop(p, table, &logic, false);
    loop.held_codes = codes;
    loop.reset_cycles = run.reset_cycles;
    loop.start(run.start, run.cycles);
    while (loop.step()) {
    }
    loop.records.resize(run.cycles);

    WarmStartResult result;
    result.cycles = loop.records;
    for (std::size_t k = 1; k < result.cycles.size(); ++k)
        if (result.cycles[k].randomized) {
            result.randomizer_on = static_cast<long>(k) - 1;
            break;
        }
    result.logic_codes.band = loop.outputs.band;
    result.logic_codes.icp = loop.outputs.icp;
    result.logic_codes.line = loop.outputs.line_code;
    return result;
}

}  // namespace pll::loop
