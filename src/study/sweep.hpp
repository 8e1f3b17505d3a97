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

// points in sweep order, without the runs left out and with no driver resistance. Without a pair, every pair's
// points, pair by pair
std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep, const Pair& pair);
std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep);

bus::BusPoint refined(const bus::BusPoint& point, const Refinement& refinement);

struct PairPlan {
    std::vector<bus::BusPoint> points;
    std::vector<spice::Deck> decks;
    bool receiver_inverting = false;
};
PairPlan plan_pair(const Source& source, const Pair& pair, std::vector<bus::BusPoint> points);

void append(BusPlan& plan, const PairPlan& part);

// each point, then its refinements
BusPlan plan_bus(const Source& source, const BusSweep& sweep, const std::vector<Refinement>& refinements = {});

std::vector<std::string> point_parts(bus::Pattern pattern);

std::string summary_name(const bus::BusPoint& point);

// pushout of pattern a is RLC minus RC delay, and noise ratio of pattern b is RLC over RC glitch
struct Summary {
    std::string name;
    std::string rc, rlc;  // the figures it is made of
    bool ratio = false;
};
std::vector<Summary> summaries(const BusPlan& plan);

// figures in print order
std::vector<std::string> figure_names(const BusPlan& plan);

}  // namespace haloop::study
