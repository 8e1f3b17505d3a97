#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

#include "bus/netlist.hpp"
#include "spice/pool.hpp"
#include "sta/range.hpp"
#include "study/correlation.hpp"
#include "study/setup.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// the ngspice RC runs of a sample: pattern c at the plain lengths, pattern a at the training and check
// lengths, each edge
std::vector<bus::BusPoint> sta_points(const StaSample& sample);

// the decks of those runs, with the driver's resistance set for their stop times
struct StaPlan {
    std::vector<bus::BusPoint> points;
    std::vector<spice::Deck> decks;
};
StaPlan plan_sta(const Source& source, const StaSample& sample);

// the least last input slew index over the tables of the arcs from input to output, 0 where there is none
double last_slew_index(const kit::Cell& cell, const std::string& input, const std::string& output);

// the driver's max_capacitance and the receiver's last input slew index in the kit's Liberty
sta::TableLimits table_limits(const Source& source, const Pair& pair);

// the set_input_transition of the study's ramp, in the library's terms
double input_slew(const kit::Header& header, double ramp);

// the figures that the bench prints besides the worst errors and the warning count, in order
std::vector<std::string> sta_figure_names(const std::vector<StaSample>& samples);

struct StaOutcome {
    bool ok = false;  // false when a run failed, a fit could not be made or a pattern has no compared path
    std::vector<Comparison> stages, paths;  // judged paths only
    size_t warnings = 0;
    size_t beyond = 0;     // paths beyond the table, not judged
    double headroom = 100; // least over the paths inside the table, per cent
    Figures figures;       // the fitted factors, then the delays and slews of every timed path
};

// runs one sample at the source's corner and writes its views to views_root/TAG; comment lines go to out
StaOutcome run_sta(const StaSample& sample, const Source& source, const spice::PoolSettings& settings,
                   const std::filesystem::path& views_root, const std::string& run_name, std::ostream& out);

// the worst errors, counts and headroom over every sample, then each sample's figures
Figures sta_figures(const std::vector<StaOutcome>& outcomes, std::ostream& out);

}  // namespace haloop::study
