#include "study/study.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <toml++/toml.hpp>

#include "error.hpp"
#include "study/files.hpp"
#include "kit/corner.hpp"
#include "kit/netlist.hpp"
#include "study/source.hpp"
#include "text.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

std::string pair_tag(const Pair& pair)
{
    auto driver = text::lower(kit::flavour(pair.driver));
    auto receiver = text::lower(kit::flavour(pair.receiver));
    return driver == receiver ? driver : driver + receiver;
}

bool LeaveOut::matches(const bus::BusPoint& point) const
{
    return point.pair == pair && point.pattern == pattern && point.edge == edge;
}

namespace {

// value readers

void known_keys(const toml::table& table, const std::set<std::string>& keys, const std::string& where)
{
    for (const auto& [key, value] : table)
        if (!keys.count(std::string(key.str())))
            throw Error(fmt::format("{}: unknown key {}", where, key.str()));
}

template <typename T>
std::vector<T> list(const toml::table& table, const std::string& key, const std::string& where)
{
    const auto* array = table[key].as_array();
    if (!array || array->empty())
        throw Error(fmt::format("{}: {} must be a list that is not empty", where, key));
    std::vector<T> out;
    for (const auto& item : *array) {
        if constexpr (std::is_same_v<T, double>) {
            auto value = item.value<double>();
            if (!value)
                throw Error(fmt::format("{}: {} must hold numbers", where, key));
            out.push_back(*value);
        } else if constexpr (std::is_same_v<T, int>) {
            auto value = item.value<int64_t>();
            if (!value)
                throw Error(fmt::format("{}: {} must hold integers", where, key));
            out.push_back(static_cast<int>(*value));
        } else {
            auto value = item.value<std::string>();
            if (!value)
                throw Error(fmt::format("{}: {} must hold strings", where, key));
            out.push_back(*value);
        }
    }
    return out;
}

template <typename T>
void once(const std::vector<T>& values, const std::string& key, const std::string& where)
{
    for (auto value = values.begin(); value != values.end(); ++value)
        if (std::find(values.begin(), value, *value) != value)
            throw Error(fmt::format("{}: {} holds {} twice", where, key, *value));
}

template <typename T>
bool holds(const std::vector<T>& values, const T& value)
{
    return std::find(values.begin(), values.end(), value) != values.end();
}

double number(const toml::table& table, const std::string& key, double fallback, double low, double high,
              const std::string& where)
{
    if (!table.contains(key))
        return fallback;
    auto value = table[key].value<double>();
    if (!value)
        throw Error(fmt::format("{}: {} must be a number", where, key));
    if (!(*value >= low && *value <= high))
        throw Error(fmt::format("{}: {} = {} is out of range [{}, {}]", where, key, *value, low, high));
    return *value;
}

std::vector<const toml::table*> table_list(const toml::table& table, const std::string& key,
                                           const std::set<std::string>& keys, const std::string& where)
{
    const auto* array = table[key].as_array();
    if (!array || array->empty())
        throw Error(fmt::format("{}: {} must be a list of tables", where, key));
    std::vector<const toml::table*> out;
    for (const auto& item : *array) {
        const auto* entry = item.as_table();
        if (!entry)
            throw Error(fmt::format("{}: each entry of {} must be a table", where, key));
        known_keys(*entry, keys, where + " " + key);
        out.push_back(entry);
    }
    return out;
}

std::vector<double> lengths(const toml::table& table, const std::string& key, const std::string& where)
{
    auto values = list<double>(table, key, where);
    for (double length : values)
        if (!(length > 0 && length <= wire::longest_length))
            throw Error(fmt::format("{}: {} holds {}, out of range (0, {}]", where, key, length, wire::longest_length));
    once(values, key, where);
    return values;
}

std::vector<bus::Wave> edges(const toml::table& table, const std::string& key, const std::string& where)
{
    auto texts = list<std::string>(table, key, where);
    once(texts, key, where);
    std::vector<bus::Wave> values;
    for (const auto& text : texts)
        values.push_back(bus::parse_edge(text));
    return values;
}

bool known_layer(const std::string& layer)
{
    return layer == "m6" || layer == "m4";
}

std::string read_layer(const toml::table& table, const std::string& where)
{
    std::string layer = table["layer"].value_or(std::string("m6"));
    if (!known_layer(layer))
        throw Error(fmt::format("{}: layer is {}, not m6 or m4", where, layer));
    return layer;
}

// scalar or per-corner table
std::map<std::string, double> by_corner(const toml::table& table, const std::string& key, double fallback, double low,
                                        double high, const std::vector<std::string>& corners, const std::string& where)
{
    std::map<std::string, double> out;
    const auto* values = table[key].as_table();

    // scalar form
    if (!values) {
        double value = number(table, key, fallback, low, high, where);
        for (const auto& corner : corners)
            out[corner] = value;
        return out;
    }

    // table form
    for (const auto& [name, value] : *values) {
        std::string corner(name.str());
        if (!holds(corners, corner))
            throw Error(fmt::format("{}: {} names corner {}, which the study does not run", where, key, corner));
        out[corner] = number(*values, corner, 0, low, high, where + " " + key);
    }
    for (const auto& corner : corners)
        if (!out.count(corner))
            throw Error(fmt::format("{}: {} gives no value for corner {}, which the study runs", where, key, corner));
    return out;
}

void check_inside(const std::string& path, const std::string& key, const std::string& where)
{
    std::filesystem::path written(path);
    bool climbs = std::any_of(written.begin(), written.end(), [](const auto& part) { return part == ".."; });
    if (written.is_absolute() || climbs)
        throw Error(fmt::format("{}: {} '{}' must be a path inside the checkout, with no '..' and not absolute",
                                where, key, path));
}

// bus section

// pairs and flavour tags
std::set<std::string> read_pairs(const toml::table& table, BusSweep& sweep, const std::string& where)
{
    const auto* pairs = table["pairs"].as_array();
    if (!pairs || pairs->empty())
        throw Error(fmt::format("{}: pairs must be a list of [driver, receiver]", where));
    std::vector<std::string> shown;
    for (const auto& item : *pairs) {
        const auto* pair = item.as_array();
        if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
            throw Error(fmt::format("{}: pairs must be a list of [driver, receiver]", where));
        sweep.pairs.push_back({*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>()});
        shown.push_back(fmt::format("[{}, {}]", sweep.pairs.back().driver, sweep.pairs.back().receiver));
    }
    once(shown, "pairs", where);

    // distinct flavour tags
    std::set<std::string> tags;
    for (const auto& pair : sweep.pairs)
        if (!tags.insert(pair_tag(pair)).second)
            throw Error(fmt::format("{}: two pairs have the flavour tag {}, so their figures would share names", where,
                                    pair_tag(pair)));
    return tags;
}

void read_axes(const toml::table& table, BusSweep& sweep, const std::string& where)
{
    sweep.layers = list<std::string>(table, "layers", where);
    for (const auto& layer : sweep.layers)
        if (!known_layer(layer))
            throw Error(fmt::format("{}: layers holds {}, not m6 or m4", where, layer));
    once(sweep.layers, "layers", where);

    sweep.lengths = lengths(table, "lengths_um", where);

    auto patterns = list<std::string>(table, "patterns", where);
    for (const auto& text : patterns)
        sweep.patterns.push_back(bus::parse_pattern(text));
    once(patterns, "patterns", where);

    auto models = list<std::string>(table, "models", where);
    for (const auto& text : models) {
        if (text != "rc" && text != "rlc")
            throw Error(fmt::format("{}: models holds {}, not rc or rlc", where, text));
        sweep.models.push_back(text == "rlc");
    }
    once(models, "models", where);

    sweep.edges = edges(table, "edges", where);
}

LeaveOut read_leave_out(const toml::table& entry, const BusSweep& sweep, const std::set<std::string>& tags,
                        const std::string& where)
{
    LeaveOut out;
    out.pair = entry["pair"].value_or(std::string());
    if (!tags.count(out.pair))
        throw Error(fmt::format("{}: pair '{}' is not the tag of a pair of the study", where, out.pair));
    out.pattern = bus::parse_pattern(entry["pattern"].value_or(std::string()));
    out.edge = bus::parse_edge(entry["edge"].value_or(std::string()));
    out.reason = entry["reason"].value_or(std::string());
    if (out.reason.empty())
        throw Error(fmt::format("{}: every run left out needs a reason", where));
    if (!holds(sweep.patterns, out.pattern) || !holds(sweep.edges, out.edge))
        throw Error(fmt::format("{}: {} {} {} is not a run of the sweep", where, out.pair,
                                bus::pattern_name(out.pattern), bus::wave_name(out.edge)));
    return out;
}

void read_leave_outs(const toml::table& table, BusSweep& sweep, const std::set<std::string>& tags,
                     const std::string& where)
{
    std::vector<std::string> left;
    for (const auto* entry : table_list(table, "leave_out", {"pair", "pattern", "edge", "reason"}, where)) {
        const auto& out = sweep.leave_out.emplace_back(read_leave_out(*entry, sweep, tags, where + " leave_out"));
        left.push_back(fmt::format("{} {} {}", out.pair, bus::pattern_name(out.pattern), bus::wave_name(out.edge)));
    }
    once(left, "leave_out", where);
}

void read_bus(const toml::table& table, Study& study, const std::string& where)
{
    BusSweep sweep;
    auto tags = read_pairs(table, sweep, where);
    read_axes(table, sweep, where);
    if (table.contains("leave_out"))
        read_leave_outs(table, sweep, tags, where);
    sweep.ramp_2080 = number(table, "ramp_2080_ps", 48, 1, 1000, where);
    sweep.load = number(table, "load_ff", 2, 0, 1000, where);
    sweep.sections = static_cast<int>(number(table, "sections", 0, 1, 200, where));
    study.bus = sweep;
}

// cells and checks

void read_cells(const toml::table& table, Study& study, const std::string& where)
{
    CellSweep sweep;
    sweep.cells = list<std::string>(table, "cells", where);
    once(sweep.cells, "cells", where);
    sweep.grid = list<int>(table, "grid", where);
    for (int position : sweep.grid)
        if (position < 0)
            throw Error(fmt::format("{}: grid holds {}, a table position is 0 or more", where, position));
    once(sweep.grid, "grid", where);
    study.cells = sweep;
}

void read_checks(const toml::table& table, Study& study, const std::string& where)
{
    CheckCase check;
    check.layer = read_layer(table, where);
    check.length = number(table, "length_um", check.length, 1, wire::longest_length, where);
    check.driver = number(table, "driver_ohm", check.driver, 1, 1e5, where);
    check.load = number(table, "load_ff", check.load, 0, 1000, where);
    check.holder = number(table, "holder_ohm", check.holder, 1, 1e7, where);
    check.pin = number(table, "pin_ff", check.pin, 0, 100, where);
    check.frequency = number(table, "frequency_ghz", check.frequency * 1e-9, 0.01, 100, where) * 1e9;
    study.checks = check;
}

void read_reference(const toml::table& table, Study& study, const std::string& where)
{
    auto path = table["file"].value<std::string>();
    if (!path)
        throw Error(fmt::format("{}: file must name the reference results", where));
    study.reference = *path;
}

// the root's report key
void read_report(const toml::table& root, Study& study, const std::string& where)
{
    auto path = root["report"].value<std::string>();
    if (!path || !text::ends_with(*path, ".md"))
        throw Error(fmt::format("{}: report must name a Markdown file (.md)", where));
    check_inside(*path, "report", where);
    study.report = *path;
}

// convergence section

Refinement read_refinement(const toml::table& entry, const BusSweep& bus, const std::vector<std::string>& corners,
                           const std::string& where)
{
    // sections or step
    Refinement refinement;
    double sections = number(entry, "sections", 1, 1, 16, where);
    refinement.factor = static_cast<int>(sections);
    if (refinement.factor != sections)
        throw Error(fmt::format("{}: sections must be a whole number", where));
    refinement.step = number(entry, "step_ps", 5, 0.1, 5, where);
    if (refinement.factor == 1 && refinement.step == 5)
        throw Error(fmt::format("{}: an entry must set more sections or a shorter step", where));
    if (refinement.factor != 1 && refinement.step != 5)
        throw Error(fmt::format("{}: an entry sets either sections or step_ps, so each change is seen alone", where));

    // lengths of the bus
    refinement.lengths = list<double>(entry, "lengths_um", where);
    once(refinement.lengths, "lengths_um", where);
    for (double length : refinement.lengths)
        if (!holds(bus.lengths, length))
            throw Error(fmt::format("{}: {} um is not one of the bus's lengths_um", where, length));

    // edges of the bus
    if (entry.contains("edges"))
        refinement.edges = edges(entry, "edges", where);
    for (auto edge : refinement.edges)
        if (!holds(bus.edges, edge))
            throw Error(fmt::format("{}: the {} edge is not one of the bus's edges", where, bus::wave_name(edge)));

    // corners of the study
    if (entry.contains("corners")) {
        refinement.corners = list<std::string>(entry, "corners", where);
        once(refinement.corners, "corners", where);
    }
    for (const auto& corner : refinement.corners)
        if (!holds(corners, corner))
            throw Error(fmt::format("{}: corner {} is not one of the study's corners", where, corner));
    return refinement;
}

// each run refined once
void check_refined_once(const Convergence& convergence, const BusSweep& bus, const std::vector<std::string>& corners,
                        const std::string& where)
{
    std::vector<std::string> runs;
    for (const auto& refinement : convergence.refinements)
        for (double length : refinement.lengths)
            for (auto edge : bus.edges)
                for (const auto& corner : corners) {
                    bus::BusPoint point;
                    point.length = length;
                    point.edge = edge;
                    if (refinement.runs_at(point, corner))
                        runs.push_back(fmt::format("{} at {} um {} {}", refinement.label(), length,
                                                   bus::wave_name(edge), corner));
                }
    once(runs, "refine", where);
}

void read_convergence(const toml::table& table, Study& study, const std::string& where)
{
    Convergence convergence;
    auto report = table["report"].value<std::string>();
    if (!report || report->empty())
        throw Error(fmt::format("{}: report must name the Markdown file the study writes", where));
    check_inside(*report, "report", where);
    convergence.report = *report;
    for (const auto* entry :
         table_list(table, "refine", {"sections", "step_ps", "lengths_um", "edges", "corners"}, where))
        convergence.refinements.push_back(read_refinement(*entry, *study.bus, study.corners, where + " refine"));
    check_refined_once(convergence, *study.bus, study.corners, where);
    study.convergence = convergence;
}

// sta and derate

const std::set<std::string> sample_keys = {"pair", "layer", "edges", "train_lengths_um", "check_lengths_um",
                                           "ramp_2080_ps", "load_ff", "liberty", "corners"};

std::set<std::string> with(std::set<std::string> keys, std::initializer_list<std::string> more)
{
    keys.insert(more);
    return keys;
}

Pair read_pair(const toml::table& table, const std::string& where)
{
    auto pair = list<std::string>(table, "pair", where);
    if (pair.size() != 2)
        throw Error(fmt::format("{}: pair must be [driver, receiver]", where));
    return {pair[0], pair[1]};
}

// train and check lengths apart
void read_fit_lengths(const toml::table& table, std::vector<double>& train, std::vector<double>& check,
                      const std::string& where)
{
    train = lengths(table, "train_lengths_um", where);
    check = lengths(table, "check_lengths_um", where);
    std::set<double> trained(train.begin(), train.end());
    for (double length : check)
        if (trained.count(length))
            throw Error(fmt::format("{}: {} um is a training length, so it can't check the fit", where, length));
}

void read_block_liberty(const toml::table& table, const std::vector<std::string>& study_corners, LibertyFrom& from,
                        std::vector<std::string>& corners, const std::string& where)
{
    // block corners
    if (table.contains("corners")) {
        corners = list<std::string>(table, "corners", where);
        once(corners, "corners", where);
        for (const auto& corner : corners)
            if (!holds(study_corners, corner))
                throw Error(fmt::format("{}: corners holds {}, which the study does not run ({})", where, corner,
                                        fmt::join(study_corners, ", ")));
    }

    // kit or haloop
    std::string name = "kit";
    if (table.contains("liberty")) {
        auto value = table["liberty"].value<std::string>();
        if (!value || (*value != "kit" && *value != "haloop"))
            throw Error(fmt::format("{}: liberty must be \"kit\" or \"haloop\"", where));
        name = *value;
    }
    from = name == "haloop" ? LibertyFrom::haloop : LibertyFrom::kit;

    // kit tables at each corner
    if (from == LibertyFrom::kit)
        for (const auto& corner : corners.empty() ? study_corners : corners)
            if (!kit::kit_tables(corner))
                throw Error(fmt::format("{}: corner {} has no Liberty in the kit, so the block must read Haloop's own "
                                        "(liberty = \"haloop\")", where, corner));
}

// one flavour tag per corner
template <typename Block>
void check_tags(const std::vector<Block>& blocks, const std::vector<std::string>& study_corners,
                const std::string& kind, const std::string& where)
{
    for (size_t i = 0; i < blocks.size(); ++i)
        for (size_t j = 0; j < i; ++j) {
            if (pair_tag(blocks[i].pair) != pair_tag(blocks[j].pair))
                continue;
            for (const auto& corner : study_corners)
                if (blocks[i].runs_at(corner) && blocks[j].runs_at(corner))
                    throw Error(fmt::format("{}: two {} samples have the flavour tag {} at corner {}, so their figures "
                                            "would share names", where, kind, pair_tag(blocks[i].pair), corner));
        }
}

DerateSample read_derate(const toml::table& table, const std::vector<std::string>& study_corners,
                         const std::string& where)
{
    DerateSample sample;
    sample.pair = read_pair(table, where);
    sample.layer = read_layer(table, where);
    sample.edges = edges(table, "edges", where);

    // fit lengths and span
    read_fit_lengths(table, sample.train_lengths, sample.check_lengths, where);
    if (sample.train_lengths.size() < 2)
        throw Error(fmt::format("{}: train_lengths_um needs two lengths or more, so that a class spans a range", where));
    auto [shortest, longest] = std::minmax_element(sample.train_lengths.begin(), sample.train_lengths.end());
    for (double length : sample.check_lengths)
        if (length < *shortest || length > *longest)
            throw Error(fmt::format("{}: {} um lies outside the training span {} to {} um, which is the class's range",
                                    where, length, *shortest, *longest));

    // ramp, load and Liberty
    sample.ramp_2080 = number(table, "ramp_2080_ps", 48, 1, 1000, where);
    sample.load = number(table, "load_ff", 2, 0, 1000, where);
    read_block_liberty(table, study_corners, sample.liberty, sample.corners, where);
    return sample;
}

StaSample read_sta(const toml::table& table, const std::vector<std::string>& study_corners, const std::string& where)
{
    StaSample sample;
    sample.pair = read_pair(table, where);
    sample.layer = read_layer(table, where);
    sample.edges = edges(table, "edges", where);

    // pattern c edges
    sample.plain_edges = sample.edges;
    if (table.contains("plain_edges")) {
        sample.plain_edges = edges(table, "plain_edges", where);
        for (auto edge : sample.plain_edges)
            if (!holds(sample.edges, edge))
                throw Error(fmt::format("{}: plain_edges holds {}, which edges does not", where,
                                        bus::wave_name(edge)));
        sample.plain_reason = table["plain_reason"].value_or(std::string());
        if (sample.plain_reason.empty())
            throw Error(fmt::format("{}: plain_edges leaves an edge out, and plain_reason must say why", where));
    } else if (table.contains("plain_reason")) {
        throw Error(fmt::format("{}: plain_reason explains plain_edges, and there is none", where));
    }

    // lengths, ramp and Liberty
    sample.plain_lengths = lengths(table, "plain_lengths_um", where);
    read_fit_lengths(table, sample.train_lengths, sample.check_lengths, where);
    sample.ramp_2080 = number(table, "ramp_2080_ps", 48, 1, 1000, where);
    sample.load = number(table, "load_ff", 2, 0, 1000, where);
    read_block_liberty(table, study_corners, sample.liberty, sample.corners, where);
    return sample;
}

void read_sta_samples(const toml::table& root, Study& study, const std::string& where)
{
    for (const auto& entry : *root["sta"].as_array())
        study.sta.push_back(read_sta(*entry.as_table(), study.corners, where + " [[sta]]"));
    check_tags(study.sta, study.corners, "[[sta]]", where);
}

void read_derate_samples(const toml::table& root, Study& study, const std::string& where)
{
    for (const auto& entry : *root["derate"].as_array())
        study.derate.push_back(read_derate(*entry.as_table(), study.corners, where + " [[derate]]"));
    check_tags(study.derate, study.corners, "[[derate]]", where);
}

// noise section

void read_noise(const toml::table& table, Study& study, const std::string& where)
{
    const auto& bus = *study.bus;
    if (!holds(bus.patterns, bus::Pattern::b) || !holds(bus.models, false) || !holds(bus.models, true))
        throw Error(fmt::format("{}: the noise ratio needs pattern b with both models in [bus]", where));
    if (bus.lengths.size() < 2)
        throw Error(fmt::format("{}: a threshold needs two lengths or more in [bus]", where));

    // further levels
    NoiseSweep noise;
    if (table.contains("levels"))
        noise.levels = list<double>(table, "levels", where);
    for (double level : noise.levels)
        if (!(level > 1 && level < 10))
            throw Error(fmt::format("{}: levels holds {}, out of range (1, 10); 1 and 1 + u are always searched",
                                    where, level));
    once(noise.levels, "levels", where);

    // u from its report
    auto report = table["uncertainty_report"].value<std::string>();
    if (!report || report->empty())
        throw Error(fmt::format("{}: uncertainty_report must name the convergence report that gives u", where));
    noise.uncertainty_report = *report;
    noise.uncertainty = read_uncertainty(read_file(noise.uncertainty_report), noise.uncertainty_report.string());
    study.noise = noise;
}

// liberty section

// added points in rising order
std::vector<double> read_added(const toml::table& entry, const std::string& key, const std::string& where)
{
    std::vector<double> values;
    if (!entry.contains(key))
        return values;
    const auto* array = entry[key].as_array();
    if (!array)
        throw Error(fmt::format("{}: {} must be a list of numbers", where, key));
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value)
            throw Error(fmt::format("{}: {} must hold positive numbers", where, key));
        if (!(*value > 0) || !std::isfinite(*value))
            throw Error(fmt::format("{}: {} must hold positive numbers, not {}", where, key, *value));
        values.push_back(*value);
    }

    // each once, rising
    once(values, key, where);
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] < values[k - 1])
            throw Error(fmt::format("{}: {} must rise, and {} follows {}", where, key, values[k], values[k - 1]));
    return values;
}

