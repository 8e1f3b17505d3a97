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

// R, L or SL from _75t_R
std::string flavour(const std::string& cell);

// the file under $PDK_ROOT/asap7/netlist
std::filesystem::path kit_netlist(const std::string& flavour);

CellNetlist read_cell(const std::filesystem::path& file, const std::string& cell);

}  // namespace haloop::kit
