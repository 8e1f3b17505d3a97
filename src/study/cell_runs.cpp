#include "study/runs.hpp"

#include <map>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/function.hpp"

namespace haloop::study {

namespace {

constexpr double cell_start = 20;  // ps

}  // namespace

std::string CellPoint::name() const
{
    return fmt::format("{}_{}_{}", group(), slew_index, load_index);
}

std::string CellPoint::group() const
{
    return fmt::format("{}_{}_{}{}_{}", cell, pin, output, when.empty() ? "" : "_" + when, rise ? "rise" : "fall");
}

CellPlan plan_cells(const Source& source, const CellSweep& sweep)
{
    CellPlan plan;
    for (const auto& name : sweep.cells) {
        const auto& library = liberty(source, name);
        const auto& cell = library.cells.at(name);
        const auto& header = library.header;
        auto netlist = cell_netlist(source, name);
        double time = header.time_unit / 1e-12;          // table unit in ps
        double capacitance = header.capacitance_unit / 1e-15;  // table unit in fF
        double slew_span = (header.slew_upper_rise - header.slew_lower_rise) / 100;
        double vdd = source.supply.vdd;

        for (const auto& [output, pin] : cell.pins) {
            if (pin.direction != "output")
                continue;
            kit::Function function(pin.function);
            std::set<std::pair<std::string, std::string>> seen;
            for (const auto& arc : pin.timing) {
                if (!seen.insert({arc.related_pin, arc.when}).second)
                    throw Error(fmt::format("{} has two timing groups from {} to {}{}", name, arc.related_pin, output,
                                            arc.when.empty() ? "" : " when " + arc.when));
                auto states = kit::arc_sides(name, function, arc);
                bool inverting = states.front().inverting;
                std::string when;
                if (!arc.when.empty()) {
                    // the side values that every allowed state shares
                    std::map<std::string, bool> common = states.front().side;
                    for (const auto& state : states)
                        for (const auto& [side, level] : state.side)
                            if (common.count(side) && common[side] != level)
                                common.erase(side);
                    when = kit::when_tag(common);
                }
                for (bool rise : {true, false}) {
                    const auto& delays = rise ? arc.cell_rise : arc.cell_fall;
                    const auto& slews = rise ? arc.rise_transition : arc.fall_transition;
                    bool input_rise = rise != inverting;
                    for (int i : sweep.grid) {
                        for (int j : sweep.grid) {
                            if (i >= static_cast<int>(delays.index_1.size()) ||
                                j >= static_cast<int>(delays.index_2.size()))
                                throw Error(fmt::format("grid position {} or {} is beyond the {}x{} table of {}", i, j,
                                                        delays.index_1.size(), delays.index_2.size(), name));
                            CellPoint point;
                            point.cell = name;
                            point.pin = arc.related_pin;
                            point.output = output;
                            point.when = when;
                            point.rise = rise;
                            point.slew_index = i;
                            point.load_index = j;
                            point.slew = delays.index_1[i];
                            point.load = delays.index_2[j];
                            point.table_delay = delays.values[i][j];
                            point.table_slew = slews.at(point.slew, point.load);

                            double ramp = point.slew * time * header.slew_derate / slew_span;
                            // the window is sized from the kit's own figures, ten times over
                            double stop = cell_start + ramp + 10 * (point.table_delay + point.table_slew) * time;

                            std::string stimulus;
                            if (input_rise)
                                stimulus = fmt::format("Vin in 0 PWL(0 0 {} 0 {} {})", spice::number(cell_start * 1e-12),
                                                       spice::number((cell_start + ramp) * 1e-12), spice::number(vdd));
                            else
                                stimulus = fmt::format("Vin in 0 PWL(0 {} {} {} {} 0)", spice::number(vdd),
                                                       spice::number(cell_start * 1e-12), spice::number(vdd),
                                                       spice::number((cell_start + ramp) * 1e-12));

                            const char* in_edge = input_rise ? "rise" : "fall";
                            const char* out_edge = rise ? "rise" : "fall";
                            double trig = (input_rise ? header.input_threshold_rise : header.input_threshold_fall) / 100;
                            double targ = (rise ? header.output_threshold_rise : header.output_threshold_fall) / 100;
                            double low = (rise ? header.slew_lower_rise : header.slew_lower_fall) / 100;
                            double high = (rise ? header.slew_upper_rise : header.slew_upper_fall) / 100;
                            double first = rise ? low : high, second = rise ? high : low;
                            std::string measures = fmt::format(
                                ".meas tran delay trig v(in) val={} {}=1 targ v(out) val={} {}=LAST\n"
                                ".meas tran slew trig v(out) val={} {}=LAST targ v(out) val={} {}=LAST\n",
                                spice::number(trig * vdd), in_edge, spice::number(targ * vdd), out_edge,
                                spice::number(first * vdd), out_edge, spice::number(second * vdd), out_edge);

                            for (const auto& state : states) {
                                bus::CellUse use{netlist, arc.related_pin, output, state.side, inverting};
                                std::string instance = bus::instance_line("Xcell", use, "in", "out");
                                std::string tag = kit::when_tag(state.side);

                                spice::Deck deck;
                                deck.name = point.name() + (states.size() > 1 ? "_" + tag : "");
                                deck.loads = source.supply.loads;
                                deck.measures = {"delay", "slew"};
                                deck.text = spice::fill(spice::read_template("cell.sp"), {
                                    {"name", deck.name},
                                    {"header", source.supply.header},
                                    {"cells", netlist.text},
                                    {"vdd", spice::number(vdd)},
                                    {"stimulus", stimulus},
                                    {"instance", instance},
                                    {"load", spice::number(point.load * capacitance * 1e-15)},
                                    {"options", "klu"},
                                    {"step", "1p"},
                                    {"stop", spice::number(stop * 1e-12)},
                                    {"measures", measures},
                                });
                                point.runs.push_back(plan.decks.size());
                                point.states.push_back(tag);
                                plan.decks.push_back(deck);
                            }
                            plan.points.push_back(point);
                        }
                    }
                }
            }
        }
    }
    return plan;
}

}  // namespace haloop::study
