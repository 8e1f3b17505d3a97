#include "wire/inductance.hpp"

#include <cmath>

namespace haloop::wire {

namespace {
constexpr double mu0 = 4e-7 * M_PI;
constexpr double metre = 1e-6;
}  // namespace

double self_inductance(double length, double width, double thickness)
{
    return mu0 * length * metre / (2 * M_PI) * (std::log(2 * length / (width + thickness)) + 0.5);
}

double mutual_inductance(double length, double distance)
{
    return mu0 * length * metre / (2 * M_PI) * (std::log(2 * length / distance) - 1);
}

double shortest_length(double distance)
{
    return std::exp(1.0) * distance / 2;
}

}  // namespace haloop::wire
