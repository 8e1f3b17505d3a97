#pragma once

#include <vector>

namespace haloop::study {

// the middle value or the mean of the two middle ones, refusing no values
double median(std::vector<double> values);

}  // namespace haloop::study