LibertyCell read_liberty_cell(const toml::table& entry, std::set<std::string>& names, const std::string& where)
{
    LibertyCell cell;
    auto name = entry["name"].value<std::string>();
    if (!name || name->empty())
        throw Error(fmt::format("{} [[cell]]: name must name a kit cell", where));
    cell.name = *name;
    if (!names.insert(cell.name).second)
        throw Error(fmt::format("{}: {} is listed twice", where, cell.name));

    // driver and added points
    auto at = where + " [[cell]] " + cell.name;
    if (entry.contains("driver")) {
        auto driver = entry["driver"].value<bool>();
        if (!driver)
            throw Error(fmt::format("{}: driver must be true or false", at));
        cell.driver = *driver;
    }
    cell.added_slews = read_added(entry, "added_slew_ps", at);
    cell.added_loads = read_added(entry, "added_load_ff", at);
    return cell;
}

void read_liberty(const toml::table& table, Study& study, const std::string& where)
{
    LibertySweep sweep;
    sweep.file = study.file;
    sweep.slew_to = by_corner(table, "slew_to_ps", 1280, 320, 20480, study.corners, where);
    sweep.driver_load_to = by_corner(table, "driver_load_to_ff", 1500, 10, 20000, study.corners, where);
    std::set<std::string> names;
    for (const auto* entry : table_list(table, "cell", {"name", "driver", "added_slew_ps", "added_load_ff"}, where))
        sweep.cells.push_back(read_liberty_cell(*entry, names, where));
    study.liberty = sweep;
}

