#include "study/sta_bench.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <ostream>

#include <fmt/format.h>

#include "error.hpp"
#include "sta/opensta.hpp"
#include "sta/views.hpp"
#include "study/correlation.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> path_parts = {"sta_stage_ps", "spice_stage_ps", "sta_path_ps", "spice_path_ps",
                                             "sta_wire_ps", "sta_slew_ps", "spice_slew_ps"};

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file)
        throw Error(fmt::format("can't write {}", path.string()));
}

std::string lengths_text(const std::vector<double>& lengths)
{
    std::string text;
    for (size_t k = 0; k < lengths.size(); ++k)
        text += (k == 0 ? "" : k + 1 == lengths.size() ? " and " : ", ") + spice::number(lengths[k]);
    return text + " um";
}

// one ngspice run beside its OpenSTA path
struct Timed {
    bus::BusPoint point;
    double spice_stage = 0, spice_path = 0, spice_slew = 0;  // ps
    bool timed = false;  // by OpenSTA
    sta::StaPath path;
    sta::RangeCheck range;
    enum Role { plain, train, check } role = plain;
};

}  // namespace

std::vector<bus::BusPoint> sta_points(const StaSample& sample)
{
    std::vector<bus::BusPoint> points;
    auto add = [&](double length, bus::Pattern pattern, bus::Wave edge) {
        bus::BusPoint point;
        point.pair = pair_tag(sample.pair);
        point.layer = sample.layer;
        point.length = length;
        point.pattern = pattern;
        point.inductance = false;
        point.edge = edge;
        point.ramp = sample.ramp_2080 / 0.6;
        point.load = sample.load;
        points.push_back(point);
    };
    for (double length : sample.plain_lengths)
        for (auto edge : sample.plain_edges)
            add(length, bus::Pattern::c, edge);
    for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
        for (double length : *lengths)
            for (auto edge : sample.edges)
                add(length, bus::Pattern::a, edge);
    return points;
}

StaPlan plan_sta(const Source& source, const StaSample& sample)
{
    auto driver = driver_use(source, sample.pair.driver);
    auto receiver = receiver_use(source, sample.pair.receiver);
    auto levels = thresholds(liberty(source, sample.pair.driver).header);
    if (thresholds(liberty(source, sample.pair.receiver).header).input_rise != levels.input_rise)
        throw Error(fmt::format("{} and {} have different thresholds", sample.pair.driver, sample.pair.receiver));
    double resistance = driver_resistance(source, sample.pair.driver);
    StaPlan plan;
    plan.points = sta_points(sample);
    for (auto& point : plan.points) {
        point.driver_resistance = resistance;
        plan.decks.push_back(bus::bus_deck(bus::Geometry{}, point, driver, receiver, source.supply, levels));
    }
    return plan;
}

double last_slew_index(const kit::Cell& cell, const std::string& input, const std::string& output)
{
    double last = 0;
    for (const auto& arc : cell.pins.at(output).timing) {
        if (arc.related_pin != input)
            continue;
        for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
            if (!table->index_1.empty())
                last = last == 0 ? table->index_1.back() : std::min(last, table->index_1.back());
    }
    return last;
}

sta::TableLimits table_limits(const Source& source, const Pair& pair)
{
    sta::TableLimits limits;
    limits.driver = pair.driver;
    limits.receiver = pair.receiver;

    auto driver = driver_use(source, pair.driver);
    const auto& driver_cell = liberty(source, pair.driver).cells.at(pair.driver);
    limits.max_capacitance = driver_cell.pins.at(driver.output).max_capacitance;

    auto receiver = receiver_use(source, pair.receiver);
    const auto& receiver_cell = liberty(source, pair.receiver).cells.at(pair.receiver);
    limits.last_slew = last_slew_index(receiver_cell, receiver.input, receiver.output);
    if (!(limits.max_capacitance > 0))
        throw Error(fmt::format("{} pin {} has no max_capacitance in its Liberty", pair.driver, driver.output));
    if (!(limits.last_slew > 0))
        throw Error(fmt::format("{} has no table from {} to {} in its Liberty", pair.receiver, receiver.input,
                                receiver.output));
    return limits;
}

