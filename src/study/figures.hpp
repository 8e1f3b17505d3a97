#pragma once

#include <string>
#include <utility>
#include <vector>

namespace haloop::study {

// figures in print order
using Figures = std::vector<std::pair<std::string, double>>;

// a missing figure throws
double figure(const Figures& figures, const std::string& name);

}  // namespace haloop::study
