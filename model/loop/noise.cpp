#include "noise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "linear.hpp"

namespace pll::loop {

namespace {

constexpr double two_pi = 6.283185307179586;

// Simpson panels a decade of the integration grid
constexpr int panels_per_decade = 200;

bool positive(double value) { return value > 0 && std::isfinite(value); }

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

double parse_number(const std::string& token, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + token + "' is not a number");
    return value;
}

NoiseEntry parse_entry(const std::string& token, const std::string& where) {
    if (token == "input_time") return NoiseEntry::input_time;
    if (token == "pump_current") return NoiseEntry::pump_current;
    if (token == "vctrl_voltage") return NoiseEntry::vctrl_voltage;
    if (token == "vco_phase") return NoiseEntry::vco_phase;
    if (token == "output_time") return NoiseEntry::output_time;
    throw std::runtime_error(where + ": unknown entry '" + token + "'");
}

}  // namespace

void check_source(const NoiseSource& source) {
    const std::string name = source.name.empty() ? std::string("unnamed source") : source.name;
    if (source.frequency.size() != source.density.size())
        throw std::runtime_error(name + ": " + std::to_string(source.frequency.size()) + " frequencies for " +
                                 std::to_string(source.density.size()) + " densities");
    if (source.frequency.size() < 2) throw std::runtime_error(name + ": fewer than two points");
    for (std::size_t i = 0; i < source.frequency.size(); ++i) {
        if (!positive(source.frequency[i]))
            throw std::runtime_error(name + ": frequency " + format(source.frequency[i]) + " is not positive and finite");
        if (!positive(source.density[i]))
            throw std::runtime_error(name + ": density " + format(source.density[i]) + " at " +
                                     format(source.frequency[i]) + " Hz is not positive and finite");
        if (i > 0 && !(source.frequency[i] > source.frequency[i - 1]))
            throw std::runtime_error(name + ": frequency " + format(source.frequency[i]) + " does not follow " +
                                     format(source.frequency[i - 1]) + " upwards");
    }
}

void check_source(const NoiseSource& source, double low, double high) {
    check_source(source);
    const std::string name = source.name.empty() ? std::string("unnamed source") : source.name;
    if (source.frequency.front() > low || source.frequency.back() < high)
        throw std::runtime_error(name + ": grid of " + format(source.frequency.front()) + " to " +
                                 format(source.frequency.back()) + " Hz does not cover " + format(low) + " to " +
                                 format(high) + " Hz");
}

double source_density(const NoiseSource& source, double f) {
    const auto& x = source.frequency;
    if (x.size() < 2 || x.size() != source.density.size() || !(f >= x.front() && f <= x.back()))
        throw std::runtime_error(source.name + ": no density at " + format(f) + " Hz");
    std::size_t k = std::upper_bound(x.begin(), x.end(), f) - x.begin();
    k = std::clamp<std::size_t>(k, 1, x.size() - 1);
    double fraction = std::log(f / x[k - 1]) / std::log(x[k] / x[k - 1]);
    return source.density[k - 1] * std::pow(source.density[k] / source.density[k - 1], fraction);
}

double output_density(const Parameters& p, NoiseEntry entry, double density, double f, double delay) {
    if (!positive(f)) throw std::runtime_error("output density: frequency " + format(f) + " is not positive");
    double f_vco = p.N * p.fr;
    auto g = open_loop(p, f, delay);
    double reference = std::norm(g / (1.0 + g));   // |H|^2, 1 in band
    double error = 1 / std::norm(1.0 + g);          // |1/(1 + G)|^2, high-pass on the oscillator

    switch (entry) {
    case NoiseEntry::input_time:
        return reference * density;
    case NoiseEntry::pump_current: {
        // A timing error dt at the PFD gives Icp dt fr on average
        double gain = p.icp * p.fr;
        return reference * density / (gain * gain);
    }
    case NoiseEntry::vctrl_voltage: {
        // v moves the frequency by Kvco v, the phase by Kvco v / jf and the edge by that over 2 pi f_vco
        double gain = p.kvco / (two_pi * f * f_vco);
        return density * gain * gain * error;
    }
    case NoiseEntry::vco_phase:
        return density / (two_pi * f_vco * two_pi * f_vco) * error;
    case NoiseEntry::output_time:
        return density;
    }
    throw std::runtime_error("output density: unknown entry");
}

