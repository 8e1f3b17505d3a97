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

// the comment above a class's derate line, which calls a derate below 1 a speed-up
std::string class_comment(const std::string& name, bus::Wave edge, const std::string& span, double u, double derate);

// the comment line of a class's fit, each training pushout beside its wire delay, without its leading "# "
// refused unless both lists hold the same number of lengths, at least one
std::string class_line(const std::string& name, bus::Wave edge, const std::string& span, double derate, double u,
                       const std::vector<double>& pushouts, const std::vector<double>& wires);

// the views (by path) and figures that two passes of the bench wrote differently, or that one pass alone wrote
std::vector<std::string> differing_views(const std::map<std::string, std::string>& first,
                                         const std::map<std::string, std::string>& second);
std::vector<std::string> differing_figures(const Figures& first, const Figures& second);

// the nets of a wire class, the signal wires of its layer in the window
// refused for a layer with none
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

// runs one sample at the source's corner, with its views in views_root/TAG and its comment lines on out
DerateOutcome run_derate(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                         const std::filesystem::path& views_root, const std::string& run_name, std::ostream& out);

// the judged worsts and counts over every sample, then each sample's figures
Figures derate_figures(const std::vector<DerateOutcome>& outcomes);

}  // namespace haloop::study
