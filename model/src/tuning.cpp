#include "tuning.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <cmath>
#include <numeric>
#include <stdexcept>

namespace pll {

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr int tuning_bands = 8;

double ghz_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}


void check_curve(const std::vector<double>& x, const std::vector<double>& y, const char* what) {
    if (x.size() < 2 || x.size() != y.size()) throw std::runtime_error(std::string(what) + ": too few points or unequal lengths");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1])) throw std::runtime_error(std::string(what) + ": vctrl does not rise");
    for (double value : y)
        if (!std::isfinite(value)) throw std::runtime_error(std::string(what) + ": value not finite");
}

double interpolate_at(const std::vector<double>& x, const std::vector<double>& y, double v, const char* what) {
    check_curve(x, y, what);
    // The drive run's mean vctrl sits a few mV off its set value, so its ends may be extended
    // along their end segments by up to 10 mV.
    const double slack = 10e-3;
    if (v < x.front() - slack || v > x.back() + slack) throw std::runtime_error(std::string(what) + ": vctrl outside the curve");
    std::size_t upper = 1;
    while (upper + 1 < x.size() && x[upper] < v) ++upper;
    double weight = (v - x[upper - 1]) / (x[upper] - x[upper - 1]);
    return y[upper - 1] + weight * (y[upper] - y[upper - 1]);
}

}  // namespace

double frequency_at(const BandCurve& curve, double v) {
    return interpolate_at(curve.vctrl, curve.frequency, v, "band curve");
}

Range frequency_range(const std::vector<BandCurve>& table) {
    if (table.empty()) throw std::runtime_error("frequency range of an empty table");
    Range range;
    range.low = INFINITY;
    range.high = -INFINITY;
    for (const auto& curve : table) {
        check_curve(curve.vctrl, curve.frequency, "band curve");
        for (double f : curve.frequency) {
            if (f < range.low) range.low = f, range.low_band = curve.band;
            if (f > range.high) range.high = f, range.high_band = curve.band;
        }
    }
    return range;
}

Overlap least_overlap(const std::vector<BandCurve>& table, double low, double high, double centre) {
    if (table.size() < 2) throw std::runtime_error("overlap needs at least two bands");
    Overlap least;
    least.fraction = INFINITY;
    for (std::size_t k = 0; k + 1 < table.size(); ++k) {
        const auto& lower = table[k];
        const auto& upper = table[k + 1];
        if (upper.band != lower.band + 1) throw std::runtime_error("overlap: bands not adjacent and rising");
        double step = frequency_at(upper, centre) - frequency_at(lower, centre);
        if (!(step > 0)) throw std::runtime_error("overlap: band " + std::to_string(upper.band) + " is not above the band below");
        // shared span of the two bands over the band step, both at the window's ends
        double fraction = (frequency_at(lower, high) - frequency_at(upper, low)) / step;
        if (fraction < least.fraction) least.fraction = fraction, least.lower_band = lower.band;
    }
    return least;
}

SlopeRatio slope_to_chord(const BandCurve& curve, double chord_low, double chord_high) {
    check_curve(curve.vctrl, curve.frequency, "band curve");
    if (!(chord_high > chord_low)) throw std::runtime_error("slope: chord ends out of order");
    double chord = (frequency_at(curve, chord_high) - frequency_at(curve, chord_low)) / (chord_high - chord_low);
    if (!(std::fabs(chord) > 0)) throw std::runtime_error("slope: flat chord");
    SlopeRatio ratio;
    ratio.least = INFINITY;
    ratio.greatest = -INFINITY;
    for (std::size_t i = 1; i < curve.vctrl.size(); ++i) {
        double slope = (curve.frequency[i] - curve.frequency[i - 1]) / (curve.vctrl[i] - curve.vctrl[i - 1]);
        ratio.least = std::min(ratio.least, slope / chord);
        ratio.greatest = std::max(ratio.greatest, slope / chord);
    }
    return ratio;
}

