#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "bus/pattern.hpp"
#include "bus/window.hpp"
#include "kit/netlist.hpp"
#include "spice/deck.hpp"

namespace haloop::bus {

struct CellUse {
    kit::CellNetlist netlist;
    std::string input;                   // the switching input
    std::string output;
    std::map<std::string, bool> side;    // held side inputs
    bool inverting = false;
};

// Ports go in .subckt order, with the supplies on vdd and 0 and the side inputs tied to their levels. A port with
// no connection is refused.
std::string instance_line(const std::string& name, const CellUse& cell, const std::string& input_node,
                          const std::string& output_node);

struct Supply {
    std::string header;                          // .include, .temp, .param vdd lines
    double vdd = 0;
    std::vector<std::filesystem::path> loads;    // files the header loads
};

// Liberty thresholds in per cent
struct Thresholds {
    double input_rise = 50, input_fall = 50;
    double output_rise = 50, output_fall = 50;
    double slew_lower = 10, slew_upper = 90;
};

inline constexpr double ramp_start = 20;  // ps
inline constexpr double default_step = 5;  // ps, the step of every deck but the convergence study's

struct BusPoint {
    std::string pair;          // the driver and receiver pair's flavour tag (r, l, sl), or empty
    std::string layer = "m6";  // the victim's layer
    double length = 1000;      // um
    Pattern pattern = Pattern::a;
    bool inductance = false;
    Wave edge = Wave::rise;    // at the victim's far end
    int sections = 0;          // 0 takes letter_sections
    double step = default_step;  // transient print step, ps (ngspice's largest step is the smaller of it and stop / 50)
    double ramp = 80;          // input 0 to 100 %, ps
    double load = 2;           // receiver output load, fF
    double driver_resistance = 0;  // ohm, sets the stop time only

    std::string name() const;     // r_m6_1000_a_rlc_rise, then the variant
    std::string prefix() const;   // r_, or empty where the point has no pair
    std::string variant() const;  // _n8 for a set section count, _t1ps for another step, else empty
};

// Five Elmore delays of the victim's path after the ramp ends, ps.
double stop_time(const Geometry& geometry, const BusPoint& point);

// reports' sentence on step limit
std::string step_limit_sentence(double step);

// Every signal gets the driver, and the victim gets victim_driver where one is given.
spice::Deck bus_deck(const Geometry& geometry, const BusPoint& point, const CellUse& driver,
                     const CellUse& receiver, const Supply& supply, const Thresholds& thresholds,
                     const CellUse* victim_driver = nullptr);

// measure names per pattern
std::vector<std::string> bus_measures(Pattern pattern);

}  // namespace haloop::bus
