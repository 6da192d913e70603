#include "supply.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "linear.hpp"

namespace pll::loop {

namespace {

constexpr double pi = 3.141592653589793;
constexpr long prbs_period = 127;
constexpr long longest_run = 100000;

double parse_number(const std::string& token, const std::string& where) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + token + "' is not a number");
    return value;
}

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

double randomizer_skew_pp(const std::vector<RipplePoint>& points, double frequency) {
    if (points.empty()) return 0;
    if (frequency <= points.front().frequency) return points.front().skew_pp;
    if (frequency >= points.back().frequency) return points.back().skew_pp;
    std::size_t upper = 1;
    while (points[upper].frequency < frequency) ++upper;
    const auto& a = points[upper - 1];
    const auto& b = points[upper];
    return a.skew_pp + (frequency - a.frequency) * (b.skew_pp - a.skew_pp) / (b.frequency - a.frequency);
}

LockPoint linear_lock(const Parameters& p, double fr) {
    LockPoint lock;
    lock.parameters = p;
    lock.parameters.fr = fr;
    check_parameters(lock.parameters);
    lock.start.vctrl = lock.start.vctrl_zero = p.lock_vctrl;
    lock.start.phase_error = 0;
    lock.pump_current = p.icp;
    return lock;
}

long settle_cycles(const Parameters& p) {
    StepResponse response(p, 1, loop_delay(p));
    double slowest = INFINITY;
    for (auto pole : response.poles()) slowest = std::min(slowest, -pole.real());
    double cycles = std::ceil(12 / slowest * p.fr);
    if (!(cycles >= 1) || cycles > longest_run) throw std::runtime_error("supply jitter: the loop settles too slowly to run");
    return static_cast<long>(cycles);
}

long read_cycles(const Parameters& p, double frequency) {
    if (!(frequency > 0) || !std::isfinite(frequency)) throw std::runtime_error("supply jitter: ripple frequency must be positive");
    double alias = std::fabs(frequency - p.fr * std::round(frequency / p.fr));
    double needed = alias > 0 ? 2 * p.fr / alias : 1;
    if (needed > longest_run) throw std::runtime_error("supply jitter: the ripple's alias is too slow to read");
    return prbs_period * static_cast<long>(std::ceil(needed / prbs_period));
}

SupplyPoint supply_tie(const LockPoint& lock, const SupplySensitivities& s, double frequency, double phase) {
    check_sensitivities(s);
    const auto& p = lock.parameters;
    long settle = settle_cycles(p), read = read_cycles(p, frequency);

    RippleRun run;
    run.fixed.start = lock.start;
    run.fixed.cycles = settle + read + 1;   // a run ends half a period into its last cycle
    run.fixed.randomize = true;
    run.fixed.pump_current = lock.pump_current;
    run.ripple.amplitude = s.ripple_pp / 2;
    run.ripple.frequency = frequency;
    run.ripple.phase = phase;
    run.ripple.vco_hz_per_v = s.vco_hz_per_v;
    run.ripple.reference_s_per_v = s.reference_s_per_v;
    run.ripple.divider_s_per_v = s.divider_s_per_v;
    // The randomizer bench gives the skew's size and not its phase, so we take the sign that adds
    // it to the residual of the reference path over the divider's.
    double residual = s.reference_s_per_v - s.divider_s_per_v;
    run.ripple.skew_amplitude = (residual >= 0 ? -0.5 : 0.5) * randomizer_skew_pp(s.randomizer, frequency);
    run.edges_from = settle;
    auto result = run_ripple(p, lock.table, run);

    // Edges of the read window against an ideal clock through its first edge
    double end = static_cast<double>(settle + read) * p.period();
    double output_period = p.period() / p.N;
    std::vector<double> edges;
    for (double edge : result.edges)
        if (edge < end) edges.push_back(edge);
    long expected = read * p.N;
    if (std::labs(static_cast<long>(edges.size()) - expected) > 1)
        throw std::runtime_error("supply jitter: " + std::to_string(edges.size()) + " output edges where " +
                                 std::to_string(expected) + " were due, so the loop did not hold lock");

    double low = INFINITY, high = -INFINITY;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        double output = edges[k] + s.buffer_s_per_v * run.ripple.value(edges[k]);
        double error = output - (edges[0] + static_cast<double>(k) * output_period);
        low = std::min(low, error);
        high = std::max(high, error);
    }

    SupplyPoint point;
    point.reference = p.fr;
    point.frequency = frequency;
    point.phase = phase;
    point.jitter_pp = high - low;
    point.cycles = run.fixed.cycles;
    point.evaluations = result.evaluations;
    if (!std::isfinite(point.jitter_pp)) throw std::runtime_error("supply jitter: the TIE is not finite");
    return point;
}

SupplyPoint supply_point(const LockPoint& lock, const SupplySensitivities& s, double frequency) {
    auto at_zero = supply_tie(lock, s, frequency, 0);
    auto at_quarter = supply_tie(lock, s, frequency, pi / 2);
    auto point = at_quarter.jitter_pp > at_zero.jitter_pp ? at_quarter : at_zero;
    point.cycles = at_zero.cycles + at_quarter.cycles;
    point.evaluations = at_zero.evaluations + at_quarter.evaluations;
    return point;
}

