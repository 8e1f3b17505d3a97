#include "bench/checks.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "wire/ladder.hpp"
#include "wire/loop.hpp"

namespace haloop::study {

namespace {

std::string farads(double femto)
{
    return spice::number(femto * 1e-15);
}

std::string seconds(double pico)
{
    return spice::number(pico * 1e-12);
}

bus::CellUse linear_cell(const std::string& name, const std::string& body)
{
    bus::CellUse cell;
    cell.netlist.name = name;
    cell.netlist.ports = {"A", "Y", "VDD", "VSS"};
    cell.netlist.text = fmt::format(".subckt {} A Y VDD VSS\n{}.ends {}\n", name, body, name);
    cell.input = "A";
    cell.output = "Y";
    return cell;
}

double error_pct(double value, double reference)
{
    return (value - reference) / reference * 100;
}

constexpr double step_ramp = 1;  // ps, 0 to 100 %, short against every time constant of the ladder

}  // namespace

bus::CellUse linear_driver(const std::string& name, double resistance)
{
    return linear_cell(name, fmt::format("Ecopy copy VSS A VSS 1\nRout copy Y {}\n", spice::number(resistance)));
}

bus::CellUse linear_receiver(double capacitance)
{
    return linear_cell("LINEAR_RECEIVER", fmt::format("Cin A VSS {}\nEcopy Y VSS A VSS 1\n", farads(capacitance)));
}

double rc_delay_formula(double driver, double resistance, double capacitance, double load)
{
    return (0.69 * driver * (capacitance + load) + 0.38 * resistance * capacitance + 0.69 * resistance * load) * 1e-3;
}

VictimWire victim_wire(const bus::Geometry& geometry, const CheckCase& check)
{
    auto window = bus::make_window(geometry, check.layer);
    VictimWire wire;
    wire.resistance = geometry.resistance * check.length;
    wire.ground = geometry.ground_capacitance * check.length;
    wire.coupling = geometry.coupling_capacitance * check.length * window.neighbours(window.victim).size();
    return wire;
}

spice::Deck rc_delay_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd)
{
    // victim ladder
    auto window = bus::make_window(geometry, check.layer);
    int sections = wire::letter_sections(check.length);
    auto ladder = wire::build_ladder(window.conductors, window.couplings, check.length, sections, false);
    int index = window.signals[window.victim].conductor;
    const auto& victim = window.conductors[index];

    // victim elements, neighbours grounded
    std::set<std::string> own;
    for (int k = 0; k <= sections; ++k)
        own.insert(wire::node(victim, k, sections));
    std::string wires;
    for (const auto& element : ladder.elements) {
        bool mine =
            element.conductor == index || (element.kind == wire::Element::capacitor && element.other == index);
        if (!mine)
            continue;
        std::string a = own.count(element.node_a) ? element.node_a : "0";
        std::string b = own.count(element.node_b) ? element.node_b : "0";
        wires += fmt::format("{} {} {} {}\n", element.name, a, b, spice::number(element.value));
    }

    // deck from template
    auto wire = victim_wire(geometry, check);
    double formula = rc_delay_formula(check.driver, wire.resistance, wire.ground + wire.coupling, check.load);
    spice::Deck deck;
    deck.name = fmt::format("rc_delay_{}_{}", check.layer, spice::number(check.length));
    deck.measures = {"delay"};
    deck.text = spice::fill(spice::read_template("linear.sp"), {
        {"name", deck.name},
        {"start", seconds(bus::ramp_start)},
        {"end", seconds(bus::ramp_start + step_ramp)},
        {"vdd", spice::number(vdd)},
        {"near", wire::node(victim, 0, sections)},
        {"driver", spice::number(check.driver)},
        {"wires", wires},
        {"far", wire::node(victim, sections, sections)},
        {"load", farads(check.load)},
        {"stop", seconds(bus::ramp_start + step_ramp + 5 * formula)},
        {"half", spice::number(vdd / 2)},
    });
    return deck;
}