// study sections

// section forms in the file
enum class Form {
    table,   // [bus]
    tables,  // [[sta]]
    value,   // report = "..."
};

// a reader gets the section's table, or the root for a value or an array of tables
using SectionReader = void (*)(const toml::table& table, Study& study, const std::string& where);

struct Section {
    const char* key;
    Form form;
    std::set<std::string> keys;  // of its table, or of each table in its array
    const char* bus_use;         // the verb of "[noise] searches the [bus] points", null where [bus] is not needed
    bool reads_bus;              // the reader reads [bus], so [bus] is asked for ahead of the keys, not after the reader
    SectionReader read;
};

// sections are read in this order, which sets the order of refusals
const std::vector<Section> sections = {
    {"bus", Form::table,
     {"pairs", "layers", "lengths_um", "patterns", "models", "edges", "ramp_2080_ps", "load_ff", "sections",
      "leave_out"},
     nullptr, false, read_bus},
    {"cells", Form::table, {"cells", "grid"}, nullptr, false, read_cells},
    {"reference", Form::table, {"file"}, "compares", false, read_reference},
    {"convergence", Form::table, {"report", "refine"}, "refines", true, read_convergence},
    {"noise", Form::table, {"levels", "uncertainty_report"}, "searches", true, read_noise},
    {"report", Form::value, {}, nullptr, false, read_report},
    {"checks", Form::table,
     {"layer", "length_um", "driver_ohm", "load_ff", "holder_ohm", "pin_ff", "frequency_ghz"}, nullptr, false,
     read_checks},
    {"sta", Form::tables, with(sample_keys, {"plain_edges", "plain_reason", "plain_lengths_um"}), nullptr, false,
     read_sta_samples},
    {"derate", Form::tables, sample_keys, nullptr, false, read_derate_samples},
    {"liberty", Form::table, {"cell", "slew_to_ps", "driver_load_to_ff"}, nullptr, false, read_liberty},
};

