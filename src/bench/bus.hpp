#pragma once

#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "study/figures.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// far-end and receiver-output figures of one run, in ps and mV
Figures point_figures(const bus::BusPoint& point, const spice::Result& result, double vdd, bool receiver_inverting);

struct BusOutcome {
    Figures figures;                    // every point, then pushout and noise ratio
    std::vector<std::string> failures;  // runs that failed, with their reasons
};

// refuses results that do not match the plan and an RC glitch that leaves the noise ratio without a value
BusOutcome bus_outcome(const BusPlan& plan, const std::vector<spice::Result>& results);

}  // namespace haloop::study
