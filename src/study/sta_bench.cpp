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

}  // namespace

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

std::vector<std::string> decoupled_comments(const std::string& victim, bus::Wave edge, double factor,
                                            const std::vector<double>& lengths, const std::string& run_name)
{
    return {fmt::format("decoupled SPEF of pattern a, victim {} {} at the far end: each signal-to-signal coupling is "
                        "grounded on both nets with 0 for equal edges, 1 beside a held wire and k for opposite edges",
                        victim, edge == bus::Wave::rise ? "rising" : "falling"),
            fmt::format("k = {:.6f}, fitted by least squares to the ngspice RC stage delays of pattern a at {}",
                        factor, lengths_text(lengths)),
            "written by haloop from " + run_name};
}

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

PairPlan plan_sta(const Source& source, const StaSample& sample)
{
    return plan_pair(source, sample.pair, sta_points(sample));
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

sta::TableLimits table_limits(const Source& source, LibertyFrom from, const Pair& pair)
{
    sta::TableLimits limits;
    limits.driver = pair.driver;
    limits.receiver = pair.receiver;

    auto driver = driver_use(source, pair.driver);
    const auto& driver_cell = timing_liberty(source, from, pair.driver).cells.at(pair.driver);
    limits.max_capacitance = driver_cell.pins.at(driver.output).max_capacitance;

    auto receiver = receiver_use(source, pair.receiver);
    const auto& receiver_cell = timing_liberty(source, from, pair.receiver).cells.at(pair.receiver);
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

PairViews::PairViews(const Pair& pair, const std::string& layer, double ramp_2080, double load, const Source& source,
                     LibertyFrom from, const spice::PoolSettings& settings, const fs::path& views_folder)
    : window_(bus::make_window(bus::Geometry{}, layer)),
      driver_(driver_use(source, pair.driver)),
      receiver_(receiver_use(source, pair.receiver)),
      limits_(table_limits(source, from, pair)),
      prefix_(fmt::format("{}_{}", pair_tag(pair), layer)),
      views_folder_(views_folder),
      folder_(settings.run_root)
{
    pin_ = timing_liberty(source, from, pair.receiver).cells.at(pair.receiver).pins.at(receiver_.input).capacitance;
    auto base = folder();
    fs::remove_all(base);
    fs::create_directories(base);
    fs::create_directories(views_folder_);
    auto verilog = sta::verilog(window_, driver_, receiver_);
    const auto& header = timing_liberty(source, from, pair.driver).header;
    auto sdc = sta::base_sdc({input_slew(header, ramp_2080 / 0.6), load, 10000});
    for (const auto& where : {base, views_folder_}) {
        write_file(where / "bus.v", verilog);
        write_file(where / "base.sdc", sdc);
    }

    for (const auto& cell : {pair.driver, pair.receiver}) {
        auto file = timing_liberty(source, from, cell).file;
        if (std::find(run_.liberty.begin(), run_.liberty.end(), file) == run_.liberty.end())
            run_.liberty.push_back(file);
    }
    const auto& victim = window_.signals[window_.victim];
    run_.verilog = base / "bus.v";
    run_.sdc = base / "base.sdc";
    run_.victim = bus::signal_name(victim);
    run_.driver_pin = sta::driver_instance(victim) + "/" + driver_.output;
    run_.receiver_pin = sta::receiver_instance(victim) + "/" + receiver_.input;
    run_.input_port = "in_" + run_.victim;
    run_.output_port = "out_" + run_.victim;
}

const sta::Parasitics& PairViews::plain(double length)
{
    auto found = plain_.find(length);
    if (found == plain_.end()) {
        auto ladder = wire::build_ladder(window_.conductors, window_.couplings, length, wire::letter_sections(length),
                                         false);
        found = plain_.emplace(length, sta::extract(window_, ladder, driver_, receiver_)).first;
    }
    return found->second;
}

sta::StaReport PairViews::time(const std::string& name, const sta::Parasitics& view,
                               const std::vector<std::string>& comments, bool deliver, const fs::path& sdc)
{
    auto where = folder() / name;
    fs::create_directories(where);
    auto text = sta::spef(view, comments);
    write_file(where / "bus.spef", text);
    if (deliver)
        write_file(views_folder_ / (name + ".spef"), text);
    auto run = run_;
    run.spef = where / "bus.spef";
    if (!sdc.empty())
        run.sdc = sdc;
    auto report = sta::run_opensta(run, where);
    for (const auto& line : report.warnings)
        std::cerr << fmt::format("opensta {}: {}\n", name, line);
    warnings_ += report.warnings.size();
    return report;
}

sta::Parasitics PairViews::decoupled(double length, bus::Wave edge, double factor)
{
    return sta::decouple(plain(length), bus::wire_waves(window_, bus::Pattern::a, edge), factor);
}

FactorFit PairViews::fit_opposite(bus::Wave edge, const std::vector<double>& lengths, const std::vector<double>& measured)
{
    int calls = 0;
    auto model = [&](double factor) {
        ++calls;
        std::vector<double> delays;
        for (double length : lengths) {
            auto report = time(fmt::format("{}_{}_a_{}_fit{}", prefix_, spice::number(length), bus::wave_name(edge),
                                           calls),
                               decoupled(length, edge, factor), {"trial factor of the fit"}, false);
            delays.push_back(report.path(edge).stage);
        }
        return delays;
    };
    return fit_factor(model, measured);
}

double PairViews::load(const sta::Parasitics& view) const
{
    return view.net(run_.victim).total() + pin_;
}

bool PairViews::about_victim(const std::string& reason) const
{
    return reason.find(" at " + run_.driver_pin + ":") != std::string::npos ||
           reason.find(" at " + run_.receiver_pin + ":") != std::string::npos || reason.rfind("OpenSTA ", 0) != 0;
}

bool judge_paths(const std::vector<TimedPath>& timed, const std::function<bool(const std::string&)>& about_victim,
                 StaOutcome& outcome, std::ostream& out)
{
    bool ok = true;
    std::map<bus::Pattern, int> judged;
    for (const auto& entry : timed) {
        if (!entry.timed)
            continue;
        auto name = entry.point.name();
        if (!entry.range.inside) {
            // OpenSTA reports every net of the window, so only the victim's pins are named
            size_t others = 0;
            for (const auto& reason : entry.range.reasons) {
                if (about_victim(reason))
                    out << fmt::format("# beyond the table: {}: {}\n", name, reason);
                else
                    ++others;
            }
            if (others > 0)
                out << fmt::format("# beyond the table: {}: {} more OpenSTA violations on other nets\n", name, others);
            if (entry.role == TimedPath::train) {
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
                           "({:+.2f} %)\n", name, entry.role == TimedPath::train ? " (training)" : "", stage.sta,
                           stage.spice, stage.error(), path.sta, path.spice, path.error());
        if (entry.role == TimedPath::train)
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
    return ok;
}

StaOutcome run_sta(const StaSample& sample, const Source& source, const spice::PoolSettings& settings,
                   const fs::path& views_root, const std::string& run_name, std::ostream& out)
{
    for (auto edge : sample.edges)
        if (std::find(sample.plain_edges.begin(), sample.plain_edges.end(), edge) == sample.plain_edges.end())
            out << fmt::format("# left out: pair {} pattern c {} edge, every length: {}\n", pair_tag(sample.pair),
                               bus::wave_name(edge), sample.plain_reason);

    // ngspice RC runs
    auto plan = plan_sta(source, sample);
    const auto& points = plan.points;
    auto results = spice::run_all(plan.decks, settings);
    StaOutcome outcome;
    bool ok = true;
    for (const auto& result : results)
        if (!result.ok) {
            std::cerr << fmt::format("run failed: {}: {}\n", result.name, result.reason);
            ok = false;
        }
    if (!ok)
        return {};

    std::vector<TimedPath> timed;
    for (size_t k = 0; k < points.size(); ++k) {
        TimedPath entry;
        entry.point = points[k];
        entry.spice_stage = results[k].measures.at("delay") * 1e12;
        entry.spice_path = results[k].measures.at("path") * 1e12;
        entry.spice_slew = results[k].measures.at("slew1090") * 1e12;
        bool trained = std::find(sample.train_lengths.begin(), sample.train_lengths.end(), entry.point.length) !=
                       sample.train_lengths.end();
        entry.role = entry.point.pattern == bus::Pattern::c ? TimedPath::plain
                     : trained                                 ? TimedPath::train
                                                               : TimedPath::check;
        timed.push_back(entry);
    }
    auto find = [&](bus::Pattern pattern, double length, bus::Wave edge) -> TimedPath& {
        for (auto& entry : timed)
            if (entry.point.pattern == pattern && entry.point.length == length && entry.point.edge == edge)
                return entry;
        throw Error(fmt::format("no ngspice run of pattern {} at {} um", bus::pattern_name(pattern), length));
    };

    // views
    PairViews views(sample.pair, sample.layer, sample.ramp_2080, sample.load, source, sample.liberty, settings,
                    views_root / pair_tag(sample.pair));
    auto place = [&](TimedPath& entry, const sta::StaReport& report, double load) {
        entry.timed = true;
        entry.path = report.path(entry.point.edge);
        entry.range = sta::check_range({load, entry.spice_slew, entry.path.far_slew, report.violations},
                                       views.limits());
    };

    // pattern c on the plain SPEF, nothing fitted
    for (double length : sample.plain_lengths) {
        const auto& view = views.plain(length);
        auto report = views.time(fmt::format("{}_{}_plain", views.prefix(), spice::number(length)), view,
                                 {"plain SPEF: every signal-to-signal coupling as a coupling capacitance",
                                  "written by haloop from " + run_name}, true);
        for (auto edge : sample.plain_edges)
            place(find(bus::Pattern::c, length, edge), report, views.load(view));
    }

    // pattern a on the decoupled SPEF of each edge, with its factor fitted at the training lengths
    for (auto edge : sample.edges) {
        auto edge_name = bus::wave_name(edge);
        std::vector<double> measured;
        for (double length : sample.train_lengths)
            measured.push_back(find(bus::Pattern::a, length, edge).spice_stage);
        FactorFit fit;
        try {
            fit = views.fit_opposite(edge, sample.train_lengths, measured);
        } catch (const Error& error) {
            std::cerr << fmt::format("opposite-edge factor of the {} edge not fitted: {}\n", edge_name, error.what());
            ok = false;
            continue;
        }
        out << fmt::format("# opposite-edge factor {} = {:.4f}, fitted at {} in {} calls of OpenSTA per length, rms "
                           "{:.3f} ps\n", edge_name, fit.factor, lengths_text(sample.train_lengths), fit.evaluations,
                           fit.rms);
        outcome.figures.push_back({fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), edge_name), fit.factor});

        auto comments = decoupled_comments(views.victim(), edge, fit.factor, sample.train_lengths, run_name);
        for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
            for (double length : *lengths) {
                auto delivered = views.decoupled(length, edge, fit.factor);
                auto report = views.time(fmt::format("{}_{}_a_{}", views.prefix(), spice::number(length), edge_name),
                                         delivered, comments, true);
                place(find(bus::Pattern::a, length, edge), report, views.load(delivered));
            }
    }

    // comparison
    if (!judge_paths(timed, [&](const std::string& reason) { return views.about_victim(reason); }, outcome, out))
        ok = false;

    outcome.ok = ok;
    outcome.warnings = views.warnings();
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
