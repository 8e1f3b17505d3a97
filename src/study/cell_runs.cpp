#include "study/runs.hpp"

#include <map>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/function.hpp"
#include "spice/stimulus.hpp"

namespace haloop::study {

namespace {

constexpr double cell_start = 20;  // ps

// cell with table units
struct KitCell {
    std::string name;
    const kit::Header& header;
    kit::CellNetlist netlist;
    double time = 0;         // ps per table unit
    double capacitance = 0;  // fF per table unit
};

// side values every state shares
std::string shared_when(const kit::TimingArc& arc, const std::vector<kit::Sensitisation>& states)
{
    if (arc.when.empty())
        return "";
    std::map<std::string, bool> common = states.front().side;
    for (const auto& state : states)
        for (const auto& [side, level] : state.side)
            if (common.count(side) && common[side] != level)
                common.erase(side);
    return kit::when_tag(common);
}

CellPoint grid_point(const KitCell& cell, const std::string& output, const kit::TimingArc& arc,
                     const std::string& when, bool rise, int i, int j)
{
    const auto& delays = rise ? arc.cell_rise : arc.cell_fall;
    const auto& slews = rise ? arc.rise_transition : arc.fall_transition;
    if (i >= static_cast<int>(delays.index_1.size()) || j >= static_cast<int>(delays.index_2.size()))
        throw Error(fmt::format("grid position {} or {} is beyond the {}x{} table of {}", i, j, delays.index_1.size(),
                                delays.index_2.size(), cell.name));

    CellPoint point;
    point.cell = cell.name;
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
    return point;
}

void add_decks(CellPlan& plan, const Source& source, const KitCell& cell, const kit::TimingArc& arc,
               const std::vector<kit::Sensitisation>& states, CellPoint& point)
{
    // input ramp
    const auto& header = cell.header;
    double vdd = source.supply.vdd;
    bool inverting = states.front().inverting;
    double ramp = spice::input_ramp(header, point.slew * cell.time);

    // the window is ten times the kit's own delay plus slew
    double stop = cell_start + ramp + 10 * (point.table_delay + point.table_slew) * cell.time;

    // one edge, last crossings
    spice::CellEdge edge{cell_start, ramp, point.rise != inverting, point.rise, "delay", "slew", std::nullopt};
    std::string stimulus = spice::cell_source({edge}, vdd);
    std::string measures = spice::edge_measures(edge, spice::Crossing::last, header, vdd);

    // one deck per side state
    for (const auto& state : states) {
        bus::CellUse use{cell.netlist, arc.related_pin, point.output, state.side, inverting};
        std::string tag = kit::when_tag(state.side);

        spice::Deck deck;
        deck.name = point.name() + (states.size() > 1 ? "_" + tag : "");
        deck.loads = source.supply.loads;
        deck.measures = {"delay", "slew"};
        spice::CellDeck cell_deck;
        cell_deck.name = deck.name;
        cell_deck.header = source.supply.header;
        cell_deck.cells = cell.netlist.text;
        cell_deck.stimulus = stimulus;
        cell_deck.instance = bus::instance_line("Xcell", use, "in", "out");
        cell_deck.options = "klu";
        cell_deck.step = "1p";
        cell_deck.stop = spice::number(stop * 1e-12);
        cell_deck.measures = measures;
        cell_deck.vdd = vdd;
        cell_deck.load = point.load * cell.capacitance * 1e-15;
        deck.text = spice::cell_deck_text(cell_deck);
        point.runs.push_back(plan.decks.size());
        point.states.push_back(tag);
        plan.decks.push_back(deck);
    }
}

void plan_arc(CellPlan& plan, const Source& source, const CellSweep& sweep, const KitCell& cell,
              const std::string& output, const kit::TimingArc& arc, const std::vector<kit::Sensitisation>& states)
{
    std::string when = shared_when(arc, states);
    for (bool rise : {true, false}) {
        for (int i : sweep.grid) {
            for (int j : sweep.grid) {
                auto point = grid_point(cell, output, arc, when, rise, i, j);
                add_decks(plan, source, cell, arc, states, point);
                plan.points.push_back(point);
            }
        }
    }
}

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
        // kit cell and units
        const auto& library = liberty(source, name);
        const auto& kit_cell = library.cells.at(name);
        const auto& header = library.header;
        KitCell cell{name, header, cell_netlist(source, name), header.time_unit / 1e-12,
                     header.capacitance_unit / 1e-15};

        // timing groups of each output
        for (const auto& [output, pin] : kit_cell.pins) {
            if (pin.direction != "output")
                continue;
            kit::Function function(pin.function);
            std::set<std::pair<std::string, std::string>> seen;
            for (const auto& arc : pin.timing) {
                if (!seen.insert({arc.related_pin, arc.when}).second)
                    throw Error(fmt::format("{} has two timing groups from {} to {}{}", name, arc.related_pin, output,
                                            arc.when.empty() ? "" : " when " + arc.when));
                plan_arc(plan, source, sweep, cell, output, arc, kit::arc_sides(name, function, arc));
            }
        }
    }
    return plan;
}

}  // namespace haloop::study
