#pragma once

#include <complex>
#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "wire/ladder.hpp"

namespace haloop::wire {

enum class Drive { victim_alone, all_in_phase };

std::string drive_name(Drive drive);

// Hz. 0.35 / 64 ps is the bandwidth of the 10-90 % input ramp, rounded down.
constexpr double loop_frequency = 5e9;

// loop agreement, per cent
constexpr double loop_tolerance = 2;

// Ohm, from the partial matrix of the whole length. The returns are shorted at both ends, undriven signals are
// open and each driven signal carries 1 A.
std::complex<double> loop_impedance(const std::vector<Conductor>& conductors, double length, int victim, Drive drive,
                                    double frequency, bool resistance = true);

// Only the series elements go in. Each driven near end takes 1 A and every signal's far end is held at 0.
spice::Deck loop_deck(const std::vector<Conductor>& conductors, const Ladder& ladder, int victim, Drive drive,
                      double frequency);

// H, or the failure thrown
double loop_inductance(const spice::Result& result, double frequency);

struct LoopResult {
    Drive drive = Drive::victim_alone;
    double ac = 0;         // H
    double reference = 0;  // H
    double error = 0;      // per cent of the reference
};

// ladder against the formula matrix
std::vector<LoopResult> compare_loop(const std::vector<Conductor>& conductors, const Ladder& ladder, double length,
                                     int victim, const spice::PoolSettings& settings,
                                     double frequency = loop_frequency);

// first case outside tolerance throws
void check_loop(const std::vector<LoopResult>& results);

}  // namespace haloop::wire
