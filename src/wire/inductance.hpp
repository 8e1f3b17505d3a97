#pragma once

namespace haloop::wire {

// partial inductance of a straight bar over its whole length, H, from lengths in um
double self_inductance(double length, double width, double thickness);
double mutual_inductance(double length, double distance);

// the length, um, above which the mutual formula is positive for this spacing
double shortest_length(double distance);

}  // namespace haloop::wire
