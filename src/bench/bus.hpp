#pragma once

#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "study/figures.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

Figures point_figures(const bus::BusPoint& point, const spice::Result& result, double vdd, bool receiver_inverting);

struct BusOutcome {
    Figures figures;                    // every point, then pushout and noise ratio
    std::vector<std::string> failures;  // runs that failed, with their reasons
};

BusOutcome bus_outcome(const BusPlan& plan, const std::vector<spice::Result>& results);

}  // namespace haloop::study
