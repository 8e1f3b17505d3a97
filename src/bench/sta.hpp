#pragma once

#include <filesystem>
#include <functional>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "analysis/correlation.hpp"
#include "bench/pair_views.hpp"
#include "bus/netlist.hpp"
#include "spice/pool.hpp"
#include "sta/opensta.hpp"
#include "sta/range.hpp"
#include "sta/views.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

struct StaOutcome {
    bool ok = false;  // false when a run failed, a fit could not be made or a pattern has no compared path
    std::vector<Comparison> stages, paths;  // judged paths only
    size_t warnings = 0;
    size_t beyond = 0;     // paths beyond the table, not judged
    double headroom = 100; // least over the paths inside the table, per cent
    Figures figures;       // the fitted factors, then the delays and slews of every timed path
};

struct TimedPath {
    bus::BusPoint point;
    double spice_stage = 0, spice_path = 0, spice_slew = 0;  // ps
    bool timed = false;  // by OpenSTA
    sta::StaPath path;
    sta::RangeCheck range;
    enum Role { plain, train, check } role = plain;
};

// Gives false when a training path lies beyond the tables, or when pattern a or c has no judged path.
bool judge_paths(const std::vector<TimedPath>& timed, const std::function<bool(const std::string&)>& about_victim,
                 StaOutcome& outcome, std::ostream& out);

// Writes the views in views_root/TAG and the comment lines to out.
StaOutcome run_sta(const StaSample& sample, const Source& source, const spice::PoolSettings& settings,
                   const std::filesystem::path& views_root, const std::string& run_name, std::ostream& out);

Figures sta_figures(const std::vector<StaOutcome>& outcomes, std::ostream& out);

}  // namespace haloop::study
