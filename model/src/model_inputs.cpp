#include "model_inputs.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace pll {

void check_monotonic(const std::vector<BandCurve>& table) {
    if (table.empty()) throw std::runtime_error("tuning table: no bands");
    for (std::size_t k = 0; k < table.size(); ++k) {
        const auto& row = table[k];
        if (row.vctrl.size() < 2 || row.vctrl.size() != row.frequency.size())
            throw std::runtime_error("tuning table: band " + std::to_string(row.band) + " has too few points");
        for (std::size_t i = 0; i < row.vctrl.size(); ++i) {
            if (!std::isfinite(row.frequency[i]) || !(row.frequency[i] > 0))
                throw std::runtime_error("tuning table: band " + std::to_string(row.band) + " has a frequency that is not positive");
            if (i > 0 && !(row.vctrl[i] > row.vctrl[i - 1] && row.frequency[i] > row.frequency[i - 1]))
                throw std::runtime_error("tuning table: band " + std::to_string(row.band) + " does not rise with vctrl at " +
                                         std::to_string(row.vctrl[i]) + " V");
        }
        if (k == 0) continue;
        const auto& below = table[k - 1];
        if (row.band != below.band + 1 || row.vctrl != below.vctrl)
            throw std::runtime_error("tuning table: bands out of order or on different vctrl points");
        for (std::size_t i = 0; i < row.vctrl.size(); ++i)
            if (!(row.frequency[i] > below.frequency[i]))
                throw std::runtime_error("tuning table: band " + std::to_string(row.band) + " lies below band " +
                                         std::to_string(below.band) + " at " + std::to_string(row.vctrl[i]) + " V");
    }
}

LockPoint lock_point(const std::vector<BandCurve>& table, double target, double centre, double step) {
    if (table.empty() || !(step > 0)) throw std::runtime_error("lock point: no table or no step");
    const BandCurve* nearest = nullptr;
    double distance = INFINITY;
    for (const auto& row : table) {
        double off = std::fabs(frequency_at(row, centre) - target);
        if (off < distance) distance = off, nearest = &row;
    }
    const auto& v = nearest->vctrl;
    const auto& f = nearest->frequency;
    std::size_t upper = 0;
    for (std::size_t i = 1; i < v.size() && !upper; ++i)
        if ((f[i - 1] - target) * (f[i] - target) <= 0 && f[i] != f[i - 1]) upper = i;
    if (!upper)
        throw std::runtime_error("lock point: band " + std::to_string(nearest->band) + ", the nearest at " + std::to_string(centre) +
                                 " V, does not reach the target inside the window");

    LockPoint lock;
    lock.band = nearest->band;
    lock.vctrl = v[upper - 1] + (target - f[upper - 1]) / (f[upper] - f[upper - 1]) * (v[upper] - v[upper - 1]);
    double low = std::max(v.front(), lock.vctrl - step), high = std::min(v.back(), lock.vctrl + step);
    lock.kvco = (frequency_at(*nearest, high) - frequency_at(*nearest, low)) / (high - low);
    return lock;
}

double window_value(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() < 2 || x.size() != y.size()) throw std::runtime_error("window value: too few points or unequal lengths");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1])) throw std::runtime_error("window value: points out of order");
    for (double value : y)
        if (!std::isfinite(value)) throw std::runtime_error("window value: value not finite");
    if (!(at >= x.front() && at <= x.back())) throw std::runtime_error("window value: " + std::to_string(at) + " outside the points");
    std::size_t upper = 1;
    while (upper + 1 < x.size() && x[upper] < at) ++upper;
    return y[upper - 1] + (at - x[upper - 1]) / (x[upper] - x[upper - 1]) * (y[upper] - y[upper - 1]);
}

double current_per_code(const std::vector<int>& codes, const std::vector<double>& currents) {
    if (codes.size() != currents.size() || std::set<int>(codes.begin(), codes.end()).size() < 2)
        throw std::runtime_error("current per code: fewer than two codes or unequal lengths");
    double product = 0, square = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (codes[i] <= 0 || !std::isfinite(currents[i]) || !(currents[i] > 0))
            throw std::runtime_error("current per code: code or current not positive");
        product += codes[i] * currents[i];
        square += static_cast<double>(codes[i]) * codes[i];
    }
    return product / square;
}

