#pragma once

#include <string>
#include <vector>

#include "bus/netlist.hpp"
#include "bus/pattern.hpp"
#include "bus/window.hpp"
#include "wire/ladder.hpp"

namespace haloop::sta {

inline constexpr const char* top_module = "bus";

// instance names of the deck
std::string driver_instance(const bus::Signal& signal);    // XDm6_7
std::string receiver_instance(const bus::Signal& signal);  // XRm6_7

// One driver and one receiver for each signal, with side inputs tied as the deck ties them.
std::string verilog(const bus::Window& window, const bus::CellUse& driver, const bus::CellUse& receiver);

// Capacitance in fF and resistance in ohm, on nodes named as in the SPEF (XDm6_7:Y, m6_7:3, XRm6_7:A).
struct GroundCap {
    std::string node;
    double value = 0;
};

struct CouplingCap {
    std::string node;
    int other = -1;  // index of the other net
    std::string other_node;
    double value = 0;
};

struct Resistor {
    std::string from, to;
    double value = 0;
};

struct Net {
    std::string name;  // m6_7
    int signal = -1;   // index into the window's signals
    std::string driver_pin, receiver_pin;
    std::string driver_cell, receiver_cell;
    std::vector<GroundCap> ground;
    std::vector<CouplingCap> couplings;
    std::vector<Resistor> resistors;

    double total() const;  // ground plus coupling, fF
};

struct Parasitics {
    std::vector<Net> nets;  // in the window's signal order

    const Net& net(const std::string& name) const;
};

// Capacitance to power, ground and grid conductors, which are AC ground, becomes ground capacitance. Pin
// capacitance is left to the Liberty.
Parasitics extract(const bus::Window& window, const wire::Ladder& ladder, const bus::CellUse& driver,
                   const bus::CellUse& receiver);

// The Miller factor is 0 for equal edges, 1 where a side is held and opposite for opposite edges.
double switching_factor(bus::Wave first, bus::Wave second, double opposite);

// couplings grounded by switching factor
Parasitics decouple(const Parasitics& parasitics, const std::vector<bus::Wave>& waves, double opposite);

// One factor grounds every coupling on both of its nets, as the late SPEF has them.
Parasitics ground_couplings(const Parasitics& parasitics, double factor);

// IEEE 1481 with // comments
std::string spef(const Parasitics& parasitics, const std::vector<std::string>& comments);

struct SdcSettings {
    double input_slew = 64;  // ps, between the kit's slew thresholds
    double load = 2;         // fF on every output
    double period = 10000;   // ps, of the virtual clock
};

// virtual clock, slew and load
std::string base_sdc(const SdcSettings& settings);

// a wire class's late derate
struct NetDerate {
    bus::Wave edge = bus::Wave::rise;  // at the load pins
    double value = 1;
    std::vector<std::string> nets;
    std::vector<std::string> comments;  // # lines above the command
};

// six decimals per derate
std::string derated_sdc(const std::string& base, const std::vector<std::string>& comments,
                        const std::vector<NetDerate>& derates);

// Gives one derate for each expected class (edge and nets) in its order. A garbled set_timing_derate line, a
// missing class, a class given twice and a derate of no expected class throw.
std::vector<NetDerate> read_derates(const std::string& text, const std::vector<NetDerate>& expected);

}  // namespace haloop::sta
