// ngspice raw files, binary or ASCII, real transient data
#pragma once
#include <map>
#include <string>
#include <vector>

namespace pll {

struct Waveforms {
    std::map<std::string, std::vector<double>> vectors;   // names in lower case, time under "time"

    const std::vector<double>& get(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t points() const;
};

// Throws std::runtime_error on a missing, truncated or garbled file.
Waveforms read_raw(const std::string& path);

}  // namespace pll
