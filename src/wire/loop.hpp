#pragma once

#include <complex>
#include <string>
#include <vector>

#include "wire/ladder.hpp"

namespace haloop::wire {

enum class Drive { victim_alone, all_in_phase };

std::string drive_name(Drive drive);

// 0.35 / 64 ps, the bandwidth of the 10-90 % input ramp, rounded down
constexpr double loop_frequency = 5e9;

// victim's loop impedance from the partial matrix of the whole length: returns shorted at both ends,
// undriven signals open, 1 A in each driven signal; ohm
std::complex<double> loop_impedance(const std::vector<Conductor>& conductors, double length, int victim, Drive drive,
                                    double frequency, bool resistance = true);

}  // namespace haloop::wire