double output_density(const Parameters& p, NoiseEntry entry, double density, double f) {
    return output_density(p, entry, density, f, loop_delay(p));
}

JitterEstimate integrated_jitter(const Parameters& p, const std::vector<NoiseSource>& sources, double low, double high) {
    check_parameters(p);
    if (!positive(low) || !(high > low) || !std::isfinite(high))
        throw std::runtime_error("integrated jitter: band " + format(low) + " to " + format(high) + " Hz is empty");
    if (sources.empty()) throw std::runtime_error("integrated jitter: no sources");
    double delay = loop_delay(p);

    JitterEstimate estimate;
    double variance_sum = 0;
    for (const auto& source : sources) {
        check_source(source, low, high);

        // Breakpoints at the source's own points, so each panel sees one power law of the source
        std::vector<double> breaks{std::log(low)};
        for (double f : source.frequency)
            if (f > low && f < high) breaks.push_back(std::log(f));
        breaks.push_back(std::log(high));

        // Simpson over u = ln f of S_out(f) f
        auto integrand = [&](double u) {
            double f = std::clamp(std::exp(u), low, high);
            return output_density(p, source.entry, source_density(source, f), f, delay) * f;
        };
        double variance = 0;
        for (std::size_t i = 1; i < breaks.size(); ++i) {
            double a = breaks[i - 1], b = breaks[i];
            int panels = std::max(2, static_cast<int>(std::ceil(panels_per_decade * (b - a) / std::log(10.0))));
            panels += panels % 2;
            double h = (b - a) / panels;
            double sum = integrand(a) + integrand(b);
            for (int k = 1; k < panels; ++k) sum += (k % 2 ? 4 : 2) * integrand(a + k * h);
            variance += sum * h / 3;
        }
        if (!(variance >= 0) || !std::isfinite(variance))
            throw std::runtime_error(source.name + ": the integrated variance is not finite");
        estimate.sources.push_back({source.name, std::sqrt(variance)});
        variance_sum += variance;
    }
    estimate.total = std::sqrt(variance_sum);
    return estimate;
}

NoiseSource white_input_timing(const std::string& name, double sigma, double fr, double low) {
    if (!positive(sigma)) throw std::runtime_error(name + ": per-cycle rms " + format(sigma) + " is not positive and finite");
    if (!positive(fr) || !positive(low) || !(low < fr / 2))
        throw std::runtime_error(name + ": no band from " + format(low) + " Hz to fr/2 for fr = " + format(fr));
    double density = 2 * sigma * sigma / fr;
    return {name, NoiseEntry::input_time, {low, fr / 2}, {density, density}};
}

TapSkew tap_skew_source(const std::string& name, const std::vector<double>& odd_skews,
                        const std::vector<double>& even_skews, double fr, double low) {
    if (odd_skews.size() < 2 || odd_skews.size() != even_skews.size())
        throw std::runtime_error(name + ": needs the same number of skews, at least two, in each set");
    auto mean_of = [&](const std::vector<double>& skews) {
        double sum = 0;
        for (double skew : skews) {
            if (!std::isfinite(skew)) throw std::runtime_error(name + ": a skew is not finite");
            sum += skew;
        }
        return sum / skews.size();
    };
    double odd_mean = mean_of(odd_skews), even_mean = mean_of(even_skews);

    // The set offset is a line at fr/2 and the mean a static offset, so the noise is each skew
    // about its own set's mean, with both sets used equally often.
    double square = 0;
    for (double skew : odd_skews) square += (skew - odd_mean) * (skew - odd_mean);
    for (double skew : even_skews) square += (skew - even_mean) * (skew - even_mean);
    double spread = std::sqrt(square / (2 * odd_skews.size()));
    if (!(spread > 0)) throw std::runtime_error(name + ": the skews have no spread about their set means");

    TapSkew result;
    result.noise = white_input_timing(name, spread, fr, low);
    result.spread = spread;
    result.set_offset = odd_mean - even_mean;
    result.mean = 0.5 * (odd_mean + even_mean);
    return result;
}

