// Tuning table of the loop model's tests
#pragma once
#include <vector>

#include "tuning.hpp"

// Eight bands 70 MHz apart at 150 MHz/V, band 4 at 3.22 GHz at 0.9 V, points every 0.1 V, scaled by factor
inline std::vector<pll::BandCurve> made_up_table(double factor = 1) {
    std::vector<pll::BandCurve> table;
    for (int band = 0; band < 8; ++band) {
        pll::BandCurve curve;
        curve.band = band;
        for (int i = 0; i <= 18; ++i) {
            double v = 0.1 * i;
            curve.vctrl.push_back(v);
            curve.frequency.push_back(factor * (3.22e9 + (band - 4) * 70e6 + 150e6 * (v - 0.9)));
        }
        table.push_back(curve);
    }
    return table;
}
