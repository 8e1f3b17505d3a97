#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "bus/pattern.hpp"

namespace haloop::sta {

// inputs and reported path
struct StaRun {
    std::vector<std::filesystem::path> liberty;  // the kit's files (message 1212 is suppressed for the SIMPLE ones only)
    std::filesystem::path verilog, spef, sdc;
    std::string victim = "m6_7";                 // net name
    std::string driver_pin = "XDm6_7/Y";
    std::string receiver_pin = "XRm6_7/A";
    std::string input_port = "in_m6_7";
    std::string output_port = "out_m6_7";
};

// victim path edge, ps
struct StaPath {
    bus::Wave edge = bus::Wave::rise;  // at the far end
    double path = 0;                   // input port to output port
    double stage = 0;                  // input port to the receiver's input pin
    double wire = 0;                   // driver output pin to receiver input pin
    double far_slew = 0;               // at the receiver's input pin, between the Liberty's slew thresholds
};

struct Violation {
    std::string check;  // max_capacitance or max_slew
    std::string pin;
    double limit = 0;
    double value = 0;
};

struct StaReport {
    std::vector<StaPath> paths;            // rise and fall
    std::vector<Violation> violations;
    double victim_wire_capacitance = 0;    // fF, as OpenSTA reads the SPEF
    std::vector<std::string> warnings;     // every line of the log that OpenSTA printed as a warning or error

    const StaPath& path(bus::Wave edge) const;
};

// Reads the JSON that tcl/sta.tcl writes. A missing or garbled path, section or number throws.
StaReport parse_report(const std::string& json, const std::string& log);

// Runs run.tcl in folder with its log in sta.log. A missing program, a non-zero exit or an unreadable report
// throws, naming the log.
StaReport run_opensta(const StaRun& run, const std::filesystem::path& folder, const std::string& program = "sta");

}  // namespace haloop::sta