spice::Deck rc_glitch_deck(const bus::Geometry& geometry, const CheckCase& check, double vdd)
{
    // pattern b point
    bus::BusPoint point;
    point.layer = check.layer;
    point.length = check.length;
    point.pattern = bus::Pattern::b;
    point.inductance = false;
    point.edge = bus::Wave::rise;
    point.driver_resistance = check.driver;

    // linear cells and deck
    auto driver = linear_driver("LINEAR_DRIVER", check.driver);
    auto holder = linear_driver("LINEAR_HOLDER", check.holder);
    auto receiver = linear_receiver(check.pin);
    bus::Supply supply;
    supply.vdd = vdd;
    auto deck = bus::bus_deck(geometry, point, driver, receiver, supply, bus::Thresholds{}, &holder);
    deck.name = "rc_glitch_" + point.name();
    return deck;
}

double charge_sharing_glitch(const VictimWire& wire, double pin, double vdd)
{
    return vdd * wire.coupling / (wire.coupling + wire.ground + pin) * 1e3;
}

double falling_glitch(const spice::Result& result, double vdd)
{
    return std::max(0.0, vdd - result.measures.at("far_min")) * 1e3;
}

std::vector<std::string> check_misses(const Figures& figures)
{
    // figure bounds
    const std::pair<const char*, double> bounds[] = {
        {"loop_alone_error_pct", wire::loop_tolerance},
        {"loop_in_phase_error_pct", wire::loop_tolerance},
        {"rc_delay_error_pct", rc_delay_tolerance},
        {"rc_glitch_error_pct", rc_glitch_tolerance},
    };

    // missing or past bound
    std::vector<std::string> misses;
    for (const auto& [name, bound] : bounds) {
        auto found =
            std::find_if(figures.begin(), figures.end(), [&](const auto& entry) { return entry.first == name; });
        if (found == figures.end())
            misses.push_back(fmt::format("{} is missing", name));
        else if (!(std::abs(found->second) <= bound))
            misses.push_back(fmt::format("{} = {:.4g} is past {} %", name, found->second, bound));
    }
    return misses;
}

Figures run_checks(const bus::Geometry& geometry, const CheckCase& check, double vdd,
                   const spice::PoolSettings& settings)
{
    // linear checks
    auto results = spice::run_all({rc_delay_deck(geometry, check, vdd), rc_glitch_deck(geometry, check, vdd)},
                                  settings);
    for (const auto& result : results)
        if (!result.ok)
            throw Error(fmt::format("check {} failed: {}", result.name, result.reason));

    // measured against estimates
    auto wire = victim_wire(geometry, check);
    double delay = results[0].measures.at("delay") * 1e12;
    double formula = rc_delay_formula(check.driver, wire.resistance, wire.ground + wire.coupling, check.load);
    double glitch = falling_glitch(results[1], vdd);
    double estimate = charge_sharing_glitch(wire, check.pin, vdd);

    // loop inductance checks
    auto window = bus::make_window(geometry, check.layer);
    int victim = window.signals[window.victim].conductor;
    auto ladder = wire::build_ladder(window.conductors, window.couplings, check.length,
                                     wire::letter_sections(check.length), true);
    Figures figures;
    for (const auto& loop : wire::compare_loop(window.conductors, ladder, check.length, victim, settings,
                                               check.frequency)) {
        std::string stem = loop.drive == wire::Drive::victim_alone ? "loop_alone" : "loop_in_phase";
        figures.push_back({stem + "_nh", loop.ac * 1e9});
        figures.push_back({stem + "_reference_nh", loop.reference * 1e9});
        figures.push_back({stem + "_error_pct", std::abs(loop.error)});
    }

    // linear figures last
    Figures linear{
        {"rc_delay_ps", delay},
        {"rc_delay_formula_ps", formula},
        {"rc_delay_error_pct", std::abs(error_pct(delay, formula))},
        {"rc_glitch_mv", glitch},
        {"rc_glitch_estimate_mv", estimate},
        {"rc_glitch_error_pct", std::abs(error_pct(glitch, estimate))},
    };
    figures.insert(figures.end(), linear.begin(), linear.end());
    return figures;
}

}  // namespace haloop::study
