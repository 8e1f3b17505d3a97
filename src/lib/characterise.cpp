#include "lib/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "error.hpp"
#include "bus/netlist.hpp"
#include "lib/grid.hpp"
#include "kit/function.hpp"
#include "spice/stimulus.hpp"

namespace haloop::lib {

Estimate kit_estimate(const kit::TimingArc& arc, double slew, double load)
{
    Estimate out;
    double rise_slew = arc.rise_transition.at(slew, load), fall_slew = arc.fall_transition.at(slew, load);
    double rise = std::max(arc.cell_rise.at(slew, load), 0.0) + rise_slew;
    double fall = std::max(arc.cell_fall.at(slew, load), 0.0) + fall_slew;
    out.time = std::max(rise, fall);
    if (!(rise_slew > 0) && !(fall_slew > 0))
        throw Error(fmt::format("the kit's tables extrapolated to {:g} ps and {:g} fF give no output slew above zero, "
                                "so they set no time step", slew, load));
    if (!(rise_slew > 0))
        out.slew = fall_slew;
    else if (!(fall_slew > 0))
        out.slew = rise_slew;
    else
        out.slew = std::min(rise_slew, fall_slew);
    return out;
}

void check_bus_ratio(const std::string& cell, double vdd, double slew, double load, double ratio)
{
    bool same_point = cell == lowv_ratio_cell && std::abs(vdd - study::lowv_ratio_supply) < 1e-9 &&
                      std::abs(slew - lowv_ratio_slew) < 1e-9 && std::abs(load - lowv_ratio_load) < 1e-9;
    if (same_point && std::abs(ratio - study::lowv_drive_ratio) > 0.0005)
        throw Error(fmt::format("{} at {:g} ps and {:g} fF slows by {:.4f} at {:.2f} V, while the bus window at lowv "
                                "is sized with {:.3f}; write the new ratio into study/source.hpp", cell, slew, load,
                                ratio, vdd, study::lowv_drive_ratio));
}

namespace {

constexpr double start_ps = 10;

// a half window is estimated as the input ramp plus twice the kit's delay and slew at the point. The doubling rule
// catches a window that is too short, so the estimate only sets how often it must act
constexpr double estimate_factor = 2;
constexpr double least_window_ps = 30;

// the largest time step is a 25th of the output slew, so that threshold crossings are interpolated over short
// steps. With 5 ps steps a 22 ps slew was measured 1 ps long
constexpr double steps_per_slew = 25;
constexpr double least_step_ps = 0.1, most_step_ps = 10;

constexpr double generous_factor = 10;  // the lowv ratio run keeps the old window of ten times the kit's figures

// gear integration is used with the tolerances of signoff's own runs. At 0.50 V a NAND2 stack node at the start of
// a ramp stopped both the default method and plain gear with "Timestep too small"
constexpr const char* options = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";

std::string number_tag(double value)
{
    auto text = fmt::format("{:g}", value);
    std::replace(text.begin(), text.end(), '.', 'p');
    return text;
}

ArcRun plan_run(const CellSetup& cell, const kit::TimingArc& estimate_arc, double slew, double load, double ratio,
                double factor)
{
    // kit estimate
    Estimate estimate;
    try {
        estimate = kit_estimate(estimate_arc, slew, load);
    } catch (const Error& error) {
        throw Error(fmt::format("{} from {}: {}", cell.name, estimate_arc.related_pin, error.what()));
    }

    // window and time step
    ArcRun run;
    run.slew = slew;
    run.load = load;
    run.window = std::max(spice::input_ramp(cell.header, slew) + factor * ratio * estimate.time, least_window_ps);
    run.step = std::clamp(ratio * estimate.slew / steps_per_slew, least_step_ps, most_step_ps);
    return run;
}

// bit k of the state holds input k
std::string when_text(const std::vector<std::string>& inputs, unsigned state)
{
    std::string out;
    for (size_t k = 0; k < inputs.size(); ++k)
        out += fmt::format("{}{}{}", out.empty() ? "" : " * ", state >> k & 1 ? "" : "!", inputs[k]);
    return out;
}

struct Point {
    size_t cell = 0, arc = 0, state = 0;
    int i = -1, j = -1;  // grid position, or -1 for a probe
    int probe = -1;      // index among the cell's probes
    std::string name;
    ArcRun run;
};

std::string point_name(const CellSetup& cell, const ArcPlan& arc, size_t state, double slew, double load)
{
    std::string when = arc.states.size() > 1 ? "_" + kit::when_tag(arc.states[state].side) : "";
    return fmt::format("{}_{}_{}{}_s{}_l{}", cell.name, arc.kit.related_pin, arc.output, when, number_tag(slew),
                       number_tag(load));
}

std::vector<Point> plan_points(const std::vector<CellSetup>& cells, bool refine, double ratio,
                               std::vector<std::vector<Probe>>& cell_probes)
{
    std::vector<Point> points;
    for (size_t c = 0; c < cells.size(); ++c) {
        const auto& cell = cells[c];
        if (refine)
            cell_probes[c] = probes(cell.slews, cell.loads);
        for (size_t a = 0; a < cell.arcs.size(); ++a) {
            const auto& arc = cell.arcs[a];
            for (size_t s = 0; s < arc.states.size(); ++s) {
                auto add = [&](double slew, double load, int i, int j, int probe) {
                    points.push_back({c, a, s, i, j, probe, point_name(cell, arc, s, slew, load),
                                      plan_run(cell, arc.kit, slew, load, ratio, estimate_factor)});
                };

                // grid point runs
                for (size_t i = 0; i < cell.slews.size(); ++i)
                    for (size_t j = 0; j < cell.loads.size(); ++j)
                        add(cell.slews[i], cell.loads[j], static_cast<int>(i), static_cast<int>(j), -1);

                // probe runs
                for (size_t p = 0; p < cell_probes[c].size(); ++p)
                    add(cell_probes[c][p].slew, cell_probes[c][p].load, -1, -1, static_cast<int>(p));
            }
        }
    }
    return points;
}

std::vector<ArcFigures> run_points(const study::Source& source, const std::vector<CellSetup>& cells,
                                   std::vector<Point>& points, const spice::PoolSettings& settings,
                                   std::map<int, int>& reruns)
{
    // names and window estimates
    std::vector<std::string> names;
    std::vector<double> estimates;
    for (const auto& point : points) {
        names.push_back(point.name);
        estimates.push_back(point.run.window);
    }

    // one round at given windows
    std::vector<ArcFigures> figures(points.size());
    auto round = [&](const std::vector<size_t>& open, const std::vector<double>& windows) {
        std::vector<spice::Deck> decks;
        for (size_t at = 0; at < open.size(); ++at) {
            auto& point = points[open[at]];
            point.run.window = windows[at];
            const auto& cell = cells[point.cell];
            decks.push_back(arc_deck(source, cell, cell.arcs[point.arc], point.state, point.run));
        }
        auto results = spice::run_all(decks, settings);
        std::vector<Attempt> attempts;
        for (size_t at = 0; at < open.size(); ++at) {
            const auto& point = points[open[at]];
            const auto& arc = cells[point.cell].arcs[point.arc];
            attempts.push_back(judge(results[at], arc.inverting, source.supply.vdd, &figures[open[at]]));
        }
        return attempts;
    };

    // settled windows and reruns
    auto windows = settle(names, estimates, round);
    for (size_t k = 0; k < points.size(); ++k) {
        points[k].run.window = windows.windows[k];
        ++reruns[windows.runs[k] - 1];
    }
    return figures;
}

spice::Deck leakage_deck(const study::Source& source, const CellSetup& cell, unsigned state)
{
    // input levels of the state
    double vdd = source.supply.vdd;
    std::map<std::string, bool> levels;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
        levels[cell.inputs[k]] = state >> k & 1;
    bus::CellUse use;
    use.netlist = cell.netlist;
    use.input = cell.inputs.front();
    use.output = cell.arcs.front().output;
    use.side = levels;
    use.side.erase(use.input);
    double level = levels.at(use.input) ? vdd : 0;

    // currents at 20 ps
    spice::Deck deck;
    deck.name = fmt::format("{}_leakage_{}", cell.name, kit::when_tag(levels).substr(5));
    deck.loads = source.supply.loads;
    deck.measures = {"isupply", "iinput"};
    spice::CellDeck cell_deck;
    cell_deck.name = deck.name;
    cell_deck.header = source.supply.header;
    cell_deck.cells = cell.netlist.text;
    cell_deck.stimulus = fmt::format("Vin in 0 {}", spice::number(level));
    cell_deck.instance = bus::instance_line("Xcell", use, "in", "out");
    cell_deck.options = options;
    cell_deck.step = "1p";
    cell_deck.stop = "2e-11";
    cell_deck.measures = ".meas tran isupply find i(Vsupply) at=2e-11\n.meas tran iinput find i(Vin) at=2e-11\n";
    cell_deck.vdd = vdd;
    cell_deck.load = 1e-15;
    deck.text = spice::cell_deck_text(cell_deck);
    return deck;
}

// nW drawn from every source
double leakage_power(const spice::Result& result, double vdd, unsigned state)
{
    if (!result.ok)
        throw Error(fmt::format("leakage run {} failed: {}", result.name, result.reason));
    double input = state & 1 ? vdd : 0;
    double watts = -(vdd * result.measures.at("isupply") + input * result.measures.at("iinput"));
    if (!(watts > 0))
        throw Error(fmt::format("leakage run {} gives {} W, which is no leakage", result.name, watts));
    return watts * 1e9;
}

struct Leak {
    size_t cell = 0;
    unsigned state = 0;
};

struct LeakageRuns {
    std::vector<Leak> leaks;
    std::vector<spice::Result> results;
};

LeakageRuns run_leakage(const study::Source& source, const std::vector<CellSetup>& cells,
                        const spice::PoolSettings& settings)
{
    LeakageRuns runs;
    std::vector<spice::Deck> decks;

    // every state of every cell
    for (size_t c = 0; c < cells.size(); ++c) {
        for (unsigned state = 0; state < 1u << cells[c].inputs.size(); ++state) {
            runs.leaks.push_back({c, state});
            decks.push_back(leakage_deck(source, cells[c], state));
        }
    }
    runs.results = spice::run_all(decks, settings);
    return runs;
}

std::vector<Leakage> cell_leakage(const LeakageRuns& runs, const CellSetup& cell, size_t c, double vdd)
{
    std::vector<Leakage> leakage;
    for (size_t k = 0; k < runs.leaks.size(); ++k)
        if (runs.leaks[k].cell == c)
            leakage.push_back({when_text(cell.inputs, runs.leaks[k].state),
                               leakage_power(runs.results[k], vdd, runs.leaks[k].state)});
    return leakage;
}

double ratio_to_tt(const study::Source& source, const std::vector<CellSetup>& cells,
                   const spice::PoolSettings& settings, std::ostream& out)
{
    // first arc at mid grid
    auto tt = study::kit_source("tt", std::nullopt);
    const auto& cell = cells.front();
    const auto& arc = cell.arcs.front();
    double slew = cell.slews[cell.slews.size() / 2], load = cell.loads[cell.loads.size() / 2];
    auto run = plan_run(cell, arc.kit, slew, load, 1, generous_factor);

    // tt run and corner run
    std::vector<spice::Deck> decks;
    for (const study::Source* given : std::initializer_list<const study::Source*>{&tt, &source}) {
        auto setup = cell;
        setup.netlist = study::cell_netlist(*given, cell.name);
        decks.push_back(arc_deck(*given, setup, arc, 0, run));
    }
    auto results = spice::run_all(decks, settings);

    // sums of delay and slew
    double sums[2] = {0, 0};
    for (int k = 0; k < 2; ++k) {
        ArcFigures figures;
        double vdd = k == 0 ? tt.supply.vdd : source.supply.vdd;
        auto attempt = judge(results[k], arc.inverting, vdd, &figures);
        if (attempt.outcome != Outcome::settled)
            throw Error(fmt::format("the run that scales the window estimates to {} has not settled in ten times the "
                                    "kit's delay and slew: {}", source.corner.name, attempt.reason));
        sums[k] = figures.first.delay + figures.first.slew + figures.second.delay + figures.second.slew;
    }

    // ratio and bus check
    double ratio = sums[1] / sums[0];
    out << fmt::format("# window estimates at {} are tt's times {:.3f}, the ratio of delay and slew of {} at {:g} ps "
                       "and {:g} fF\n", source.corner.name, ratio, cell.name, slew, load);
    check_bus_ratio(cell.name, source.corner.vdd, slew, load, ratio);
    return ratio;
}

Arc assemble_arc(const CellSetup& setup, size_t c, size_t a, const std::vector<Point>& points,
                 const std::vector<ArcFigures>& figures, const std::vector<Probe>& between, std::vector<Miss>& found)
{
    // kit attributes, empty tables
    const auto& plan = setup.arcs[a];
    Arc arc;
    arc.related_pin = plan.kit.related_pin;
    arc.timing_sense = plan.kit.timing_sense;
    arc.timing_type = plan.kit.timing_type;
    arc.when = plan.kit.when;
    arc.sdf_cond = plan.kit.sdf_cond;
    Table empty{setup.slews, setup.loads,
                std::vector<std::vector<double>>(setup.slews.size(), std::vector<double>(setup.loads.size()))};
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = empty;

    // grid and probe figures
    std::map<std::pair<int, int>, std::vector<ArcFigures>> grid;
    std::map<int, std::vector<ArcFigures>> probed;
    for (size_t k = 0; k < points.size(); ++k) {
        if (points[k].cell != c || points[k].arc != a)
            continue;
        if (points[k].probe >= 0)
            probed[points[k].probe].push_back(figures[k]);
        else
            grid[{points[k].i, points[k].j}].push_back(figures[k]);
    }

    // slowest state per entry
    for (const auto& [at, states] : grid) {
        for (bool rise : {true, false}) {
            auto entry = slowest(states, rise, plan.inverting);
            (rise ? arc.cell_rise : arc.cell_fall).values[at.first][at.second] = entry.delay;
            (rise ? arc.rise_transition : arc.fall_transition).values[at.first][at.second] = entry.slew;
        }
    }
    if (probed.empty())
        return arc;

    // probe misses per table
    std::string label = fmt::format("{} {} to {}", setup.name, arc.related_pin, plan.output);
    for (bool rise : {true, false}) {
        std::vector<double> delays, slews;
        for (const auto& [probe, states] : probed) {
            auto entry = slowest(states, rise, plan.inverting);
            delays.push_back(entry.delay);
            slews.push_back(entry.slew);
        }
        const char* delay = rise ? "cell_rise" : "cell_fall";
        const char* slew = rise ? "rise_transition" : "fall_transition";
        auto more = misses(rise ? arc.cell_rise : arc.cell_fall, fmt::format("{} of {}", delay, label), between, delays);
        found.insert(found.end(), more.begin(), more.end());
        more = misses(rise ? arc.rise_transition : arc.fall_transition, fmt::format("{} of {}", slew, label), between,
                      slews);
        found.insert(found.end(), more.begin(), more.end());
    }
    return arc;
}

Cell assemble_cell(const CellSetup& setup, size_t c, double vdd, const std::vector<Point>& points,
                   const std::vector<ArcFigures>& figures, const std::vector<Leakage>& leakage,
                   const std::vector<Probe>& between, std::vector<Miss>& found)
{
    // kit attributes and leakage
    Cell cell;
    cell.name = setup.name;
    cell.area = *setup.kit.area;
    cell.pg_pins = setup.kit.pg_pins;
    cell.leakage = leakage;

    // pins in kit order
    for (const auto& name : setup.kit.pin_order) {
        const auto& kit_pin = setup.kit.pins.at(name);
        Pin pin;
        pin.name = name;
        pin.direction = kit_pin.direction;
        pin.function = kit_pin.function;
        pin.related_power_pin = kit_pin.related_power_pin;
        pin.related_ground_pin = kit_pin.related_ground_pin;

        // an input's capacitance comes from the charge of its first arc's run at the first grid point
        if (pin.direction == "input") {
            pin.max_transition = setup.slews.back();
            for (size_t k = 0; k < points.size(); ++k) {
                const auto& point = points[k];
                if (point.cell == c && setup.arcs[point.arc].kit.related_pin == name && point.state == 0 &&
                    point.i == 0 && point.j == 0) {
                    pin.rise_capacitance = figures[k].first.charge / vdd;
                    pin.fall_capacitance = figures[k].second.charge / vdd;
                    break;
                }
            }
        }

        // timing groups of an output
        for (size_t a = 0; a < setup.arcs.size(); ++a)
            if (setup.arcs[a].output == name)
                pin.timing.push_back(assemble_arc(setup, c, a, points, figures, between, found));
        cell.pins.push_back(pin);
    }
    return cell;
}

Library corner_library(const study::Study& study, const std::string& corner, const study::Source& source,
                       const std::vector<CellSetup>& cells)
{
    Library library;
    library.name = fmt::format("haloop_asap7_{}", corner);
    library.generator = fmt::format("written by haloop characterise {} from its own ngspice runs at {}, {:g} V, "
                                    "{:g} C; no table is copied from the kit", study.file.generic_string(), corner,
                                    source.corner.vdd, source.corner.temp);
    library.vdd = source.corner.vdd;
    library.temperature = source.corner.temp;
    library.thresholds = cells.front().header;
    return library;
}

bool report_misses(const std::string& corner, const std::vector<CellSetup>& cells,
                   const std::vector<std::vector<Miss>>& cell_misses, double seconds, std::ostream& out)
{
    // misses of the midpoint rule
    size_t count = 0;
    for (const auto& found : cell_misses)
        count += found.size();
    out << fmt::format("# corner {}: {} misses of the midpoint rule\n", corner, count);
    for (const auto& found : cell_misses)
        for (const auto& miss : found)
            out << fmt::format("miss {} at the {}: table {:.4g} ps, ngspice {:.4g} ps ({:+.2f} %)\n", miss.table,
                               probe_name(miss.probe), miss.interpolated, miss.measured, miss.error_percent());

    // points the misses call for
    bool refined = true;
    for (size_t c = 0; c < cells.size(); ++c) {
        auto added = added_points(cell_misses[c]);
        if (added.slews.empty() && added.loads.empty())
            continue;
        refined = false;
        out << fmt::format("add {}: added_slew_ps = [{}], added_load_ff = [{}]\n", cells[c].name,
                           fmt::join(added.slews, ", "), fmt::join(added.loads, ", "));
    }
    out << fmt::format("# corner {} probed in {:.0f} s\n", corner, seconds);
    return refined;
}

void write_library(const std::string& corner, const Library& library, double seconds, std::ostream& out)
{
    auto path = study::haloop_liberty_file(corner);
    std::filesystem::create_directories(path.parent_path());
    auto text = write_liberty(library);
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Error(fmt::format("can't write {}", path.string()));
    out << fmt::format("# {} written in {:.0f} s\n", path.string(), seconds);
}

std::string settle_measures(int half, double from, double to, double window)
{
    auto ps = [](double time) { return spice::number(time * 1e-12); };
    std::string text;
    text += fmt::format(".meas tran v{} find v(out) at={}\n", half, ps(to));
    text += fmt::format(".meas tran i{} find i(Vsupply) at={}\n", half, ps(to));
    text += fmt::format(".meas tran j{} find i(Vsupply) at={}\n", half, ps(to - settle_tail * window));
    text += fmt::format(".meas tran hi{} max i(Vsupply) from={} to={}\n", half, ps(from), ps(to));
    text += fmt::format(".meas tran lo{} min i(Vsupply) from={} to={}\n", half, ps(from), ps(to));
    text += fmt::format(".meas tran q{} integ i(Vin) from={} to={}\n", half, ps(from), ps(to));
    return text;
}

}  // namespace

KitShape kit_shape(const kit::Cell& cell, const std::string& where)
{
    // cell attributes
    if (!cell.area)
        throw Error(fmt::format("{}: the cell gives no area, which Haloop's Liberty takes from the kit", where));
    if (cell.pg_pins.empty())
        throw Error(fmt::format("{}: the cell gives no pg_pin", where));

    // inputs and timing groups
    KitShape shape;
    const kit::Table* index = nullptr;
    for (const auto& name : cell.pin_order) {
        const auto& pin = cell.pins.at(name);
        if (pin.direction.empty())
            throw Error(fmt::format("{}: pin {} gives no direction", where, name));
        if (pin.direction == "input")
            shape.inputs.push_back(name);
        if (pin.direction != "output")
            continue;
        if (pin.function.empty())
            throw Error(fmt::format("{}: output {} gives no function", where, name));
        kit::Function function(pin.function);
        for (const auto& arc : pin.timing) {
            if (arc.related_pin.empty() || arc.timing_sense.empty())
                throw Error(fmt::format("{}: a timing group of {} gives no related_pin or timing_sense", where, name));

            // one grid for every table
            for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
                if (table->values.empty())
                    throw Error(fmt::format("{}: the group from {} to {} lacks a delay or slew table", where,
                                            arc.related_pin, name));
                if (!index)
                    index = table;
                else if (table->index_1 != index->index_1 || table->index_2 != index->index_2)
                    throw Error(fmt::format("{}: the tables of {} do not share one grid", where, name));
            }

            // side states of the group
            ArcPlan plan;
            plan.output = name;
            plan.kit = arc;
            plan.states = kit::arc_sides(cell.name, function, arc);
            plan.inverting = plan.states.front().inverting;
            shape.arcs.push_back(plan);
        }
    }
    if (shape.arcs.empty() || shape.inputs.empty())
        throw Error(fmt::format("{}: the cell has no timing group or no input", where));
    shape.index = *index;
    return shape;
}