SupplyPoint worst_point(const std::vector<SupplyPoint>& points) {
    if (points.empty()) throw std::runtime_error("supply jitter: no points to pick from");
    std::size_t worst = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (!std::isfinite(points[i].jitter_pp)) throw std::runtime_error("supply jitter: a point's figure is not finite");
        if (points[i].jitter_pp > points[worst].jitter_pp) worst = i;
    }
    return points[worst];
}

std::vector<double> sweep_frequencies() {
    std::vector<double> frequencies;
    for (int step = 1; step <= 9; ++step) frequencies.push_back(step * 10e6);
    frequencies.push_back(99e6);
    frequencies.push_back(100e6);
    return frequencies;
}

double peak_alias_frequency(const Parameters& p) {
    double peak = linear_figures(p).peak_frequency;
    return std::min(p.fr - (peak > 0 ? peak : 1e6), ripple_highest);
}

SupplySweep supply_sweep(const LockPoint& at_100, const LockPoint& at_97p5, const LockPoint& at_102p5,
                         const SupplySensitivities& s) {
    check_sensitivities(s);
    SupplySweep sweep;
    for (double frequency : sweep_frequencies()) sweep.points.push_back(supply_point(at_100, s, frequency));
    for (const auto* lock : {&at_97p5, &at_102p5}) {
        sweep.points.push_back(supply_point(*lock, s, peak_alias_frequency(lock->parameters)));
        sweep.points.back().peak_alias = true;
    }

    // The top of the range is run at the 102.5 MHz reference too, because that reference's alias
    // falls above 100 MHz.
    sweep.points.push_back(supply_point(at_102p5, s, ripple_highest));
    for (const auto& point : sweep.points) {
        sweep.cycles += point.cycles;
        sweep.evaluations += point.evaluations;
    }
    sweep.worst = worst_point(sweep.points);
    return sweep;
}

SupplySweep supply_sweep(const Parameters& p, const SupplySensitivities& s) {
    return supply_sweep(linear_lock(p, 100e6), linear_lock(p, 97.5e6), linear_lock(p, 102.5e6), s);
}

void check_sensitivities(const SupplySensitivities& s) {
    for (double value : {s.ripple_pp, s.vco_hz_per_v, s.reference_s_per_v, s.divider_s_per_v, s.buffer_s_per_v})
        if (!std::isfinite(value)) throw std::runtime_error("sensitivities: a value is not finite");
    if (s.ripple_pp < 0) throw std::runtime_error("sensitivities: ripple_pp must not be negative");
    for (std::size_t i = 0; i < s.randomizer.size(); ++i) {
        const auto& point = s.randomizer[i];
        if (!(point.frequency > 0) || !std::isfinite(point.frequency) || !(point.skew_pp >= 0) || !std::isfinite(point.skew_pp))
            throw std::runtime_error("sensitivities: a randomizer point needs a positive frequency and a skew of at least 0");
        if (i > 0 && !(point.frequency > s.randomizer[i - 1].frequency))
            throw std::runtime_error("sensitivities: randomizer frequencies must rise");
    }
}

SupplySensitivities parse_sensitivities(std::istream& input, const std::string& source) {
    SupplySensitivities s;
    std::map<std::string, double*> scalars = {
        {"ripple_pp", &s.ripple_pp},
        {"vco_hz_per_v", &s.vco_hz_per_v},
        {"reference_s_per_v", &s.reference_s_per_v},
        {"divider_s_per_v", &s.divider_s_per_v},
        {"buffer_s_per_v", &s.buffer_s_per_v},
    };

    std::set<std::string> seen;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;

        auto equals = line.find('=');
        if (equals == std::string::npos) throw std::runtime_error(where + ": expected name = value");
        std::string name = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (name.empty()) throw std::runtime_error(where + ": no name before '='");
        if (!seen.insert(name).second) throw std::runtime_error(where + ": " + name + " given twice");

        std::istringstream tokens(value);
        std::vector<double> values;
        std::string token;
        while (tokens >> token) values.push_back(parse_number(token, where));
        if (values.empty()) throw std::runtime_error(where + ": " + name + " has no value");

        if (name == "randomizer") {
            if (values.size() % 2 != 0)
                throw std::runtime_error(where + ": randomizer takes pairs of frequency and skew_pp");
            for (std::size_t i = 0; i < values.size(); i += 2) s.randomizer.push_back({values[i], values[i + 1]});
            continue;
        }
        auto found = scalars.find(name);
        if (found == scalars.end()) throw std::runtime_error(where + ": unknown sensitivity " + name);
        if (values.size() != 1) throw std::runtime_error(where + ": " + name + " takes one value");
        *found->second = values[0];
    }
    if (input.bad()) throw std::runtime_error(source + ": read error");

    for (const auto& name : {"ripple_pp", "vco_hz_per_v", "reference_s_per_v", "divider_s_per_v", "buffer_s_per_v", "randomizer"})
        if (!seen.count(name)) throw std::runtime_error(source + ": sensitivity " + std::string(name) + " is missing");
    try {
        check_sensitivities(s);
    } catch (const std::exception& error) {
        throw std::runtime_error(source + ": " + error.what());
    }
    return s;
}

SupplySensitivities read_sensitivities(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open sensitivities file " + path);
    return parse_sensitivities(input, path);
}

}  // namespace pll::loop
