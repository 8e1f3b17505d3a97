#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace haloop::kit {

// index_1 always holds the input transition and index_2 the output load, whatever order the template gives.
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]

    // Bilinear inside the table and linear beyond its edges, as STA tools do.
    double at(double x1, double x2) const;
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string timing_type;   // empty where the group gives none (combinational)
    std::string when;
    std::string sdf_cond;
    Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    double capacitance = 0;      // library capacitance unit
    double max_capacitance = 0;  // 0 where the pin has none
    std::string related_power_pin, related_ground_pin;
    std::vector<TimingArc> timing;
};

struct PgPin {
    std::string name;
    std::string pg_type;       // primary_power, primary_ground
    std::string voltage_name;
};

struct Cell {
    std::string name;
    std::optional<double> area;  // um2, where the cell group gives one
    std::vector<PgPin> pg_pins;
    std::vector<std::string> pin_order;  // as the file lists them
    std::map<std::string, Pin> pins;
};

struct Header {
    std::string library;
    double nom_voltage = 0;
    double nom_temperature = 0;
    double time_unit = 0;         // s
    double capacitance_unit = 0;  // F
    double input_threshold_rise = 0, input_threshold_fall = 0;    // %
    double output_threshold_rise = 0, output_threshold_fall = 0;  // %
    double slew_lower_rise = 0, slew_lower_fall = 0;              // %
    double slew_upper_rise = 0, slew_upper_fall = 0;              // %
    double slew_derate = 1;
};

struct Library {
    std::filesystem::path file;
    Header header;
    std::map<std::string, Cell> cells;
};

// Reads a .lib or .lib.gz. A missing cell or header field is refused.
Library read_liberty(const std::filesystem::path& file, const std::vector<std::string>& cells);

struct LibertyChoice {
    std::filesystem::path file;
    std::vector<std::filesystem::path> passed_over;  // older dates of the same group
};

// Searches the newest date of each file group at a process corner (TT, FF, SS). A cell in no file or in more than
// one is refused, and so are two files of a group with the same date.
LibertyChoice find_liberty(const std::string& cell, const std::string& process,
                           const std::filesystem::path& folder);

// the folder $FLOW_HOME/platforms/asap7/lib/NLDM
std::filesystem::path kit_liberty_folder();

}  // namespace haloop::kit
