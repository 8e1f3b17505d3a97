#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/function.hpp"
#include "kit/liberty.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "study/figures.hpp"
#include "study/runs.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::study {

// error of each point against the kit's table, in per cent
struct CellError {
    CellPoint point;
    std::string state;                       // when tag of the slowest side state, where there are several
    double delay = 0, slew = 0;              // ngspice, ps
    double delay_error = 0, slew_error = 0;  // %
};

// medians of absolute error for each cell, arc, edge and quantity
struct GroupMedian {
    std::string group;     // cell_pin_output_edge
    std::string quantity;  // delay or slew
    double median = 0;     // %
    int points = 0;
};

struct CellSummary {
    std::vector<CellError> errors;
    std::vector<GroupMedian> medians;
    GroupMedian worst_median;       // the greatest median
    std::map<std::string, GroupMedian> cell_worst;  // the greatest median of each cell
    CellError worst_point;          // the greatest single error
    std::string worst_quantity;
};

// a point takes the figures of its slowest side state, as a group that several states share must hold
// for the slowest; refuses failed runs, and every run must have both figures
CellSummary summarise_cells(const CellPlan& plan, const std::vector<spice::Result>& results);

}  // namespace haloop::study
