#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace haloop::kit {

struct CellNetlist {
    std::string name;
    std::vector<std::string> ports;  // in .subckt order
    std::string text;                // the cell's .subckt and every PM_ subcircuit it calls, ready for ngspice
};

// R, L or SL from a name such as BUFx10_ASAP7_75t_R
std::string flavour(const std::string& cell);

// $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp
std::filesystem::path kit_netlist(const std::string& flavour);

// the cell's subcircuit from a kit .sp file or from signoff's netlist
CellNetlist read_cell(const std::filesystem::path& file, const std::string& cell);

}  // namespace haloop::kit
