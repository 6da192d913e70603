// Block benches; each reads its corner from the SIGNOFF_* variables and prints
// "name = number" figures, as signoff runs a command bench
#pragma once
#include <string>
#include <vector>

namespace pll {

int line_bench(const std::vector<std::string>& options);
int phase_bench(const std::vector<std::string>& options);
int spur_bench(const std::vector<std::string>& options);
int vco_bench(const std::vector<std::string>& options);
int model_bench(const std::vector<std::string>& options);
int tap_skews_bench(const std::vector<std::string>& options);
int spur_check_bench(const std::vector<std::string>& options);
int pushing_bench(const std::vector<std::string>& options);
int line_trim_bench(const std::vector<std::string>& options);

}  // namespace pll
