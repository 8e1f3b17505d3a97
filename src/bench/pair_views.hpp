#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "analysis/correlation.hpp"
#include "bus/netlist.hpp"
#include "bus/window.hpp"
#include "kit/liberty.hpp"
#include "spice/pool.hpp"
#include "sta/opensta.hpp"
#include "sta/range.hpp"
#include "sta/views.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::study {

// ngspice's stage, path and far-end slew of one run, ps
struct Measured {
    double stage = 0, path = 0, slew = 0;
};

// the measures delay, path and slew1090 of a run that ended well
Measured read_measured(const spice::Result& result);

// whether every run ended well, each failed run named on stderr
bool all_ran(const std::vector<spice::Result>& results);

// the header of a decoupled SPEF
std::vector<std::string> decoupled_comments(const std::string& victim, bus::Wave edge, double factor,
                                            const std::vector<double>& lengths, const std::string& run_name);

// the least last input slew index over the tables of the arcs from input to output, 0 where there is none
double last_slew_index(const kit::Cell& cell, const std::string& input, const std::string& output);

// the driver's max_capacitance and the receiver's last input slew index in the Liberty that the block reads
sta::TableLimits table_limits(const Source& source, LibertyFrom from, const Pair& pair);

// the set_input_transition of the study's ramp, in the library's terms
double input_slew(const kit::Header& header, double ramp);

// one length's decoupled SPEF of pattern a, delivered and timed on the base SDC
struct DecoupledTiming {
    double length = 0;     // um
    bool trained = false;  // a training length of the factor
    std::string name;      // r_m6_400_a_rise
    double load = 0;       // fF, the victim's load on its driver
    sta::StaReport report;
};

// the views of one pair's bus on one layer and the OpenSTA runs that read them, in a run folder held for the
// object's life. Make it after the ngspice runs, because they take run folders of their own.
class PairViews {
public:
    PairViews(const Pair& pair, const std::string& layer, double ramp_2080, double load, const Source& source,
              LibertyFrom from, const spice::PoolSettings& settings, const std::filesystem::path& views_folder);

    // the RC ladder's parasitics at a length, every coupling kept
    const sta::Parasitics& plain(double length);

    // writes view as SPEF in a folder of its own and times it with sdc, the base SDC unless named
    // a delivered view is also written to the views folder as NAME.spef
    sta::StaReport time(const std::string& name, const sta::Parasitics& view, const std::vector<std::string>& comments,
                        bool deliver, const std::filesystem::path& sdc = {});

    // k_E of an edge, fitted to the ngspice RC stage delays of pattern a at the lengths, or nothing after the
    // reason on stderr when the fit is undecided
    std::optional<FactorFit> fit_opposite(bus::Wave edge, const std::vector<double>& lengths,
                                          const std::vector<double>& measured);

    // the decoupled SPEF of pattern a for an edge
    sta::Parasitics decoupled(double length, bus::Wave edge, double factor);

    // the decoupled SPEF of an edge at the training lengths, then at the check lengths, each delivered as
    // PREFIX_LENGTH_a_EDGE.spef with a header that names factor as fitted at the training lengths
    std::vector<DecoupledTiming> time_decoupled(bus::Wave edge, double factor, const std::vector<double>& train_lengths,
                                                const std::vector<double>& check_lengths, const std::string& run_name);

    // the victim's load on its driver: the view's total on the victim net and the receiver's pin
    double load(const sta::Parasitics& view) const;

    // the place of one timed path in the tables, by its load, ngspice's far-end slew and the report
    sta::RangeCheck range(double load, double spice_slew, const sta::StaPath& path,
                          const sta::StaReport& report) const;

    // whether a range reason names the victim's pins, or is not an OpenSTA violation
    bool about_victim(const std::string& reason) const;

    const std::string& prefix() const { return prefix_; }  // r_m6
    const std::string& victim() const { return run_.victim; }
    const std::filesystem::path& views_folder() const { return views_folder_; }
    const std::filesystem::path& base_sdc() const { return run_.sdc; }
    const bus::Window& window() const { return window_; }
    const sta::TableLimits& limits() const { return limits_; }
    std::filesystem::path folder() const { return folder_.path / "sta"; }
    size_t warnings() const { return warnings_; }

private:
    bus::Window window_;
    bus::CellUse driver_, receiver_;
    sta::TableLimits limits_;
    double pin_ = 0;
    std::string prefix_;
    std::filesystem::path views_folder_;
    spice::HeldFolder folder_;
    sta::StaRun run_;
    std::map<double, sta::Parasitics> plain_;
    size_t warnings_ = 0;
};

}  // namespace haloop::study