double input_slew(const kit::Header& header, double ramp)
{
    if (!(header.slew_derate > 0))
        throw Error(fmt::format("{} has a slew_derate_from_library of {}", header.library, header.slew_derate));
    return ramp * (header.slew_upper_rise - header.slew_lower_rise) / 100 / header.slew_derate;
}

std::vector<std::string> sta_figure_names(const std::vector<StaSample>& samples)
{
    std::vector<std::string> names = {"paths_compared", "paths_beyond_table", "least_table_headroom_pct"};
    for (const auto& sample : samples) {
        for (auto edge : sample.edges)
            names.push_back(fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), bus::wave_name(edge)));
        for (const auto& point : sta_points(sample))
            for (const auto& part : path_parts)
                names.push_back(point.name() + "_" + part);
    }
    return names;
}

StaOutcome run_sta(const StaSample& sample, const Source& source, const spice::PoolSettings& settings,
                   const fs::path& views_root, const std::string& run_name, std::ostream& out)
{
    auto views_folder = views_root / pair_tag(sample.pair);
    auto driver = driver_use(source, sample.pair.driver);
    auto receiver = receiver_use(source, sample.pair.receiver);
    const auto& header = liberty(source, sample.pair.driver).header;

    for (auto edge : sample.edges)
        if (std::find(sample.plain_edges.begin(), sample.plain_edges.end(), edge) == sample.plain_edges.end())
            out << fmt::format("# left out: pair {} pattern c {} edge, every length: {}\n", pair_tag(sample.pair),
                               bus::wave_name(edge), sample.plain_reason);

    // ngspice RC runs
    auto [points, decks] = plan_sta(source, sample);
    auto results = spice::run_all(decks, settings);
    StaOutcome outcome;
    bool ok = true;
    for (const auto& result : results)
        if (!result.ok) {
            std::cerr << fmt::format("run failed: {}: {}\n", result.name, result.reason);
            ok = false;
        }
    if (!ok)
        return {};

    std::vector<Timed> timed;
    for (size_t k = 0; k < points.size(); ++k) {
        Timed entry;
        entry.point = points[k];
        entry.spice_stage = results[k].measures.at("delay") * 1e12;
        entry.spice_path = results[k].measures.at("path") * 1e12;
        entry.spice_slew = results[k].measures.at("slew1090") * 1e12;
        bool trained = std::find(sample.train_lengths.begin(), sample.train_lengths.end(), entry.point.length) !=
                       sample.train_lengths.end();
        entry.role = entry.point.pattern == bus::Pattern::c ? Timed::plain : trained ? Timed::train : Timed::check;
        timed.push_back(entry);
    }
    auto find = [&](bus::Pattern pattern, double length, bus::Wave edge) -> Timed& {
        for (auto& entry : timed)
            if (entry.point.pattern == pattern && entry.point.length == length && entry.point.edge == edge)
                return entry;
        throw Error(fmt::format("no ngspice run of pattern {} at {} um", bus::pattern_name(pattern), length));
    };

    // views
    auto window = bus::make_window(bus::Geometry{}, sample.layer);
    const auto& victim = window.signals[window.victim];
    std::map<double, sta::Parasitics> plain;
    auto parasitics = [&](double length) -> const sta::Parasitics& {
        auto found = plain.find(length);
        if (found == plain.end()) {
            auto ladder = wire::build_ladder(window.conductors, window.couplings, length,
                                             wire::letter_sections(length), false);
            found = plain.emplace(length, sta::extract(window, ladder, driver, receiver)).first;
        }
        return found->second;
    };
    auto limits = table_limits(source, sample.pair);
    double pin = liberty(source, sample.pair.receiver).cells.at(sample.pair.receiver).pins.at(receiver.input).capacitance;

    spice::HeldFolder folder(settings.run_root);
    auto base = folder.path / "sta";
    fs::remove_all(base);
    fs::create_directories(base);
    fs::create_directories(views_folder);
    auto verilog = sta::verilog(window, driver, receiver);
    auto sdc = sta::base_sdc({input_slew(header, sample.ramp_2080 / 0.6), sample.load, 10000});
    for (const auto& where : {base, views_folder}) {
        write_file(where / "bus.v", verilog);
        write_file(where / "base.sdc", sdc);
    }

    sta::StaRun run;
    for (const auto& cell : {sample.pair.driver, sample.pair.receiver}) {
        auto file = liberty(source, cell).file;
        if (std::find(run.liberty.begin(), run.liberty.end(), file) == run.liberty.end())
            run.liberty.push_back(file);
    }
    run.verilog = base / "bus.v";
    run.sdc = base / "base.sdc";
    auto victim_name = bus::signal_name(victim);
    run.victim = victim_name;
    run.driver_pin = sta::driver_instance(victim) + "/" + driver.output;
    run.receiver_pin = sta::receiver_instance(victim) + "/" + receiver.input;
    run.input_port = "in_" + victim_name;
    run.output_port = "out_" + victim_name;

    auto time = [&](const std::string& name, const sta::Parasitics& view, const std::vector<std::string>& comments,
                    bool deliver) {
        auto where = base / name;
        fs::create_directories(where);
        auto text = sta::spef(view, comments);
        write_file(where / "bus.spef", text);
        if (deliver)
            write_file(views_folder / (name + ".spef"), text);
        run.spef = where / "bus.spef";
        auto report = sta::run_opensta(run, where);
        for (const auto& line : report.warnings)
            std::cerr << fmt::format("opensta {}: {}\n", name, line);
        outcome.warnings += report.warnings.size();
        return report;
    };
    auto place = [&](Timed& entry, const sta::StaReport& report, double load) {
        entry.timed = true;
        entry.path = report.path(entry.point.edge);
        entry.range = sta::check_range({load, entry.spice_slew, entry.path.far_slew, report.violations}, limits);
    };
    auto prefix = fmt::format("{}_{}", pair_tag(sample.pair), sample.layer);

    // pattern c on the plain SPEF, nothing fitted
    for (double length : sample.plain_lengths) {
        const auto& view = parasitics(length);
        auto report = time(fmt::format("{}_{}_plain", prefix, spice::number(length)), view,
                           {"plain SPEF: every signal-to-signal coupling as a coupling capacitance",
                            "written by haloop from " + run_name}, true);
        for (auto edge : sample.plain_edges)
            place(find(bus::Pattern::c, length, edge), report, view.net(victim_name).total() + pin);
    }

    // pattern a on the decoupled SPEF of each edge, with its factor fitted at the training lengths
    for (auto edge : sample.edges) {
        auto edge_name = bus::wave_name(edge);
        auto waves = bus::wire_waves(window, bus::Pattern::a, edge);
        std::vector<double> measured;
        for (double length : sample.train_lengths)
            measured.push_back(find(bus::Pattern::a, length, edge).spice_stage);
        int calls = 0;
        auto model = [&](double factor) {
            ++calls;
            std::vector<double> delays;
            for (double length : sample.train_lengths) {
                auto report = time(fmt::format("{}_{}_a_{}_fit{}", prefix, spice::number(length), edge_name, calls),
                                   sta::decouple(parasitics(length), waves, factor), {"trial factor of the fit"}, false);
                delays.push_back(report.path(edge).stage);
            }
            return delays;
        };
        FactorFit fit;
        try {
            fit = fit_factor(model, measured);
        } catch (const Error& error) {
            std::cerr << fmt::format("opposite-edge factor of the {} edge not fitted: {}\n", edge_name, error.what());
            ok = false;
            continue;
        }
        out << fmt::format("# opposite-edge factor {} = {:.4f}, fitted at {} in {} calls of OpenSTA per length, rms "
                           "{:.3f} ps\n", edge_name, fit.factor, lengths_text(sample.train_lengths), fit.evaluations,
                           fit.rms);
        outcome.figures.push_back({fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), edge_name), fit.factor});

        std::vector<std::string> comments = {
            fmt::format("decoupled SPEF of pattern a, victim {} {} at the far end: each signal-to-signal coupling is "
                        "grounded on both nets with 0 for equal edges, 1 beside a held wire and k for opposite edges",
                        victim_name, edge_name == "rise" ? "rising" : "falling"),
            fmt::format("k = {:.6f}, fitted by least squares to the ngspice RC stage delays of pattern a at {}",
                        fit.factor, lengths_text(sample.train_lengths)),
            "written by haloop from " + run_name};
        for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
            for (double length : *lengths) {
                auto delivered = sta::decouple(parasitics(length), waves, fit.factor);
                auto report = time(fmt::format("{}_{}_a_{}", prefix, spice::number(length), edge_name), delivered,
                                   comments, true);
                place(find(bus::Pattern::a, length, edge), report, delivered.net(victim_name).total() + pin);
            }
    }

    // comparison
    std::map<bus::Pattern, int> judged;
    for (const auto& entry : timed) {
        if (!entry.timed)
            continue;
        auto name = entry.point.name();
        if (!entry.range.inside) {
            // OpenSTA reports every net of the window, so only the victim's pins are named
            size_t others = 0;
            for (const auto& reason : entry.range.reasons) {
                bool victim = reason.find(" at " + run.driver_pin + ":") != std::string::npos ||
                              reason.find(" at " + run.receiver_pin + ":") != std::string::npos;
                if (victim || reason.rfind("OpenSTA ", 0) != 0)
                    out << fmt::format("# beyond the table: {}: {}\n", name, reason);
                else
                    ++others;
            }
            if (others > 0)
                out << fmt::format("# beyond the table: {}: {} more OpenSTA violations on other nets\n", name, others);
            if (entry.role == Timed::train) {
                std::cerr << fmt::format("{} trained the factor beyond the table\n", name);
                ok = false;
            } else {
                ++outcome.beyond;
            }
            continue;
        }
        outcome.headroom = std::min(outcome.headroom, entry.range.headroom);
        Comparison stage{name, entry.path.stage, entry.spice_stage}, path{name, entry.path.path, entry.spice_path};
        out << fmt::format("# {}{}: stage {:.2f} ps against {:.2f} ps ({:+.2f} %), path {:.2f} ps against {:.2f} ps "
                           "({:+.2f} %)\n", name, entry.role == Timed::train ? " (training)" : "", stage.sta,
                           stage.spice, stage.error(), path.sta, path.spice, path.error());
        if (entry.role == Timed::train)
            continue;
        outcome.stages.push_back(stage);
        outcome.paths.push_back(path);
        ++judged[entry.point.pattern];
    }
    for (auto pattern : {bus::Pattern::c, bus::Pattern::a})
        if (judged[pattern] == 0) {
            std::cerr << fmt::format("pattern {} has no path inside the table that OpenSTA and ngspice both timed\n",
                                     bus::pattern_name(pattern));
            ok = false;
        }

    outcome.ok = ok;
    for (const auto& entry : timed) {
        if (!entry.timed)
            continue;
        std::vector<double> values = {entry.path.stage, entry.spice_stage, entry.path.path, entry.spice_path,
                                      entry.path.wire, entry.path.far_slew, entry.spice_slew};
        for (size_t k = 0; k < path_parts.size(); ++k)
            outcome.figures.push_back({entry.point.name() + "_" + path_parts[k], values[k]});
    }
    return outcome;
}

