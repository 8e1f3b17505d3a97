#pragma once

#include <string>
#include <utility>
#include <vector>

namespace haloop::study {

// named figures in the order a bench prints them
using Figures = std::vector<std::pair<std::string, double>>;

// the value of a figure; a missing one throws, naming it
double figure(const Figures& figures, const std::string& name);

}  // namespace haloop::study
