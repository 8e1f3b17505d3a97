#pragma once

#include <string>
#include <vector>

#include "wire/ladder.hpp"

namespace haloop::bus {

// given wires, assumed return grid
struct Geometry {
    double resistance = 0.25;           // ohm/um
    double ground_capacitance = 0.10;   // fF/um
    double coupling_capacitance = 0.07; // fF/um to each neighbour on the layer
    double pitch = 0.6;                 // um
    double width = 0.3;
    double thickness = 0.33;
    double layer_separation = 1.2;      // m6 to m4, centre to centre
    double grid_width = 1.2;
    double grid_thickness = 0.5;
    double grid_pitch = 2.4;
    double grid_offset = 1.2;           // above m6 and below m4, centre to centre
    double grid_resistance = 0.02;      // ohm/um
};

inline constexpr int groups_per_layer = 5;
inline constexpr int signals_per_group = 3;
inline constexpr int signals_per_layer = groups_per_layer * signals_per_group;
inline constexpr int wires_per_layer = signals_per_layer + groups_per_layer + 1;
inline constexpr int grid_strips = 7;
inline constexpr int victim_slot = signals_per_layer / 2;  // middle signal of the middle group

struct Signal {
    std::string layer;  // m6 or m4
    int slot = 0;       // 0 .. 14 across the layer
    int conductor = 0;  // index into the window's conductors
};

struct Window {
    std::vector<wire::Conductor> conductors;
    std::vector<wire::Coupling> couplings;
    std::vector<Signal> signals;  // m6 slots first, then m4
    int victim = 0;               // index into signals

    int signal_index(const std::string& layer, int slot) const;
    std::vector<int> neighbours(int signal) const;  // signals adjacent on the same layer
};

// m6 lies above m4 and each layer reads P S S S G S S S P ... Grid strips run above m6 and below m4.
Window make_window(const Geometry& geometry, const std::string& victim_layer);

std::string signal_name(const Signal& signal);  // m6_7

}  // namespace haloop::bus