void read_section(const toml::table& root, const Section& section, Study& study, const std::string& where)
{
    const auto* node = root.get(section.key);
    if (!node)
        return;
    if (section.form == Form::table && !node->is_table())
        throw Error(fmt::format("{}: {} must be a table, [{}]", where, section.key, section.key));
    auto ask_bus = [&] {
        if (section.bus_use && !study.bus)
            throw Error(fmt::format("{}: [{}] {} the [bus] points, and there is none", where, section.key,
                                    section.bus_use));
    };

    // keys, reader and [bus]
    if (section.reads_bus)
        ask_bus();
    if (section.form == Form::table) {
        auto at = fmt::format("{} [{}]", where, section.key);
        known_keys(*node->as_table(), section.keys, at);
        section.read(*node->as_table(), study, at);
    } else {
        if (section.form == Form::tables)
            table_list(root, section.key, section.keys, where);
        section.read(root, study, where);
    }
    if (!section.reads_bus)
        ask_bus();
}

// name, corners and supply

toml::table parse_study(const std::filesystem::path& file)
{
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: {}", file.string(), error.description()));
    }
}

// folder name under build/
bool plain_name(const std::string& name)
{
    auto allowed = [](char c) {
        return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '-' || c == '_' ||
               c == '.';
    };
    return !name.empty() && name.front() != '.' && std::all_of(name.begin(), name.end(), allowed);
}

