#include "parameters.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace pll::loop {

namespace {

double parse_number(const std::string& token, const std::string& where) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + token + "' is not a number");
    return value;
}

int parse_count(double value, const std::string& name, const std::string& where) {
    if (value != std::floor(value) || value < 1 || value > 1e6)
        throw std::runtime_error(where + ": " + name + " must be a positive whole number");
    return static_cast<int>(value);
}

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

Parameters nominal_parameters() { return Parameters{}; }

void check_parameters(const Parameters& p) {
    auto positive = [](double value, const char* name) {
        if (!(value > 0) || !std::isfinite(value)) throw std::runtime_error(std::string("parameter ") + name + " must be positive");
    };
    positive(p.fr, "fr");
    positive(p.icp, "icp");
    positive(p.icp_per_code, "icp_per_code");
    positive(p.down_over_up, "down_over_up");
    positive(p.R, "R");
    positive(p.Cz, "Cz");
    positive(p.Cp, "Cp");
    positive(p.kvco, "kvco");
    positive(p.span, "span");
    positive(p.vdd, "vdd");
    positive(p.window, "window");
    if (p.N < 1 || p.n < 1) throw std::runtime_error("parameters N and n must be positive");
    if (static_cast<int>(p.skews.size()) != p.n) throw std::runtime_error("parameter skews needs n values");
    if (p.reset_delay < 0 || p.sampling_delay < 0 || p.randomizer_delay < 0)
        throw std::runtime_error("parameter delays must not be negative");
}

Parameters parse_parameters(std::istream& input, const std::string& source) {
    static const std::set<std::string> required = {"fr", "N", "n", "R", "Cz", "Cp", "kvco", "span", "skews"};

    Parameters p;
    std::map<std::string, double*> scalars = {
        {"fr", &p.fr},
        {"icp", &p.icp},
        {"icp_per_code", &p.icp_per_code},
        {"down_over_up", &p.down_over_up},
        {"offset_current", &p.offset_current},
        {"R", &p.R},
        {"Cz", &p.Cz},
        {"Cp", &p.Cp},
        {"kvco", &p.kvco},
        {"lock_vctrl", &p.lock_vctrl},
        {"vdd", &p.vdd},
        {"span", &p.span},
        {"span_code", &p.span_code},
        {"span_per_code", &p.span_per_code},
        {"odd_offset", &p.odd_offset},
        {"even_offset", &p.even_offset},
        {"reset_delay", &p.reset_delay},
        {"window", &p.window},
        {"sampling_delay", &p.sampling_delay},
        {"randomizer_delay", &p.randomizer_delay},
    };

    std::set<std::string> seen;
    std::vector<double> skews;
    double N = 0, n = 0;
    std::string skews_where;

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

        if (name == "skews") {
            skews = values;
            skews_where = where;
            continue;
        }
        if (values.size() != 1) throw std::runtime_error(where + ": " + name + " takes one value");
        if (name == "N")
            N = values[0];
        else if (name == "n")
            n = values[0];
        else if (auto found = scalars.find(name); found != scalars.end())
            *found->second = values[0];
        else
            throw std::runtime_error(where + ": unknown parameter " + name);
    }
    if (input.bad()) throw std::runtime_error(source + ": read error");

    for (const auto& name : required)
        if (!seen.count(name)) throw std::runtime_error(source + ": parameter " + name + " is missing");
    if (!seen.count("icp") && !seen.count("icp_per_code"))
        throw std::runtime_error(source + ": parameter icp or icp_per_code is missing");

    p.N = parse_count(N, "N", source);
    p.n = parse_count(n, "n", source);
    if (static_cast<int>(skews.size()) != p.n)
        throw std::runtime_error(skews_where + ": skews has " + std::to_string(skews.size()) + " values for n = " +
                                 std::to_string(p.n));
    p.skews = skews;

    // Either pump figure follows from the other at the design code
    if (!seen.count("icp")) p.icp = p.icp_per_code * design_icp_code;
    if (!seen.count("icp_per_code")) p.icp_per_code = p.icp / design_icp_code;

    check_parameters(p);
    return p;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open parameter file " + path);
    return parse_parameters(input, path);
}

}  // namespace pll::loop