CellSetup cell_setup(const study::Source& source, const study::LibertySweep& sweep, const study::LibertyCell& entry)
{
    // kit cell and its shape
    const auto& library = study::liberty(source, entry.name);
    auto found = library.cells.find(entry.name);
    if (found == library.cells.end())
        throw Error(fmt::format("{} holds no cell {}", library.file.string(), entry.name));
    CellSetup cell;
    cell.name = entry.name;
    cell.kit = found->second;
    cell.header = library.header;
    auto shape = kit_shape(cell.kit, fmt::format("{} in {}", entry.name, library.file.filename().string()));
    cell.inputs = shape.inputs;
    cell.arcs = shape.arcs;
    cell.netlist = study::cell_netlist(source, entry.name);

    // extended grid, added points
    auto where = fmt::format("{} [liberty] [[cell]] {}:", sweep.file.string(), entry.name);
    const auto& corner = source.corner.name;
    cell.slews = merge(extend(shape.index.index_1, sweep.slew_to_for(corner)), entry.added_slews,
                       where + " added_slew_ps");
    auto loads = entry.driver ? extend(shape.index.index_2, sweep.driver_load_to_for(corner)) : shape.index.index_2;
    cell.loads = merge(loads, entry.added_loads, where + " added_load_ff");
    return cell;
}