void read_name(const toml::table& root, Study& study, const std::string& where)
{
    study.name = study.file.stem().string();
    if (root.contains("name")) {
        auto name = root["name"].value<std::string>();
        if (!name)
            throw Error(fmt::format("{}: name must be a string", where));
        study.name = *name;
    }
    if (!plain_name(study.name))
        throw Error(fmt::format("{}: name '{}' must be a plain file name of letters, digits, '-', '_' and '.' that "
                                "does not start with a dot", where, study.name));
}

void read_supply(const toml::table& root, Study& study, const std::string& where)
{
    if (const auto* table = root["supply_v"].as_table()) {
        for (const auto& [key, value] : *table) {
            std::string corner(key.str());
            if (!holds(study.corners, corner))
                throw Error(fmt::format("{}: supply_v names corner {}, which the study does not run", where, corner));
            study.corner_supply[corner] = number(*table, corner, 0, 0.3, 1.0, where + " supply_v");
        }
    } else if (root.contains("supply_v")) {
        if (study.corners.size() > 1)
            throw Error(fmt::format("{}: a study of several corners gives supply_v by corner, as "
                                    "supply_v = {{lowv = 0.50}}", where));
        study.supply = number(root, "supply_v", 0, 0.3, 1.0, where);
    }
}

// every corner and its supply are checked before any run, so that a refused study has run and written nothing
void check_corners(const Study& study, const std::string& where)
{
    for (const auto& corner : study.corners) {
        try {
            kit::corner(corner, study.supply_for(corner));
        } catch (const Error& error) {
            throw Error(fmt::format("{}: {}", where, error.what()));
        }
    }
}

