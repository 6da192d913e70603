#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pll {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

[[noreturn]] void fail(const std::string& path, const std::string& why) {
    throw std::runtime_error("raw file " + path + ": " + why);
}

}  // namespace

const std::vector<double>& Waveforms::get(const std::string& name) const {
    auto found = vectors.find(lower(name));
    if (found == vectors.end()) throw std::runtime_error("no vector " + name + " in raw file");
    return found->second;
}

bool Waveforms::has(const std::string& name) const { return vectors.count(lower(name)) != 0; }

std::size_t Waveforms::points() const { return vectors.empty() ? 0 : vectors.begin()->second.size(); }

Waveforms read_raw(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) fail(path, "cannot open");

    std::size_t variables = 0, points = 0;
    bool real = false, header_done = false, binary = false;
    std::vector<std::string> names;
    std::string line;

    // header
    while (std::getline(in, line)) {
        auto colon = line.find(':');
        std::string key = lower(trim(line.substr(0, colon)));
        std::string value = colon == std::string::npos ? "" : trim(line.substr(colon + 1));
        if (key == "flags") {
            real = lower(value).find("real") != std::string::npos;
        } else if (key == "no. variables") {
            variables = std::stoul(value);
        } else if (key == "no. points") {
            points = std::stoul(value);
        } else if (key == "variables") {
            if (variables == 0) fail(path, "variables listed before their count");
            for (std::size_t i = 0; i < variables; ++i) {
                if (!std::getline(in, line)) fail(path, "variable list cut short");
                std::istringstream fields(line);
                std::size_t index;
                std::string name;
                if (!(fields >> index >> name) || index != i) fail(path, "bad variable line: " + line);
                names.push_back(lower(name));
            }
        } else if (key == "binary") {
            binary = header_done = true;
            break;
        } else if (key == "values") {
            header_done = true;
            break;
        }
    }
    if (!header_done) fail(path, "no data section");
    if (!real) fail(path, "not real data (complex or missing flags)");
    if (names.size() != variables || variables == 0) fail(path, "no variables");
    if (points == 0) fail(path, "no points");

    std::vector<std::vector<double>> columns(variables, std::vector<double>(points));
    if (binary) {
        std::vector<double> row(variables);
        for (std::size_t p = 0; p < points; ++p) {
            in.read(reinterpret_cast<char*>(row.data()), static_cast<std::streamsize>(variables * sizeof(double)));
            if (!in) fail(path, "binary data cut short at point " + std::to_string(p));
            for (std::size_t v = 0; v < variables; ++v) columns[v][p] = row[v];
        }
    } else {
        for (std::size_t p = 0; p < points; ++p) {
            std::size_t index;
            if (!(in >> index) || index != p) fail(path, "bad point index near point " + std::to_string(p));
            for (std::size_t v = 0; v < variables; ++v)
                if (!(in >> columns[v][p])) fail(path, "bad value at point " + std::to_string(p));
        }
    }

    Waveforms waves;
    for (std::size_t v = 0; v < variables; ++v) waves.vectors[names[v]] = std::move(columns[v]);
    if (!waves.has("time")) fail(path, "no time vector");
    const auto& t = waves.get("time");
    for (std::size_t p = 1; p < t.size(); ++p)
        if (!(t[p] >= t[p - 1])) fail(path, "time not increasing at point " + std::to_string(p));
    return waves;
}

}  // namespace pll
