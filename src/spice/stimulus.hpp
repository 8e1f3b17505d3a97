#pragma once

#include <optional>
#include <string>
#include <vector>

#include "kit/liberty.hpp"

namespace haloop::spice {

// one straight ramp of a cell's input between the rails and the output edge that follows it
struct CellEdge {
    double start = 0;            // ps
    double ramp = 0;             // ps, rail to rail
    bool input_rise = true;
    bool output_rise = true;
    std::string delay, slew;     // names of its two measures
    std::optional<double> from;  // ps, td of its crossings, so that an earlier edge's crossings are passed over
};

// the crossing of the output that a measure targets: the first one, or the last one of the run
enum class Crossing { first, last };

// the line "Vin in 0 PWL(...)": the input rests on the rail that the first ramp leaves and then takes each ramp in
// turn; refused where the ramps do not alternate or overlap
std::string cell_source(const std::vector<CellEdge>& edges, double vdd);

// the delay and slew .meas lines of one edge at the kit's thresholds; the input's first crossing triggers the delay
std::string edge_measures(const CellEdge& edge, Crossing output, const kit::Header& header, double vdd);

}  // namespace haloop::spice