RatioRange down_over_up_range(const std::vector<double>& up, const std::vector<double>& down) {
    if (up.empty() || up.size() != down.size()) throw std::runtime_error("down over up: no points or unequal lengths");
    RatioRange range{INFINITY, -INFINITY};
    for (std::size_t i = 0; i < up.size(); ++i) {
        if (!(up[i] > 0) || !(down[i] > 0) || !std::isfinite(up[i]) || !std::isfinite(down[i]))
            throw std::runtime_error("down over up: a current is not positive");
        double ratio = down[i] / up[i];
        range.least = std::min(range.least, ratio);
        range.greatest = std::max(range.greatest, ratio);
    }
    return range;
}

RangeWorst worst_in_range(const std::vector<double>& values, double low, double high) {
    if (values.empty()) throw std::runtime_error("worst in range: no values");
    if (!(low < high) || std::isnan(low) || !std::isfinite(high)) throw std::runtime_error("worst in range: limits out of order");
    RangeWorst choice{values.front(), INFINITY, -INFINITY};
    double least_margin = INFINITY;
    for (double value : values) {
        if (!std::isfinite(value)) throw std::runtime_error("worst in range: a value is not finite");
        double margin = std::min(value - low, high - value);
        if (margin < least_margin) {
            least_margin = margin;
            choice.worst = value;
        }
        choice.least = std::min(choice.least, value);
        choice.greatest = std::max(choice.greatest, value);
    }
    return choice;
}

FilterParts filter_parts(double low_hz, std::complex<double> low_admittance, double high_hz,
                         std::complex<double> high_admittance) {
    if (!(low_hz > 0) || !(high_hz > 100 * low_hz)) throw std::runtime_error("filter parts: frequencies too close or not positive");
    const std::complex<double> j(0, 1);
    double low_omega = 2 * M_PI * low_hz, high_omega = 2 * M_PI * high_hz;

    // Each part is read where it dominates, less the others' share, so a few passes converge.
    FilterParts parts;
    for (int pass = 0; pass < 20; ++pass) {
        auto high_branch = 1.0 / (high_admittance - j * high_omega * parts.shunt_capacitance);
        parts.resistance = high_branch.real();
        auto low_branch = 1.0 / (low_admittance - j * low_omega * parts.shunt_capacitance);
        parts.zero_capacitance = -1 / (low_omega * low_branch.imag());
        auto series = 1.0 / (parts.resistance + 1.0 / (j * high_omega * parts.zero_capacitance));
        parts.shunt_capacitance = (high_admittance.imag() - series.imag()) / high_omega;
        if (!std::isfinite(parts.resistance) || !std::isfinite(parts.zero_capacitance) || !std::isfinite(parts.shunt_capacitance))
            break;
    }
    if (!(parts.resistance > 0) || !(parts.zero_capacitance > 0) || !(parts.shunt_capacitance > 0) ||
        !std::isfinite(parts.resistance) || !std::isfinite(parts.zero_capacitance) || !std::isfinite(parts.shunt_capacitance))
        throw std::runtime_error("filter parts: R, Cz or Cp not positive, so the admittance is not that of the filter");
    return parts;
}

double span_per_code(double span_below, double span, double span_above) {
    for (double value : {span_below, span, span_above})
        if (!std::isfinite(value) || !(value > 0)) throw std::runtime_error("span per code: a span is not positive");
    if (!(span_below > span && span > span_above))
        throw std::runtime_error("span per code: the span does not fall as the code rises");
    return (span_above - span_below) / 2;
}

std::string model_inputs_text(const ModelInputs& inputs) {
    std::string text;
    auto line = [&text](const char* name, double value) {
        if (!std::isfinite(value)) throw std::runtime_error(std::string("model inputs: no figure for ") + name);
        char number[64];
        std::snprintf(number, sizeof number, "%.9g", value);
        text += std::string(name) + " = " + number + "\n";
    };
    line("fr", inputs.fr);
    line("N", inputs.divide_ratio);
    line("n", inputs.taps);
    text += "# icp_per_code is the up current per code, and the down current is down_over_up times it\n";
    line("icp_per_code", inputs.icp_per_code);
    line("down_over_up", inputs.down_over_up);
    text += "# offset_current is the pump's current into vctrl with up and down off, positive raising vctrl\n";
    line("offset_current", inputs.offset_current);
    line("R", inputs.resistance);
    line("Cz", inputs.zero_capacitance);
    line("Cp", inputs.shunt_capacitance);
    line("kvco", inputs.kvco);
    line("span", inputs.span);
    line("span_code", inputs.span_code);
    line("span_per_code", inputs.span_per_code);
    text += "# no tap skew is measured by this bench yet, so every tap is placed exactly\n";
    text += "skews = 0 0 0 0 0 0 0 0\n";
    return text;
}

}  // namespace pll