Figures sta_figures(const std::vector<StaOutcome>& outcomes, std::ostream& out)
{
    std::vector<Comparison> stages, paths;
    double warnings = 0, beyond = 0, headroom = 100;
    for (const auto& outcome : outcomes) {
        stages.insert(stages.end(), outcome.stages.begin(), outcome.stages.end());
        paths.insert(paths.end(), outcome.paths.begin(), outcome.paths.end());
        warnings += outcome.warnings;
        beyond += outcome.beyond;
        headroom = std::min(headroom, outcome.headroom);
    }
    Figures figures;
    if (!stages.empty()) {
        const auto& path = worst(paths);
        const auto& stage = worst(stages);
        out << fmt::format("# worst path {} and worst stage {}\n", path.name, stage.name);
        figures.push_back({"worst_path_error_pct", std::abs(path.error())});
        figures.push_back({"worst_stage_error_pct", std::abs(stage.error())});
    }
    figures.push_back({"opensta_warnings", warnings});
    figures.push_back({"paths_compared", static_cast<double>(stages.size())});
    figures.push_back({"paths_beyond_table", beyond});
    figures.push_back({"least_table_headroom_pct", headroom});
    for (const auto& outcome : outcomes)
        figures.insert(figures.end(), outcome.figures.begin(), outcome.figures.end());
    return figures;
}

}  // namespace haloop::study
