#pragma once

namespace haloop::wire {

// partial inductance of a straight bar over its whole length; lengths in um, result in H
double self_inductance(double length, double width, double thickness);
double mutual_inductance(double length, double distance);

// the mutual formula is positive only below this length for a given spacing
double shortest_length(double distance);

}  // namespace haloop::wire
