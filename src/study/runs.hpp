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

// cells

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

// every timing group of the sweep's cells, rising and falling, at the grid positions on both axes. Refused where a
// position lies beyond a table, or where a cell has two groups from one pin under one condition
CellPlan plan_cells(const Source& source, const CellSweep& sweep);

// sta

// the ngspice RC runs of a sample: pattern c at the plain lengths, pattern a at the training and check
// lengths, each edge
std::vector<bus::BusPoint> sta_points(const StaSample& sample);

// the decks of those runs, with the driver's resistance set for their stop times
PairPlan plan_sta(const Source& source, const StaSample& sample);

// the figures of one timed path, in order
extern const std::vector<std::string> sta_path_parts;

// the figures that the bench prints besides the worst errors and the warning count, in order
std::vector<std::string> sta_figure_names(const std::vector<StaSample>& samples);

// derate

// the refinements of both models at the training lengths, which give u
extern const Refinement derate_finer_sections;
extern const Refinement derate_shorter_step;

bus::BusPoint derate_point(const DerateSample& sample, double length, bool inductance, bus::Wave edge);

// pattern a, RC and RLC, at the training and check lengths of each edge, then the 2N and 1 ps refinements of
// both models at the training lengths
std::vector<bus::BusPoint> derate_points(const DerateSample& sample);
PairPlan plan_derate(const Source& source, const DerateSample& sample);

// noise

// the pattern b points, RC then RLC, of one pair, layer and edge at a length, as the sweep makes them
std::vector<bus::BusPoint> ratio_points(const BusSweep& sweep, const std::string& pair, const std::string& layer,
                                        bus::Wave edge, double length);

// the plan's charge for the bisection runs, which only the sweep's ratios decide. Every level of every curve is taken
// to cross once, alike in each interval of the sweep, so each interval adds its steps of RC and RLC runs at its
// middle length by its share. It gives one time for each curve and level, and the runs that they average
struct AssumedBisection {
    std::vector<double> seconds;
    double runs = 0;
};
AssumedBisection assumed_bisection(const Source& source, const BusSweep& sweep, const NoiseSweep& noise,
                                   const std::function<double(const spice::Deck&)>& charge);

}  // namespace haloop::study
