#include <stdexcept>

#include "benches.hpp"

namespace pll {

int spur_bench(const std::vector<std::string>&) {
    throw std::runtime_error("the spur bench is not built yet");
}

}  // namespace pll
