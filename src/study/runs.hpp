#pragma once

#include <functional>
#include <string>
#include <vector>

#include "bus/netlist.hpp"
#include "spice/deck.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// cell runs

// arc point on lumped load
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

// every timing group, both edges, at the grid positions on both axes. A position beyond a table is refused, and so is
// a cell with two groups from one pin under one condition
CellPlan plan_cells(const Source& source, const CellSweep& sweep);

// sta runs

// RC runs only, pattern c at the plain lengths and edges, then pattern a at the training and check lengths of each
// edge
std::vector<bus::BusPoint> sta_points(const StaSample& sample);

PairPlan plan_sta(const Source& source, const StaSample& sample);

// figures of one path
extern const std::vector<std::string> sta_path_parts;

// every figure the bench prints, in order, apart from the worst errors and the warning count
std::vector<std::string> sta_figure_names(const std::vector<StaSample>& samples);

// derate runs

// refinements that give u
extern const Refinement derate_finer_sections;
extern const Refinement derate_shorter_step;

bus::BusPoint derate_point(const DerateSample& sample, double length, bool inductance, bus::Wave edge);

// pattern a, RC and RLC, at the training and check lengths of each edge, then the 2N and 1 ps refinements of both
// models at the training lengths
std::vector<bus::BusPoint> derate_points(const DerateSample& sample);
PairPlan plan_derate(const Source& source, const DerateSample& sample);

// noise runs

// the RC and RLC pattern b points at one length, as the sweep makes them. A run that the sweep leaves out is refused
std::vector<bus::BusPoint> ratio_points(const BusSweep& sweep, const std::string& pair, const std::string& layer,
                                        bus::Wave edge, double length);

// the plan's charge for the bisection runs, which only the sweep's ratios decide. Every level of every curve is taken
// to cross once, alike in each interval of the sweep. Each interval then adds its steps of RC and RLC runs at its
// middle length by its share. There is one time for each curve and level, and the runs that they average
struct AssumedBisection {
    std::vector<double> seconds;
    double runs = 0;
};
AssumedBisection assumed_bisection(const Source& source, const BusSweep& sweep, const NoiseSweep& noise,
                                   const std::function<double(const spice::Deck&)>& charge);

}  // namespace haloop::study
