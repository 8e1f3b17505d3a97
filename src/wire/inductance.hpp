#pragma once

namespace haloop::wire {

// partial inductance, H, from um
double self_inductance(double length, double width, double thickness);
double mutual_inductance(double length, double distance);

// Length in um above which the mutual formula is positive for this spacing.
double shortest_length(double distance);

}  // namespace haloop::wire
