#pragma once

#include <complex>
#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "wire/ladder.hpp"

namespace haloop::wire {

enum class Drive { victim_alone, all_in_phase };

std::string drive_name(Drive drive);

// 0.35 / 64 ps, the bandwidth of the 10-90 % input ramp, rounded down
constexpr double loop_frequency = 5e9;

// agreement of the two loop inductances, per cent
constexpr double loop_tolerance = 2;

// the victim's loop impedance, ohm, from the partial matrix of the whole length, with the returns shorted at
// both ends, undriven signals open and 1 A in each driven signal
std::complex<double> loop_impedance(const std::vector<Conductor>& conductors, double length, int victim, Drive drive,
                                    double frequency, bool resistance = true);

// the ladder's series elements in an AC deck, 1 A into each driven near end, every signal's far end at 0
spice::Deck loop_deck(const std::vector<Conductor>& conductors, const Ladder& ladder, int victim, Drive drive,
                      double frequency);

// loop inductance of a run of loop_deck, H, or an error that gives a failed run's reason
double loop_inductance(const spice::Result& result, double frequency);

struct LoopResult {
    Drive drive = Drive::victim_alone;
    double ac = 0;         // H
    double reference = 0;  // H
    double error = 0;      // per cent of the reference
};

// the ladder as given against the formula matrix of its conductors, victim alone and all in phase
std::vector<LoopResult> compare_loop(const std::vector<Conductor>& conductors, const Ladder& ladder, double length,
                                     int victim, const spice::PoolSettings& settings,
                                     double frequency = loop_frequency);

// throws naming the first case outside loop_tolerance
void check_loop(const std::vector<LoopResult>& results);

}  // namespace haloop::wire
