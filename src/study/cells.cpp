#include "study/cells.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "bus/netlist.hpp"
#include "kit/function.hpp"

namespace haloop::study {

namespace {

constexpr double start = 20;  // ps

}  // namespace

std::string CellPoint::name() const
{
    return fmt::format("{}_{}_{}", group(), slew_index, load_index);
}

std::string CellPoint::group() const
{
    return fmt::format("{}_{}_{}{}_{}", cell, pin, output, when.empty() ? "" : "_" + when, rise ? "rise" : "fall");
}

std::string when_tag(const std::map<std::string, bool>& side)
{
    std::string tag = "when";
    for (const auto& [pin, high] : side)
        tag += fmt::format("_{}{}", high ? "" : "n", pin);
    return tag;
}

std::vector<kit::Sensitisation> arc_sides(const std::string& cell, const kit::Function& function,
                                          const kit::TimingArc& arc)
{
    std::optional<kit::Function> condition;
    if (!arc.when.empty())
        condition.emplace(arc.when);
    auto states = kit::sensitisations(function, arc.related_pin, condition ? &*condition : nullptr);
    bool positive = arc.timing_sense == "positive_unate";
    bool negative = arc.timing_sense == "negative_unate";
    for (const auto& state : states) {
        if ((positive && state.inverting) || (negative && !state.inverting))
            throw Error(fmt::format("{}: the group from {}{} is {}, but side values {} make it {}", cell,
                                    arc.related_pin, arc.when.empty() ? "" : " when " + arc.when, arc.timing_sense,
                                    when_tag(state.side), state.inverting ? "inverting" : "non-inverting"));
        if (state.inverting != states.front().inverting)
            throw Error(fmt::format("{}: the group from {}{} is inverting in some side states and not in others",
                                    cell, arc.related_pin, arc.when.empty() ? "" : " when " + arc.when));
    }
    return states;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    size_t n = values.size();
    return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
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
                auto states = arc_sides(name, function, arc);
                bool inverting = states.front().inverting;
                std::string when;
                if (!arc.when.empty()) {
                    // the side values that every allowed state shares
                    std::map<std::string, bool> common = states.front().side;
                    for (const auto& state : states)
                        for (const auto& [side, level] : state.side)
                            if (common.count(side) && common[side] != level)
                                common.erase(side);
                    when = when_tag(common);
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
                            double stop = start + ramp + 10 * (point.table_delay + point.table_slew) * time;

                            std::string stimulus;
                            if (input_rise)
                                stimulus = fmt::format("Vin in 0 PWL(0 0 {} 0 {} {})", spice::number(start * 1e-12),
                                                       spice::number((start + ramp) * 1e-12), spice::number(vdd));
                            else
                                stimulus = fmt::format("Vin in 0 PWL(0 {} {} {} {} 0)", spice::number(vdd),
                                                       spice::number(start * 1e-12), spice::number(vdd),
                                                       spice::number((start + ramp) * 1e-12));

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
                                std::string tag = when_tag(state.side);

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

CellSummary summarise_cells(const CellPlan& plan, const std::vector<spice::Result>& results)
{
    if (results.size() != plan.decks.size())
        throw Error("cell results do not match the plan");
    CellSummary summary;
    std::map<std::pair<std::string, std::string>, std::vector<double>> groups;
    std::map<std::string, std::string> group_cell;
    double worst = -1;
    for (const auto& point : plan.points) {
        if (point.runs.empty() || point.runs.size() != point.states.size())
            throw Error(fmt::format("cell point {} has no runs, or runs and states that differ", point.name()));
        CellError error;
        error.point = point;
        bool first = true;
        for (size_t k = 0; k < point.runs.size(); ++k) {
            if (point.runs[k] >= results.size())
                throw Error(fmt::format("cell point {} names run {} of {}", point.name(), point.runs[k], results.size()));
            const auto& result = results[point.runs[k]];
            if (!result.ok)
                throw Error(fmt::format("cell run {} failed: {}", result.name.empty() ? point.name() : result.name,
                                        result.reason));
            double delay = result.measures.at("delay") * 1e12;
            if (first || delay > error.delay) {
                error.delay = delay;
                error.slew = result.measures.at("slew") * 1e12;
                error.state = point.runs.size() > 1 ? point.states[k] : "";
                first = false;
            }
        }
        // a slow input on a small load can give a negative table delay (AOI21xp5 A2 at 320 ps and
        // 0.36 fF), so the error is taken against the delay's magnitude and keeps its sense
        if (!(std::abs(point.table_delay) > 0) || !(point.table_slew > 0))
            throw Error(fmt::format("the kit's table at {} has a zero delay or a slew that is not positive",
                                    point.name()));
        error.delay_error = (error.delay - point.table_delay) / std::abs(point.table_delay) * 100;
        error.slew_error = (error.slew - point.table_slew) / point.table_slew * 100;
        group_cell[point.group()] = point.cell;
        groups[{point.group(), "delay"}].push_back(std::abs(error.delay_error));
        groups[{point.group(), "slew"}].push_back(std::abs(error.slew_error));
        for (auto [quantity, value] : {std::pair{"delay", error.delay_error}, std::pair{"slew", error.slew_error}}) {
            if (std::abs(value) > worst) {
                worst = std::abs(value);
                summary.worst_point = error;
                summary.worst_quantity = quantity;
            }
        }
        summary.errors.push_back(error);
    }
    if (summary.errors.empty())
        throw Error("no cell point was run");
    summary.worst_median.median = -1;
    for (const auto& [key, values] : groups) {
        GroupMedian group{key.first, key.second, median(values), static_cast<int>(values.size())};
        if (group.median > summary.worst_median.median)
            summary.worst_median = group;
        const auto& cell = group_cell.at(key.first);
        auto found = summary.cell_worst.find(cell);
        if (found == summary.cell_worst.end() || group.median > found->second.median)
            summary.cell_worst[cell] = group;
        summary.medians.push_back(group);
    }
    return summary;
}

}  // namespace haloop::study