CapacitanceCurve read_capacitance(const std::map<std::string, double>& figures) {
    auto get = [&figures](const std::string& name) {
        auto found = figures.find(name);
        if (found == figures.end()) throw std::runtime_error("drive run: no figure " + name);
        return found->second;
    };
    double count = get("cv_points");
    if (!(count >= 2 && count <= 1000 && count == std::floor(count))) throw std::runtime_error("drive run: bad cv_points");
    CapacitanceCurve curve;
    for (int i = 0; i < static_cast<int>(count); ++i) {
        std::string index = std::to_string(i);
        curve.vctrl.push_back(get("cv_vctrl_" + index));
        double capacitance = get("cv_cap_" + index);
        if (!(capacitance > 0 && capacitance < 1e-9)) throw std::runtime_error("drive run: capacitance " + index + " out of range");
        curve.capacitance.push_back(capacitance);
        curve.gate_max = std::max(curve.gate_max, get("cv_gate_max_" + index));
    }
    check_curve(curve.vctrl, curve.capacitance, "drive run");
    return curve;
}

TankModel fit_tank(const CapacitanceCurve& curve, double inductance, const TankPoint& centre, const TankPoint& low_end,
                   const TankPoint& high_end) {
    if (!(inductance > 0)) throw std::runtime_error("tank model: inductance not positive");
    for (const auto* point : {&centre, &low_end, &high_end})
        if (!(point->frequency > 0)) throw std::runtime_error("tank model: a point has no frequency");
    if (!(low_end.band < centre.band && centre.band < high_end.band))
        throw std::runtime_error("tank model: the centre band must lie between the end bands");
    double alpha = two_pi * two_pi * inductance;
    auto capacitance = [&](double v) { return interpolate_at(curve.vctrl, curve.capacitance, v, "drive run"); };
    auto inverse = [alpha](double f) { return 1 / (alpha * f * f); };

    TankModel model;
    model.inductance = inductance;
    model.centre_band = centre.band;
    model.extra = inverse(centre.frequency) - capacitance(centre.vctrl);

    // inverse(f) - c(v) - extra = -(k - centre) step at each end
    double x_low = -(low_end.band - centre.band), x_high = -(high_end.band - centre.band);
    double y_low = inverse(low_end.frequency) - capacitance(low_end.vctrl) - model.extra;
    double y_high = inverse(high_end.frequency) - capacitance(high_end.vctrl) - model.extra;
    model.step = (x_low * y_low + x_high * y_high) / (x_low * x_low + x_high * x_high);
    if (!(model.step > 0)) throw std::runtime_error("tank model: band step not positive");

    auto model_frequency = [&](const TankPoint& point) {
        double total = capacitance(point.vctrl) + model.extra - (point.band - centre.band) * model.step;
        return 1 / std::sqrt(alpha * total);
    };
    model.low_end_error = model_frequency(low_end) - low_end.frequency;
    model.high_end_error = model_frequency(high_end) - high_end.frequency;
    model.low_band = low_end.band;
    model.high_band = high_end.band;
    model.low_shift = inverse(low_end.frequency) - inverse(model_frequency(low_end));
    model.high_shift = inverse(high_end.frequency) - inverse(model_frequency(high_end));
    return model;
}

