#pragma once

#include <vector>

namespace haloop::study {

double median(std::vector<double> values);

}  // namespace haloop::study
