// pllmodel-logic: the logic's self-checking bench around the loop model
#include <iostream>
#include <string>
#include <vector>

#include "logic_bench.hpp"

int main(int argc, char** argv) {
    try {
        return pll::loop::logic_bench_main(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
    } catch (const std::exception& error) {
        std::cerr << "pllmodel-logic: " << error.what() << "\n";
        return 1;
    }
}
