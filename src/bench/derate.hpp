#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "bus/netlist.hpp"
#include "bus/window.hpp"
#include "spice/pool.hpp"
#include "study/figures.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

std::string class_comment(const std::string& name, bus::Wave edge, const std::string& span, double u, double derate);

// Gives the fit line of a class without its leading "# ". Lists that are empty or differ in size are refused.
std::string class_line(const std::string& name, bus::Wave edge, const std::string& span, double derate, double u,
                       const std::vector<double>& pushouts, const std::vector<double>& wires);

// second pass differences
std::vector<std::string> differing_views(const std::map<std::string, std::string>& first,
                                         const std::map<std::string, std::string>& second);
std::vector<std::string> differing_figures(const Figures& first, const Figures& second);

// A wire class holds the signal wires of its layer in the window. A layer with none is refused.
std::vector<std::string> class_nets(const bus::Window& window, const std::string& layer);

struct DerateOutcome {
    bool ok = false;  // false when a run failed, a fit could not be made or a judged class has no unseen point
    std::vector<double> stage_ratios;  // every unseen point inside the tables, derated SDC
    std::vector<double> path_errors;   // per cent, signed
    std::vector<double> gate_ratios;   // unseen points of resolved classes
    size_t classes_judged = 0;
    size_t late_optimistic = 0;
    size_t warnings = 0;
    size_t repeat_differences = 0;  // views and figures that a second pass from the same runs wrote otherwise
    Figures figures;
};

// Writes the views in views_root/TAG and the comment lines to out.
DerateOutcome run_derate(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                         const std::filesystem::path& views_root, const std::string& run_name, std::ostream& out);

Figures derate_figures(const std::vector<DerateOutcome>& outcomes);

}  // namespace haloop::study