std::vector<NoiseSource> parse_sources(std::istream& input, const std::string& origin, const Parameters& p) {
    std::vector<NoiseSource> sources;
    std::set<std::string> names;
    bool open = false;   // the last source takes FREQUENCY DENSITY lines
    std::string line;
    int number = 0;

    auto add = [&](NoiseSource source, const std::string& where) {
        for (char c : source.name)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-' && c != '.')
                throw std::runtime_error(where + ": a source name takes letters, digits, '_', '-' and '.'");
        if (source.name == "sum") throw std::runtime_error(where + ": 'sum' names the total and cannot name a source");
        if (!names.insert(source.name).second) throw std::runtime_error(where + ": source " + source.name + " given twice");
        sources.push_back(std::move(source));
    };

    while (std::getline(input, line)) {
        ++number;
        std::string where = origin + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        for (std::string token; stream >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;

        const std::string& keyword = tokens[0];
        if (keyword == "source") {
            if (tokens.size() != 3) throw std::runtime_error(where + ": expected source NAME ENTRY");
            add({tokens[1], parse_entry(tokens[2], where), {}, {}}, where);
            open = true;
        } else if (keyword == "white") {
            if (tokens.size() != 3) throw std::runtime_error(where + ": expected white NAME SIGMA");
            add(white_input_timing(tokens[1], parse_number(tokens[2], where), p.fr), where);
            open = false;
        } else if (keyword == "tap_skew") {
            if (tokens.size() != 2 + 2 * static_cast<std::size_t>(p.n))
                throw std::runtime_error(where + ": expected tap_skew NAME and " + std::to_string(2 * p.n) + " skews");
            std::vector<double> odd, even;
            for (int k = 0; k < p.n; ++k) odd.push_back(parse_number(tokens[2 + k], where));
            for (int k = 0; k < p.n; ++k) even.push_back(parse_number(tokens[2 + p.n + k], where));
            add(tap_skew_source(tokens[1], odd, even, p.fr).noise, where);
            open = false;
        } else {
            if (!open) throw std::runtime_error(where + ": expected source, white or tap_skew");
            if (tokens.size() != 2) throw std::runtime_error(where + ": expected FREQUENCY DENSITY");
            sources.back().frequency.push_back(parse_number(tokens[0], where));
            sources.back().density.push_back(parse_number(tokens[1], where));
        }
    }
    if (input.bad()) throw std::runtime_error(origin + ": read error");
    if (sources.empty()) throw std::runtime_error(origin + ": no sources");

    // Order and sign here, the band when the sources are used
    for (const auto& source : sources) check_source(source);
    return sources;
}

std::vector<NoiseSource> read_sources(const std::string& path, const Parameters& p) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open sources file " + path);
    return parse_sources(input, path, p);
}

void write_phase_noise(std::ostream& output, const Parameters& p, const std::vector<NoiseSource>& sources, double low,
                       double high, int points_per_decade) {
    check_parameters(p);
    if (!positive(low) || !(high > low) || !std::isfinite(high) || points_per_decade < 1)
        throw std::runtime_error("phase noise table: no grid from " + format(low) + " to " + format(high) + " Hz");
    if (sources.empty()) throw std::runtime_error("phase noise table: no sources");
    for (const auto& source : sources) check_source(source, low, high);
    double delay = loop_delay(p);
    double omega = two_pi * p.N * p.fr;

    output << "# frequency_hz";
    for (const auto& source : sources) output << ' ' << source.name;
    output << " sum\n";

    int points = static_cast<int>(std::ceil(points_per_decade * std::log10(high / low)));
    char text[32];
    for (int i = 0; i <= points; ++i) {
        double f = i == points ? high : low * std::pow(10.0, static_cast<double>(i) / points_per_decade);
        std::snprintf(text, sizeof text, "%.6e", f);
        output << text;
        double sum = 0;
        for (const auto& source : sources) {
            double s = output_density(p, source.entry, source_density(source, f), f, delay);
            sum += s;
            std::snprintf(text, sizeof text, " %.3f", 10 * std::log10(omega * omega * s / 2));
            output << text;
        }
        std::snprintf(text, sizeof text, " %.3f\n", 10 * std::log10(omega * omega * sum / 2));
        output << text;
    }
    if (!output) throw std::runtime_error("phase noise table: write error");
}

}  // namespace pll::loop
