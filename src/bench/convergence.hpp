#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// converged wire model limits
inline constexpr double converged_delay_pct = 1;
inline constexpr double converged_glitch_pct = 2;

struct FigureChange {
    std::string corner;
    bus::BusPoint point;  // the run at the bus's count and the 5 ps step
    std::string part;     // delay_ps, glitch_mv, ...
    double value = 0;
    std::vector<std::optional<double>> changes;  // per refinement, per cent, empty where not run
};

struct RatioChange {
    std::string corner;
    std::string layer;
    double length = 0;
    bus::Wave edge = bus::Wave::rise;
    double ratio = 0;
    std::vector<std::optional<double>> changes;  // per refinement, absolute
};

struct SectionChoice {
    double length = 0;
    int count = 0;    // the bus's count N
    int chosen = 0;   // least count shown converged, 0 for none
    std::string reason;
};

struct ConvergenceResult {
    std::vector<FigureChange> changes;
    std::vector<RatioChange> ratios;
    std::vector<SectionChoice> sections;
    double u = 0;                  // largest change of the noise ratio against the base runs
    double step_delay_pct = 0;     // largest change under a shorter step
    double step_glitch_pct = 0;
    bool step_converged = true;
};

using CornerFigures = std::vector<std::pair<std::string, Figures>>;

ConvergenceResult converge(const Study& study, const CornerFigures& corners);

// A noise study reads u from this Markdown report.
std::string convergence_report(const Study& study, const ConvergenceResult& result, const std::string& commit,
                               const std::string& ngspice);

}  // namespace haloop::study
