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

struct Measured {
    double stage = 0, path = 0, slew = 0;  // ps, slew 10 to 90 % at the far end
};

Measured read_measured(const spice::Result& result);
bool all_ran(const std::vector<spice::Result>& results);

std::vector<std::string> decoupled_comments(const std::string& victim, bus::Wave edge, double factor,
                                            const std::vector<double>& lengths, const std::string& run_name);

// Gives the least last index_1 over the tables of the arcs from input to output, or 0 where there is none.
double last_slew_index(const kit::Cell& cell, const std::string& input, const std::string& output);

sta::TableLimits table_limits(const Source& source, LibertyFrom from, const Pair& pair);

// Gives the set_input_transition of a 0 to 100 % ramp, under the library's slew thresholds and derate.
double input_slew(const kit::Header& header, double ramp);

struct DecoupledTiming {
    double length = 0;     // um
    bool trained = false;  // a training length of the factor
    std::string name;      // r_m6_400_a_rise
    double load = 0;       // fF, the victim's load on its driver
    sta::StaReport report;
};

// Holds a run folder for its life. Make it after the ngspice runs, because they take run folders of their own.
class PairViews {
public:
    PairViews(const Pair& pair, const std::string& layer, double ramp_2080, double load, const Source& source,
              LibertyFrom from, const spice::PoolSettings& settings, const std::filesystem::path& views_folder);

    // views and timing
    const sta::Parasitics& plain(double length);

    // Times the view with sdc, or with the base SDC when none is given. A delivered view is also written to the
    // views folder as NAME.spef.
    sta::StaReport time(const std::string& name, const sta::Parasitics& view, const std::vector<std::string>& comments,
                        bool deliver, const std::filesystem::path& sdc = {});

    // Fits k_E to the ngspice RC stage delays of pattern a. An undecided fit gives nothing, with the reason on
    // stderr.
    std::optional<FactorFit> fit_opposite(bus::Wave edge, const std::vector<double>& lengths,
                                          const std::vector<double>& measured);

    sta::Parasitics decoupled(double length, bus::Wave edge, double factor);

    std::vector<DecoupledTiming> time_decoupled(bus::Wave edge, double factor, const std::vector<double>& train_lengths,
                                                const std::vector<double>& check_lengths, const std::string& run_name);

    // table range
    double load(const sta::Parasitics& view) const;  // fF, the view's victim net and the receiver's pin
    sta::RangeCheck range(double load, double spice_slew, const sta::StaPath& path,
                          const sta::StaReport& report) const;

    // True for a reason at the victim's pins and for a reason that is not an OpenSTA violation.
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
