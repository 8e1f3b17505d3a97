#include "bus/netlist.hpp"

#include <algorithm>
#include <cctype>

#include <fmt/format.h>

#include "error.hpp"
#include "text.hpp"
#include "wire/ladder.hpp"

namespace haloop::bus {

namespace {

using text::lower;

std::string ps(double value)
{
    return spice::number(value * 1e-12);
}

std::string volts(double value)
{
    return spice::number(value);
}

}  // namespace

std::string instance_line(const std::string& name, const CellUse& cell, const std::string& input_node,
                          const std::string& output_node)
{
    // ports in .subckt order
    std::string line = name;
    for (const auto& port : cell.netlist.ports) {
        std::string key = lower(port);
        if (key == "vdd")
            line += " vdd";
        else if (key == "vss")
            line += " 0";
        else if (key == lower(cell.input))
            line += " " + input_node;
        else if (key == lower(cell.output))
            line += " " + output_node;
        else {
            auto side = std::find_if(cell.side.begin(), cell.side.end(),
                                     [&](const auto& entry) { return lower(entry.first) == key; });
            if (side == cell.side.end())
                throw Error(fmt::format("port {} of {} has no connection", port, cell.netlist.name));
            line += side->second ? " vdd" : " 0";
        }
    }
    return line + " " + cell.netlist.name;
}

namespace {

std::string source(const std::string& name, const std::string& node, Wave wave, double vdd, double ramp)
{
    switch (wave) {
    case Wave::high: return fmt::format("{} {} 0 {}", name, node, volts(vdd));
    case Wave::low: return fmt::format("{} {} 0 0", name, node);
    case Wave::rise:
        return fmt::format("{} {} 0 PWL(0 0 {} 0 {} {})", name, node, ps(ramp_start), ps(ramp_start + ramp), volts(vdd));
    case Wave::fall:
        return fmt::format("{} {} 0 PWL(0 {} {} {} {} 0)", name, node, volts(vdd), ps(ramp_start), volts(vdd),
                           ps(ramp_start + ramp));
    }
    return "";
}

const char* direction(Wave wave)
{
    return wave == Wave::rise ? "rise" : "fall";
}

struct SignalLines {
    std::string stimulus, instances;
};

SignalLines signal_lines(const Window& window, const std::vector<Wave>& waves, const BusPoint& point,
                         const CellUse& driver, const CellUse& victim_cell, const CellUse& receiver,
                         const Supply& supply, int sections)
{
    // stimulus and cells per signal
    SignalLines lines;
    for (size_t k = 0; k < window.signals.size(); ++k) {
        const auto& signal = window.signals[k];
        const auto& conductor = window.conductors[signal.conductor];
        std::string name = signal_name(signal);
        const auto& own = static_cast<int>(k) == window.victim ? victim_cell : driver;
        lines.stimulus += source("V" + name, "in_" + name, input_wave(waves[k], own.inverting), supply.vdd, point.ramp) + "\n";
        lines.instances += instance_line("XD" + name, own, "in_" + name, wire::node(conductor, 0, sections)) + "\n";
        lines.instances += instance_line("XR" + name, receiver, wire::node(conductor, sections, sections), "out_" + name) + "\n";
        lines.instances += fmt::format("CL{} out_{} 0 {}\n", name, name, spice::number(point.load * 1e-15));
    }
    return lines;
}

// held victim peaks, pattern b
std::string peak_measures(const std::string& far, const std::string& out, double stop)
{
    std::string window_text = fmt::format("from={} to={}", ps(ramp_start), ps(stop));
    std::string measures;
    measures += fmt::format(".meas tran far_max max {} {}\n", far, window_text);
    measures += fmt::format(".meas tran far_min min {} {}\n", far, window_text);
    measures += fmt::format(".meas tran out_max max {} {}\n", out, window_text);
    measures += fmt::format(".meas tran out_min min {} {}\n", out, window_text);
    return measures;
}

// switching victim delays and slews
std::string edge_measures(const std::string& in, const std::string& far, const std::string& out,
                          const BusPoint& point, const CellUse& victim_cell, const CellUse& receiver,
                          const Thresholds& thresholds, double vdd)
{
    // trigger and target levels
    Wave input = input_wave(point.edge, victim_cell.inverting);
    Wave output = input_wave(point.edge, receiver.inverting);
    double trig = (input == Wave::rise ? thresholds.input_rise : thresholds.input_fall) / 100 * vdd;
    double at_far = (point.edge == Wave::rise ? thresholds.input_rise : thresholds.input_fall) / 100 * vdd;
    double at_out = (output == Wave::rise ? thresholds.output_rise : thresholds.output_fall) / 100 * vdd;

    // delay and path
    std::string start = fmt::format("trig {} val={} {}=1", in, volts(trig), direction(input));
    std::string measures;
    measures += fmt::format(".meas tran delay {} targ {} val={} {}=LAST\n", start, far, volts(at_far),
                            direction(point.edge));
    measures += fmt::format(".meas tran path {} targ {} val={} {}=LAST\n", start, out, volts(at_out),
                            direction(output));

    // far-end slews
    auto slew = [&](const char* name, double low, double high) {
        double first = point.edge == Wave::rise ? low : high;
        double second = point.edge == Wave::rise ? high : low;
        const char* edge = direction(point.edge);
        return fmt::format(".meas tran {} trig {} val={} {}=LAST targ {} val={} {}=LAST\n", name, far,
                           volts(first * vdd), edge, far, volts(second * vdd), edge);
    };
    measures += slew("slew2080", 0.2, 0.8);
    measures += slew("slew1090", thresholds.slew_lower / 100, thresholds.slew_upper / 100);
    return measures;
}

std::string measure_lines(const Window& window, int sections, const BusPoint& point, const CellUse& victim_cell,
                          const CellUse& receiver, const Thresholds& thresholds, double vdd, double stop)
{
    // victim nodes
    const auto& victim = window.signals[window.victim];
    std::string victim_name = signal_name(victim);
    std::string in = "v(in_" + victim_name + ")";
    std::string far = "v(" + wire::node(window.conductors[victim.conductor], sections, sections) + ")";
    std::string out = "v(out_" + victim_name + ")";

    if (point.pattern == Pattern::b)
        return peak_measures(far, out, stop);
    return edge_measures(in, far, out, point, victim_cell, receiver, thresholds, vdd);
}

// each cell's subcircuits once
std::string cell_text(const CellUse& driver, const CellUse& receiver, const CellUse* victim_driver)
{
    std::string cells = driver.netlist.text;
    if (receiver.netlist.name != driver.netlist.name)
        cells += receiver.netlist.text;
    if (victim_driver && victim_driver->netlist.name != driver.netlist.name &&
        victim_driver->netlist.name != receiver.netlist.name)
        cells += victim_driver->netlist.text;
    return cells;
}

}  // namespace

std::string BusPoint::name() const
{
    return prefix() + fmt::format("{}_{}_{}_{}_{}", layer, spice::number(length), pattern_name(pattern),
                       inductance ? "rlc" : "rc", wave_name(edge)) + variant();
}

std::string BusPoint::prefix() const
{
    return pair.empty() ? "" : pair + "_";
}

std::string BusPoint::variant() const
{
    std::string text;
    if (sections > 0)
        text += fmt::format("_n{}", sections);
    if (step != default_step)
        text += fmt::format("_t{}ps", spice::number(step));
    return text;
}

double stop_time(const Geometry& geometry, const BusPoint& point)
{
    // Elmore delay of the path
    double capacitance = (geometry.ground_capacitance + 4 * geometry.coupling_capacitance) * point.length + point.load;
    double resistance = geometry.resistance * point.length;
    double elmore = point.driver_resistance * capacitance + resistance * (capacitance - point.load) / 2 +
                    resistance * point.load;
    return ramp_start + point.ramp + 5 * elmore * 1e-3;
}

std::string step_limit_sentence(double step)
{
    return fmt::format("ngspice steps by at most the smaller of the {:g} ps step and a fiftieth of a run's window, "
                       "so a run whose window is shorter than {:g} ps steps more finely.", step, 50 * step);
}

std::vector<std::string> bus_measures(Pattern pattern)
{
    if (pattern == Pattern::b)
        return {"far_max", "far_min", "out_max", "out_min"};
    return {"delay", "path", "slew2080", "slew1090"};
}

spice::Deck bus_deck(const Geometry& geometry, const BusPoint& point, const CellUse& driver,
                     const CellUse& receiver, const Supply& supply, const Thresholds& thresholds,
                     const CellUse* victim_driver)
{
    if (!(point.step > 0 && point.step <= default_step))
        throw Error(fmt::format("{}: a step of {} ps is out of range (0, {}]", point.name(), point.step, default_step));

    // window and ladder
    Window window = make_window(geometry, point.layer);
    int sections = point.sections > 0 ? point.sections : wire::letter_sections(point.length);
    wire::Ladder ladder = wire::build_ladder(window.conductors, window.couplings, point.length, sections,
                                             point.inductance);
    if (point.inductance)
        for (int s = 0; s < sections; ++s)
            wire::check_matrix(wire::section_matrix(ladder, static_cast<int>(window.conductors.size()), s),
                               window.conductors);

    // stimulus and measures
    const CellUse& victim_cell = victim_driver ? *victim_driver : driver;
    SignalLines lines = signal_lines(window, wire_waves(window, point.pattern, point.edge), point, driver, victim_cell,
                                     receiver, supply, sections);

    double stop = stop_time(geometry, point);
    double vdd = supply.vdd;
    std::string measures = measure_lines(window, sections, point, victim_cell, receiver, thresholds, vdd, stop);

    // Ordering capacitors go into RLC decks only, so that the RC cache entries still hold.
    std::string wires = wire::spice_text(ladder);
    if (point.inductance)
        wires += wire::ordering_text(window.conductors, sections);

    // deck text and facts
    spice::Deck deck;
    deck.name = point.name();
    deck.loads = supply.loads;
    deck.measures = bus_measures(point.pattern);
    deck.facts = {{"length_um", point.length}, {"sections", double(sections)}, {"step_ps", point.step},
                  {"stop_ps", stop}, {"rlc", point.inductance ? 1.0 : 0.0}};
    deck.text = spice::fill(spice::read_template("bus.sp"), {
        {"name", deck.name},
        {"header", supply.header},
        {"cells", cell_text(driver, receiver, victim_driver)},
        {"vdd", volts(vdd)},
        {"stimulus", lines.stimulus},
        {"instances", lines.instances},
        {"wires", wires},
        {"step", spice::number(point.step) + "p"},
        {"stop", ps(stop)},
        {"measures", measures},
    });
    return deck;
}

}  // namespace haloop::bus
