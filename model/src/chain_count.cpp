// chain-count: the divider's count and the spine's swing in an oscillator-chain run
#include <iostream>
#include <stdexcept>
#include <string>

#include "bench.hpp"
#include "benches.hpp"
#include "measure.hpp"
#include "raw.hpp"
#include "vco_runs.hpp"

namespace pll {

namespace {

// The tank and the coupled inputs settle within a few ns of the kick, and 20 ns leaves
// several divider periods in a 100 ns run.
constexpr double chain_start = 20e-9;
constexpr std::size_t least_periods = 4;

}  // namespace

ChainFigures chain_figures(const Waveforms& waves, double vdd) {
    const auto& t = waves.get("time");
    const auto& tank_p = waves.get("v(tank_p)");
    const auto& tank_n = waves.get("v(tank_n)");
    std::vector<double> tank(tank_p.size());
    for (std::size_t k = 0; k < tank.size(); ++k) tank[k] = tank_p[k] - tank_n[k];

    ChainFigures out;
    auto tank_edges = crossings(t, tank, 0, Edge::rising);
    std::vector<double> late;
    for (double e : tank_edges)
        if (e >= chain_start) late.push_back(e);
    if (late.size() < 2) throw std::runtime_error("chain-count: the tank does not oscillate after " + number(chain_start) + " s");
    out.tank_hz = static_cast<double>(late.size() - 1) / (late.back() - late.front());
    auto [tank_low, tank_high] = extremes_after(t, tank, chain_start);
    out.tank_amplitude = (tank_high - tank_low) / 2;

    auto divider_edges = crossings(t, waves.get("v(div)"), 0.5 * vdd, Edge::rising);
    out.cycles = cycles_per_period(tank_edges, divider_edges, chain_start);
    out.counts_32 = out.cycles.size() >= least_periods;
    for (int c : out.cycles) out.counts_32 = out.counts_32 && c == 32;

    auto [low_p, high_p] = extremes_after(t, waves.get("v(xspine.p10)"), chain_start);
    auto [low_n, high_n] = extremes_after(t, waves.get("v(xspine.n10)"), chain_start);
    out.spine_low = std::max(low_p, low_n);
    out.spine_high = std::min(high_p, high_n);
    out.spine_follows = buffer_follows(low_p, high_p, vdd) && buffer_follows(low_n, high_n, vdd);
    return out;
}

int chain_count_bench(const std::vector<std::string>& options) {
    if (options.size() != 2) throw std::runtime_error("usage: pllchar chain-count RAW VDD");
    double vdd = std::stod(options[1]);
    if (!(vdd > 0)) throw std::runtime_error("chain-count: the supply must be positive");
    auto f = chain_figures(read_raw(options[0]), vdd);

    std::cout << "tank_amplitude_v = " << f.tank_amplitude << "\n";
    std::cout << "tank_frequency_ghz = " << f.tank_hz * 1e-9 << "\n";
    std::cout << "divider_periods = " << f.cycles.size() << "\n";
    if (!f.cycles.empty()) {
        int low = f.cycles.front(), high = f.cycles.front(), off = 0;
        for (int c : f.cycles) low = std::min(low, c), high = std::max(high, c), off += c != 32;
        std::cout << "cycles_min = " << low << "\ncycles_max = " << high << "\nperiods_off_32 = " << off << "\n";
    }
    std::cout << "spine_low_v = " << f.spine_low << "\nspine_high_v = " << f.spine_high << "\n";
    std::cout << "divider_counts_32 = " << (f.counts_32 ? 1 : 0) << "\n";
    std::cout << "spine_follows = " << (f.spine_follows ? 1 : 0) << "\n";
    return 0;
}

}  // namespace pll
