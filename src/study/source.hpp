#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

#include "bus/netlist.hpp"
#include "kit/corner.hpp"
#include "kit/liberty.hpp"
#include "kit/netlist.hpp"
#include "study/study.hpp"

namespace haloop::study {

// a run's models and netlists
struct Source {
    kit::Corner corner;
    bus::Supply supply;
    std::optional<std::filesystem::path> netlist;  // signoff's netlist, else the kit's
    bool signoff = false;
};

Source kit_source(const std::string& corner, std::optional<double> supply);

// read from $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A supply that the study gives must
// equal $SIGNOFF_VDD, and the header's vdd must be the corner's
Source signoff_source(std::optional<double> supply);
bool under_signoff();

// refused where the header lacks a model card, .temp or .param vdd
bus::Supply read_header(const std::string& text);

// each file read once
const kit::Library& liberty(const Source& source, const std::string& cell);

// chosen file and older dates
std::string liberty_note(const Source& source, const std::string& cell);

// where characterise writes it
std::filesystem::path haloop_liberty_file(const std::string& corner);

// the kit's Liberty at the source's corner, or Haloop's own of the corner. Haloop's file must exist, hold the cell
// and be characterised at the source's supply, and it is read again when it changes
const kit::Library& timing_liberty(const Source& source, LibertyFrom from, const std::string& cell);

kit::CellNetlist cell_netlist(const Source& source, const std::string& cell);

bus::Thresholds thresholds(const kit::Header& header);

// a driver must have a single input. A receiver is switched on its first input, with side pins sensitising it
bus::CellUse driver_use(const Source& source, const std::string& cell);
bus::CellUse receiver_use(const Source& source, const std::string& cell);

// lowv runs the TT models below the 0.70 V of the TT tables. BUFx10_ASAP7_75t_R's delay plus slew, both edges, at
// 80 ps and 92.16 fF grew by this ratio at 0.50 V (the lowv window ratio that haloop characterise prints). The L and
// SL drivers slow down less, so a window sized with it holds for every pair at 0.50 V and above
inline constexpr double lowv_drive_ratio = 1.788;
inline constexpr double lowv_ratio_supply = 0.50;  // V

// how much more slowly the corner's supply drives than the kit's tables of its process. Below 0.50 V at lowv the
// ratio is not measured, so it is refused
double supply_drive_ratio(const kit::Corner& corner);

// from the slope of the delay tables at the largest loads, at the corner's supply. It sets stop times only
double driver_resistance(const Source& source, const std::string& cell);

// BSIM-CMG library in the kit
std::filesystem::path osdi_library();

}  // namespace haloop::study
