#include <stdexcept>

#include "benches.hpp"

namespace pll {

int phase_bench(const std::vector<std::string>&) {
    throw std::runtime_error("the phase bench is not built yet");
}

}  // namespace pll
