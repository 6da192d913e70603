#include <stdexcept>

#include "benches.hpp"

namespace pll {

int line_bench(const std::vector<std::string>&) {
    throw std::runtime_error("the line bench is not built yet");
}

}  // namespace pll
