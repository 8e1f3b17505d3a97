#pragma once

#include <string>
#include <vector>

#include "kit/liberty.hpp"

namespace haloop::lib {

using Table = kit::Table;  // input slew (index_1, ps) against load (index_2, fF)

struct Arc {
    std::string related_pin;
    std::string timing_sense;
    std::string timing_type;  // empty for combinational
    std::string when, sdf_cond;
    Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    std::string related_power_pin, related_ground_pin;
    double rise_capacitance = 0, fall_capacitance = 0;  // fF, inputs
    double max_transition = 0;                          // ps, inputs
    std::vector<Arc> timing;
};

struct Leakage {
    std::string when;
    double power = 0;  // nW
};

struct Cell {
    std::string name;
    double area = 0;  // um2
    std::vector<kit::PgPin> pg_pins;
    std::vector<Leakage> leakage;
    std::vector<Pin> pins;
};

struct Library {
    std::string name;       // haloop_asap7_tt
    std::string generator;  // the command that wrote it, for the first line
    double vdd = 0;         // V
    double temperature = 0; // C
    double process = 1;
    kit::Header thresholds; // the kit's percentages and slew derate
    std::vector<Cell> cells;
};

// a table that is not rectangular or holds a value that is not a finite number, a slew that is not positive, or a
// pin without its attributes is refused, naming the cell, pin and table. An output's max_capacitance is its
// transition reach at the library's max_transition, the last slew index
std::string write_liberty(const Library& library);

// the largest load at which no transition entry of an output passes max_transition, at any arc and input slew. Each
// slew row gives the load where it first passes, interpolated linearly from the load before, or the last load index
// where it never passes, and the least of these is taken. Refused where an entry passes at the first load, because
// the pin then has no legal load
double transition_reach(const std::string& cell, const Pin& pin, double max_transition);

double mean_leakage(const Cell& cell);

}  // namespace haloop::lib