spice::Deck arc_deck(const study::Source& source, const CellSetup& cell, const ArcPlan& arc, size_t state,
                     const ArcRun& run)
{
    // window against ramp
    double vdd = source.supply.vdd;
    double ramp = spice::input_ramp(cell.header, run.slew);
    if (!(run.window > ramp))
        throw Error(fmt::format("{}: a window of {:g} ps is no longer than the input ramp", cell.name, run.window));
    double first = start_ps, second = first + run.window, stop = second + run.window;
    auto ps = [](double time) { return spice::number(time * 1e-12); };
    bus::CellUse use{cell.netlist, arc.kit.related_pin, arc.output, arc.states.at(state).side, arc.inverting};

    // the input rises, then falls one window later. The falling half's measures start at its ramp
    std::vector<spice::CellEdge> edges = {
        {first, ramp, true, !arc.inverting, "d1", "s1", std::nullopt},
        {second, ramp, false, arc.inverting, "d2", "s2", second},
    };
    std::string measures = spice::edge_measures(edges[0], spice::Crossing::first, cell.header, vdd) +
                           settle_measures(1, first, second, run.window) +
                           spice::edge_measures(edges[1], spice::Crossing::first, cell.header, vdd) +
                           settle_measures(2, second, stop, run.window);

    // deck and its facts
    spice::Deck deck;
    deck.name = point_name(cell, arc, state, run.slew, run.load);
    deck.loads = source.supply.loads;
    deck.measures = {"d1", "s1", "v1", "i1", "j1", "hi1", "lo1", "q1", "d2", "s2", "v2", "i2", "j2", "hi2", "lo2", "q2"};
    deck.facts = {{"slew_ps", run.slew}, {"load_ff", run.load}, {"window_ps", run.window}, {"step_ps", run.step}};
    spice::CellDeck cell_deck;
    cell_deck.name = deck.name;
    cell_deck.header = source.supply.header;
    cell_deck.cells = cell.netlist.text;
    cell_deck.stimulus = spice::cell_source(edges, vdd);
    cell_deck.instance = bus::instance_line("Xcell", use, "in", "out");
    cell_deck.options = options;
    cell_deck.step = ps(run.step);
    cell_deck.stop = ps(stop + run.step);
    cell_deck.measures = measures;
    cell_deck.vdd = vdd;
    cell_deck.load = run.load * 1e-15;
    deck.text = spice::cell_deck_text(cell_deck);
    return deck;
}

