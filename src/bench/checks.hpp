#pragma once

#include <string>

#include "bus/netlist.hpp"
#include "spice/pool.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

// bounds of the linear checks, per cent
inline constexpr double rc_delay_tolerance = 5;
inline constexpr double rc_glitch_tolerance = 10;

// a subcircuit A Y VDD VSS that copies A through a series resistor
bus::CellUse linear_driver(const std::string& name, double resistance);

// a subcircuit A Y VDD VSS with a capacitor on A and Y a copy of A
bus::CellUse linear_receiver(double capacitance);

// 0.69 Rd (C + Cl) + 0.38 R C + 0.69 R Cl, in ps from ohm and fF
double rc_delay_formula(double driver, double resistance, double capacitance, double load);

// the victim's RC ladder as build_ladder writes it, with every other conductor's node grounded and a step through
// the linear driver, measuring "delay" from the input's 50 % to the far end's
spice::Deck rc_delay_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd);

// the victim's ground and coupling capacitance and its resistance, from the geometry alone
struct VictimWire {
    double resistance = 0;   // ohm
    double ground = 0;       // fF
    double coupling = 0;     // fF, to every neighbour together
};
VictimWire victim_wire(const bus::Geometry& geometry, const CheckCase& check);

// pattern b on the whole window with linear drivers and a weak holder on the victim, rising edge
spice::Deck rc_glitch_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd);

// the charge-sharing glitch vdd Cc / (Cc + Cg + Cpin), in mV
double charge_sharing_glitch(const VictimWire& wire, double pin, double vdd);

// how far the victim's far end is pulled from its high rail toward ground, in mV, with an excursion above the rail
// counted as none
double falling_glitch(const spice::Result& result, double vdd);

// each error figure of run_checks past its bound, with the bound, counting a missing or non-finite figure as a miss
std::vector<std::string> check_misses(const Figures& figures);

// the figures of the three checks, refusing a failed run
Figures run_checks(const bus::Geometry& geometry, const CheckCase& check, double vdd,
                   const spice::PoolSettings& settings);

}  // namespace haloop::study