std::set<std::string> root_keys()
{
    std::set<std::string> keys = {"name", "corners", "supply_v"};
    for (const auto& section : sections)
        keys.insert(section.key);
    return keys;
}

double corner_value(const std::map<std::string, double>& values, const std::string& corner, const std::string& key,
                    const std::filesystem::path& file)
{
    auto found = values.find(corner);
    if (found == values.end())
        throw Error(fmt::format("{} [liberty]: {} gives no value for corner {}", file.string(), key, corner));
    return found->second;
}

}  // namespace

std::string Refinement::label() const
{
    if (factor != 1)
        return fmt::format("{}N", factor);
    return fmt::format("{} ps", step);
}

bool Refinement::runs_at(double length) const
{
    return holds(lengths, length);
}

bool Refinement::runs_at(const bus::BusPoint& point, const std::string& corner) const
{
    return runs_at(point.length) && (edges.empty() || holds(edges, point.edge)) &&
           (corners.empty() || holds(corners, corner));
}

double LibertySweep::slew_to_for(const std::string& corner) const
{
    return corner_value(slew_to, corner, "slew_to_ps", file);
}

double LibertySweep::driver_load_to_for(const std::string& corner) const
{
    return corner_value(driver_load_to, corner, "driver_load_to_ff", file);
}