Attempt judge(const spice::Result& result, bool inverting, double vdd, ArcFigures* figures)
{
    // failed crossing is unsettled
    if (!result.ok) {
        bool crossing = result.reason.rfind("measure ", 0) == 0 && result.reason.find(" failed") != std::string::npos;
        return {crossing ? Outcome::unsettled : Outcome::failed, result.reason};
    }

    // figures of each half
    ArcFigures found;
    std::string reason;
    for (int half = 1; half <= 2; ++half) {
        auto measure = [&](const char* name) { return result.measures.at(fmt::format("{}{}", name, half)); };
        Half& side = half == 1 ? found.first : found.second;
        bool output_rise = (half == 1) != inverting;
        side.delay = measure("d") * 1e12;
        side.slew = measure("s") * 1e12;
        side.charge = std::abs(measure("q")) * 1e15;
        side.end = {measure("v"), output_rise ? vdd : 0, measure("i"), measure("j"),
                    std::max(std::abs(measure("hi")), std::abs(measure("lo")))};
        if (!settled(side.end, vdd))
            reason += fmt::format("{}half {} ends with the output at {:.4g} V against {:g} V and the supply current "
                                  "moving by {:.3g} of its peak in the last tenth", reason.empty() ? "" : "; ", half,
                                  side.end.output, side.end.rail,
                                  std::abs(side.end.current - side.end.earlier) / side.end.peak);
    }
    if (figures)
        *figures = found;
    return {reason.empty() ? Outcome::settled : Outcome::unsettled, reason};
}

