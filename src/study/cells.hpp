#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/function.hpp"
#include "kit/liberty.hpp"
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
    std::string when;    // side values of a conditional timing group (when_A1_nA2), else empty
    bool rise = true;    // output edge
    int slew_index = 0, load_index = 0;
    double slew = 0;     // table units (ps)
    double load = 0;     // table units (fF)
    double table_delay = 0, table_slew = 0;
    std::vector<size_t> runs;         // the plan's decks, one for each side state the group allows
    std::vector<std::string> states;  // when tags of those side states, in the same order

    std::string name() const;   // NAND2xp5_ASAP7_75t_R_A_Y_rise_3_6
    std::string group() const;  // NAND2xp5_ASAP7_75t_R_A_Y_rise, AOI21xp5_ASAP7_75t_SL_B_Y_when_A1_nA2_fall
};

struct CellPlan {
    std::vector<CellPoint> points;
    std::vector<spice::Deck> decks;
};

CellPlan plan_cells(const Source& source, const CellSweep& sweep);

// the side states of one timing group: those its when condition allows, or every one that the
// function allows for a group without one; refused where a state contradicts the group's timing_sense
std::vector<kit::Sensitisation> arc_sides(const std::string& cell, const kit::Function& function,
                                          const kit::TimingArc& arc);

// when_A1_nA2 for A1 high and A2 low
std::string when_tag(const std::map<std::string, bool>& side);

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

double median(std::vector<double> values);

}  // namespace haloop::study
