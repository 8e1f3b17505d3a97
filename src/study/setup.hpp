#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

#include "bus/netlist.hpp"
#include "kit/corner.hpp"
#include "kit/liberty.hpp"
#include "kit/netlist.hpp"

namespace haloop::study {

// a whole file, or an error naming it
std::string read_file(const std::filesystem::path& path);

// where the models, supply and cell netlists of a run come from: the kit, or
// signoff's header and netlist
struct Source {
    kit::Corner corner;
    bus::Supply supply;
    std::optional<std::filesystem::path> netlist;  // signoff's netlist, else the kit's
    bool signoff = false;
};

Source kit_source(const std::string& corner, std::optional<double> supply);

// $SIGNOFF_CORNER, $SIGNOFF_HEADER and $SIGNOFF_NETLIST
Source signoff_source(std::optional<double> supply);
bool under_signoff();

// the header text that signoff gives: model card, .temp and .param vdd
bus::Supply read_header(const std::string& text);

// a cell's Liberty at the source's corner; files are read once
const kit::Library& liberty(const Source& source, const std::string& cell);

// the file taken for a cell, and the older dates passed over
std::string liberty_note(const Source& source, const std::string& cell);

kit::CellNetlist cell_netlist(const Source& source, const std::string& cell);

bus::Thresholds thresholds(const kit::Header& header);

// a single-input driver, and a receiver switched on its first input with side pins sensitising it
bus::CellUse driver_use(const Source& source, const std::string& cell);
bus::CellUse receiver_use(const Source& source, const std::string& cell);

// the driver's output resistance, from its delay tables' slope at the largest loads; sets stop times only
double driver_resistance(const Source& source, const std::string& cell);

std::filesystem::path osdi_library();

}  // namespace haloop::study
