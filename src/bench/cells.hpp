#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "study/runs.hpp"

namespace haloop::study {

struct CellError {
    CellPoint point;
    std::string state;                       // when tag of the slowest side state, where there are several
    double delay = 0, slew = 0;              // ngspice, ps
    double delay_error = 0, slew_error = 0;  // %
};

struct GroupMedian {
    std::string group;     // cell_pin_output_edge
    std::string quantity;  // delay or slew
    double median = 0;     // %, of the absolute errors
    int points = 0;
};

struct CellSummary {
    std::vector<CellError> errors;
    std::vector<GroupMedian> medians;
    GroupMedian worst_median;                       // the greatest median
    std::map<std::string, GroupMedian> cell_worst;  // the greatest median of each cell
    CellError worst_point;                          // the greatest single error
    std::string worst_quantity;
};

// A point takes the figures of its slowest side state, because a group that several states share must hold for
// the slowest. A failed run, or one without both figures, is refused.
CellSummary summarise_cells(const CellPlan& plan, const std::vector<spice::Result>& results);

}  // namespace haloop::study
