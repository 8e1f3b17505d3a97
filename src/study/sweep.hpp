#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "bus/netlist.hpp"
#include "spice/pool.hpp"
#include "study/figures.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::study {

struct BusPlan {
    std::vector<bus::BusPoint> points;
    std::vector<spice::Deck> decks;
    std::vector<bool> receiver_inverting;
    double vdd = 0;
};

// the points of one pair in sweep order, tagged with the pair, without the runs left out and with no driver
// resistance. Without a pair, those of every pair, pair by pair
std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep, const Pair& pair);
std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep);

// the point with the refinement's section count or step
bus::BusPoint refined(const bus::BusPoint& point, const Refinement& refinement);

// the decks of bus points of one pair, with the driver's resistance set for their stop times
struct PairPlan {
    std::vector<bus::BusPoint> points;
    std::vector<spice::Deck> decks;
    bool receiver_inverting = false;
};
PairPlan plan_pair(const Source& source, const Pair& pair, std::vector<bus::BusPoint> points);

// adds one pair's points and decks to a plan of several pairs
void append(BusPlan& plan, const PairPlan& part);

// the sweep's points in order, each followed by its refined runs
BusPlan plan_bus(const Source& source, const BusSweep& sweep, const std::vector<Refinement>& refinements = {});

// the figures of one run: delay, path and slews for patterns a and c, glitches for b
std::vector<std::string> point_parts(bus::Pattern pattern);

// the pushout (pattern a) or noise ratio (pattern b) figure that the point's RC and RLC runs give
std::string summary_name(const bus::BusPoint& point);

// pushout of pattern a (RLC minus RC delay) and noise ratio of pattern b (RLC over RC glitch)
struct Summary {
    std::string name;
    std::string rc, rlc;  // the figures it is made of
    bool ratio = false;
};
std::vector<Summary> summaries(const BusPlan& plan);

// every figure the plan's runs give, in the order they are printed
std::vector<std::string> figure_names(const BusPlan& plan);

}  // namespace haloop::study
