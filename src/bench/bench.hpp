#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "bench/cells.hpp"
#include "bench/derate.hpp"
#include "bench/noise.hpp"
#include "bench/sta.hpp"
#include "study/figures.hpp"
#include "study/plan.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::study {

struct CornerRun {
    std::string corner;
    double vdd = 0;
    std::vector<bus::BusPoint> bus_points;
    Figures bus_figures;
    std::optional<CellSummary> cells;
    std::vector<StaOutcome> sta;
    std::vector<DerateOutcome> derate;
    std::optional<NoiseOutcome> noise;
};

bool run_corner(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected, CornerRun& record);

int bench(const Study& study, const BenchOptions& options, std::ostream& out);

}  // namespace haloop::study
