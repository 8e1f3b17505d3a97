#pragma once

#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "analysis/crossing.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

struct NoiseCurve {
    std::string pair;   // flavour tag
    std::string layer;
    bus::Wave edge = bus::Wave::rise;
    std::vector<RatioPoint> sweep;       // at the sweep's lengths
    std::vector<RatioPoint> points;      // the sweep's and every bisection run's, by length
    std::vector<Threshold> thresholds;   // one for each level, in the order of NoiseOutcome::levels

    std::string prefix() const;  // r_m6_rise
};

struct LayerWindow {
    std::string layer;
    double resistance = 0;   // ohm/um
    double inductance = 0;   // H/um, the victim's loop inductance alone at 5 GHz
    double capacitance = 0;  // F/um, to ground and every neighbour
    double rise_time = 0;    // s, 10 to 90 % of the input ramp
    InductanceWindow window;
};

struct NoiseOutcome {
    bool ok = false;
    double u = 0;
    std::vector<double> levels;  // 1, 1 + u, then the study's
    std::vector<NoiseCurve> curves;
    std::vector<LayerWindow> windows;
    size_t bisection_runs = 0;
    Figures figures;
};

// Keeps points in order of length. A point at a length already there is dropped, which happens when a midpoint
// falls on a sweep length.
void insert_point(std::vector<RatioPoint>& points, RatioPoint point);

std::string level_tag(size_t index, double level);  // 1, 1_plus_u, 1_05

std::vector<NoiseCurve> noise_curves(const BusSweep& sweep, const Figures& bus_figures);

LayerWindow layer_window(const std::string& layer, double ramp_2080, const spice::PoolSettings& settings);

NoiseOutcome run_noise(const Study& study, const Source& source, const spice::PoolSettings& settings,
                       const Figures& bus_figures, std::ostream& out);

}  // namespace haloop::study