void check_corner(const Study& study, const std::optional<std::string>& corner)
{
    if (corner && !holds(study.corners, *corner))
        throw Error(fmt::format("{}: --corner {} is not one of the study's corners ({})", study.file.string(), *corner,
                                fmt::join(study.corners, ", ")));
}

std::string liberty_name(LibertyFrom from)
{
    return from == LibertyFrom::haloop ? "haloop" : "kit";
}

bool StaSample::runs_at(const std::string& corner) const
{
    return corners.empty() || holds(corners, corner);
}

bool DerateSample::runs_at(const std::string& corner) const
{
    return corners.empty() || holds(corners, corner);
}

std::optional<double> Study::supply_for(const std::string& corner) const
{
    auto found = corner_supply.find(corner);
    if (found != corner_supply.end())
        return found->second;
    return supply;
}

Study read_study(const std::filesystem::path& file)
{
    // root keys
    auto root = parse_study(file);
    std::string where = file.string();
    known_keys(root, root_keys(), where);

    // name, corners and supply
    Study study;
    study.file = file;
    read_name(root, study, where);
    study.corners = list<std::string>(root, "corners", where);
    once(study.corners, "corners", where);
    read_supply(root, study, where);
    check_corners(study, where);

    // sections in order
    for (const auto& section : sections)
        read_section(root, section, study, where);
    if (!study.bus && !study.cells && !study.checks && study.sta.empty() && study.derate.empty() && !study.liberty)
        throw Error(fmt::format("{}: a study needs [bus], [cells], [checks], [[sta]], [[derate]] or [liberty]", where));
    return study;
}

double read_uncertainty(const std::string& report_text, const std::string& where)
{
    std::istringstream lines(report_text);
    std::string line;
    std::optional<double> found;
    while (std::getline(lines, line)) {
        if (!text::starts_with(line, "u = "))
            continue;
        if (found)
            throw Error(fmt::format("{}: u is given twice", where));
        std::istringstream value(line.substr(4));
        double u = 0;
        std::string rest;
        if (!(value >> u) || !(value >> rest) || rest != "is" || !std::isfinite(u) || !(u > 0 && u < 1))
            throw Error(fmt::format("{}: can't read u from \"{}\"", where, line));
        found = u;
    }
    if (!found)
        throw Error(fmt::format("{}: no line gives u, the noise ratio's convergence uncertainty", where));
    return *found;
}

}  // namespace haloop::study
