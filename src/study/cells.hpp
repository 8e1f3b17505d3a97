#pragma once

#include <string>
#include <vector>

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "study/setup.hpp"
#include "study/study.hpp"

namespace haloop::study {

// one cell on a lumped load at one grid point of one arc
struct CellPoint {
    std::string cell;
    std::string pin;     // related input pin
    std::string output;
    bool rise = true;    // output edge
    int slew_index = 0, load_index = 0;
    double slew = 0;     // table units (ps)
    double load = 0;     // table units (fF)
    double table_delay = 0, table_slew = 0;

    std::string name() const;   // NAND2xp5_ASAP7_75t_R_A_Y_rise_3_6
    std::string group() const;  // NAND2xp5_ASAP7_75t_R_A_Y_rise
};

struct CellPlan {
    std::vector<CellPoint> points;
    std::vector<spice::Deck> decks;
};

CellPlan plan_cells(const Source& source, const CellSweep& sweep);

// error of each point against the kit's table, in per cent
struct CellError {
    CellPoint point;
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
    CellError worst_point;          // the greatest single error
    std::string worst_quantity;
};

// refuses failed runs; every point must have both figures
CellSummary summarise_cells(const CellPlan& plan, const std::vector<spice::Result>& results);

double median(std::vector<double> values);

}  // namespace haloop::study
