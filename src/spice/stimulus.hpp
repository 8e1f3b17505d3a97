#pragma once

#include <optional>
#include <string>
#include <vector>

#include "kit/liberty.hpp"

namespace haloop::spice {

// input ramp and output edge
struct CellEdge {
    double start = 0;            // ps
    double ramp = 0;             // ps, rail to rail
    bool input_rise = true;
    bool output_rise = true;
    std::string delay, slew;     // names of its two measures
    std::optional<double> from;  // ps, td of its crossings, so that an earlier edge's crossings are passed over
};

// The rail-to-rail time in ps of an input whose table slew, also ps, spans the library's slew thresholds, scaled
// by slew_derate_from_library.
double input_ramp(const kit::Header& header, double slew);

// targeted output crossing
enum class Crossing { first, last };

// The input rests on the rail that the first ramp leaves and then takes each ramp in turn. Ramps that do not
// alternate or that overlap are refused.
std::string cell_source(const std::vector<CellEdge>& edges, double vdd);

// The input's first crossing triggers the delay.
std::string edge_measures(const CellEdge& edge, Crossing output, const kit::Header& header, double vdd);

// the fields of templates/cell.sp, one cell from in to out on a lumped load
struct CellDeck {
    std::string name, header, cells, stimulus, instance, options, step, stop, measures;
    double vdd = 0;   // V
    double load = 0;  // F
};

std::string cell_deck_text(const CellDeck& deck);

}  // namespace haloop::spice