Entry slowest(const std::vector<ArcFigures>& states, bool output_rise, bool inverting)
{
    if (states.empty())
        throw Error("a table entry needs at least one side state");
    Entry out;
    for (size_t k = 0; k < states.size(); ++k) {
        const Half& half = output_rise != inverting ? states[k].first : states[k].second;
        if (k == 0 || half.delay > out.delay)
            out = {half.delay, half.slew, k};
    }
    return out;
}

std::vector<CornerSetup> corner_setups(const study::Study& study, const CharacteriseOptions& options)
{
    if (!study.liberty)
        throw Error(fmt::format("{} has no [liberty] to characterise", study.file.string()));
    study::check_corner(study, options.corner);

    // every corner's cells and grids are set up first, so that a refused study has run and written nothing
    std::vector<CornerSetup> out;
    for (const auto& corner : study.corners) {
        CornerSetup setup{corner, study::kit_source(corner, study.supply_for(corner)), {}};
        for (const auto& entry : study.liberty->cells)
            setup.cells.push_back(cell_setup(setup.source, *study.liberty, entry));
        if (!options.corner || *options.corner == corner)
            out.push_back(std::move(setup));
    }
    return out;
}

int characterise(const study::Study& study, const CharacteriseOptions& options, std::ostream& out)
{
    auto setups = corner_setups(study, options);
    auto settings = spice::pool_settings(options.jobs, study::osdi_library());
    bool refined = true;

    for (const auto& [corner, source, cells] : setups) {
        auto began = std::chrono::steady_clock::now();

        // lowv has no kit table of its own. Its estimates are tt's, scaled by one measured run
        double ratio = 1;
        if (corner == "lowv")
            ratio = ratio_to_tt(source, cells, settings, out);

        // arc runs
        std::vector<std::vector<Probe>> cell_probes(cells.size());
        auto points = plan_points(cells, options.refine, ratio, cell_probes);
        out << fmt::format("# corner {}: {} arc runs for {} cells\n", corner, points.size(), cells.size());
        std::map<int, int> reruns;
        auto figures = run_points(source, cells, points, settings, reruns);
        for (const auto& [extra, count] : reruns)
            out << fmt::format("# {} points settled in {} run{}\n", count, extra + 1, extra ? "s" : "");

        // leakage runs
        auto leakage = run_leakage(source, cells, settings);

        // cells and their tables
        auto library = corner_library(study, corner, source, cells);
        std::vector<std::vector<Miss>> cell_misses(cells.size());
        for (size_t c = 0; c < cells.size(); ++c)
            library.cells.push_back(assemble_cell(cells[c], c, source.supply.vdd, points, figures,
                                                  cell_leakage(leakage, cells[c], c, source.supply.vdd),
                                                  cell_probes[c], cell_misses[c]));
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();

        // misses or library file
        if (options.refine) {
            if (!report_misses(corner, cells, cell_misses, seconds, out))
                refined = false;
            continue;
        }
        write_library(corner, library, seconds, out);
    }
    if (options.refine)
        out << (refined ? "# the grid needs no point added\n" : "# the grid needs the points above\n");
    return options.refine && !refined ? 1 : 0;
}

}  // namespace haloop::lib