std::vector<BandCurve> tuning_table(const TankModel& model, const CapacitanceCurve& curve, int bands, double first,
                                    double last, double step) {
    if (bands < 2 || !(step > 0) || !(last > first)) throw std::runtime_error("tuning table: bad grid");
    if (!(model.low_band < model.centre_band && model.centre_band < model.high_band))
        throw std::runtime_error("tuning table: model bands out of order");
    double alpha = two_pi * two_pi * model.inductance;
    int points = static_cast<int>(std::lround((last - first) / step)) + 1;
    std::vector<BandCurve> table;
    for (int band = 0; band < bands; ++band) {
        double shift = 0;
        if (band < model.centre_band)
            shift = model.low_shift * (model.centre_band - band) / (model.centre_band - model.low_band);
        else
            shift = model.high_shift * (band - model.centre_band) / (model.high_band - model.centre_band);
        BandCurve row;
        row.band = band;
        for (int i = 0; i < points; ++i) {
            double v = first + i * step;
            double total = interpolate_at(curve.vctrl, curve.capacitance, v, "drive run") + model.extra -
                           (band - model.centre_band) * model.step + shift;
            if (!(total > 0)) throw std::runtime_error("tuning table: tank capacitance not positive");
            row.vctrl.push_back(v);
            row.frequency.push_back(1 / std::sqrt(alpha * total));
        }
        table.push_back(row);
    }
    return table;
}

double least_working(const std::vector<double>& amplitudes, const std::vector<bool>& works) {
    if (amplitudes.empty() || amplitudes.size() != works.size()) throw std::runtime_error("need: no amplitudes or unequal lists");
    std::vector<std::size_t> order(amplitudes.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return amplitudes[a] > amplitudes[b]; });
    if (!works[order.front()]) throw std::runtime_error("need: fails even at the largest amplitude");
    double least = amplitudes[order.front()];
    for (std::size_t i : order) {
        if (!works[i]) break;
        least = amplitudes[i];
    }
    return least;
}

double need_over_least_swing(double need, const std::vector<double>& swings) {
    if (swings.empty()) throw std::runtime_error("need: no swings");
    if (!(need > 0) || !std::isfinite(need)) throw std::runtime_error("need: not a positive number");
    double least = INFINITY;
    for (double swing : swings) {
        if (!(swing > 0) || !std::isfinite(swing)) throw std::runtime_error("need: a swing that is not a positive number");
        least = std::min(least, swing);
    }
    return need / least;
}

void write_tuning_table(const std::string& path, const std::string& heading, const std::vector<BandCurve>& table) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# " << heading << ": band vctrl_v frequency_ghz\n";
    for (const auto& row : table) {
        for (std::size_t i = 0; i < row.vctrl.size(); ++i) {
            char line[96];
            std::snprintf(line, sizeof line, "%d %.6g %.9g\n", row.band, row.vctrl[i], row.frequency[i] * 1e-9);
            out << line;
        }
        out << "\n";
    }
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::vector<BandCurve> read_tuning_table(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open tuning table " + path);
    std::vector<BandCurve> table(tuning_bands);
    for (int band = 0; band < tuning_bands; ++band) table[band].band = band;
    std::string line;
    int count = 0;
    while (std::getline(input, line)) {
        ++count;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string band_text, vctrl_text, frequency_text, extra;
        if (!(fields >> band_text)) continue;
        std::string where = path + ":" + std::to_string(count);
        if (!(fields >> vctrl_text >> frequency_text) || (fields >> extra))
            throw std::runtime_error(where + ": expected band vctrl_v frequency_ghz");
        double band = ghz_number(band_text, where);
        if (band != std::floor(band) || band < 0 || band >= tuning_bands) throw std::runtime_error(where + ": band outside 0 to 7");
        double frequency = ghz_number(frequency_text, where);
        if (frequency < 1 || frequency > 10) throw std::runtime_error(where + ": frequency outside 1 to 10 GHz");
        auto& curve = table[static_cast<int>(band)];
        double vctrl = ghz_number(vctrl_text, where);
        if (!curve.vctrl.empty() && !(vctrl > curve.vctrl.back())) throw std::runtime_error(where + ": vctrl does not rise");
        curve.vctrl.push_back(vctrl);
        curve.frequency.push_back(frequency * 1e9);
    }
    for (const auto& curve : table)
        if (curve.vctrl.size() < 2) throw std::runtime_error(path + ": band " + std::to_string(curve.band) + " has under two points");
    return table;
}

}  // namespace pll
