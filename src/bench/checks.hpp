#pragma once

#include <string>

#include "bus/netlist.hpp"
#include "spice/pool.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// linear check bounds
inline constexpr double rc_delay_tolerance = 5;   // %
inline constexpr double rc_glitch_tolerance = 10;  // %

// Subcircuits with ports A Y VDD VSS. The driver copies A to Y through a series resistor, and the receiver loads A
// with a capacitor and copies it to Y.
bus::CellUse linear_driver(const std::string& name, double resistance);
bus::CellUse linear_receiver(double capacitance);

// Gives 0.69 Rd (C + Cl) + 0.38 R C + 0.69 R Cl in ps, from ohm and fF.
double rc_delay_formula(double driver, double resistance, double capacitance, double load);

// The victim's ladder as build_ladder writes it, with every other conductor's node grounded, stepped through the
// linear driver. "delay" is measured from the input's 50 % to the far end's.
spice::Deck rc_delay_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd);

struct VictimWire {
    double resistance = 0;   // ohm
    double ground = 0;       // fF
    double coupling = 0;     // fF, to every neighbour together
};
VictimWire victim_wire(const bus::Geometry& geometry, const CheckCase& check);

spice::Deck rc_glitch_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd);

double charge_sharing_glitch(const VictimWire& wire, double pin, double vdd);  // vdd Cc / (Cc + Cg + Cpin), mV

// Gives the fall below the high rail in mV. An excursion above the rail counts as none.
double falling_glitch(const spice::Result& result, double vdd);

std::vector<std::string> check_misses(const Figures& figures);

Figures run_checks(const bus::Geometry& geometry, const CheckCase& check, double vdd,
                   const spice::PoolSettings& settings);

}  // namespace haloop::study
