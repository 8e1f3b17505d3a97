#include "bench/sta.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>
#include <ostream>

#include <fmt/format.h>

#include "error.hpp"
#include "study/files.hpp"
#include "study/runs.hpp"

namespace haloop::study {

namespace fs = std::filesystem;

bool judge_paths(const std::vector<TimedPath>& timed, const std::function<bool(const std::string&)>& about_victim,
                 StaOutcome& outcome, std::ostream& out)
{
    bool ok = true;
    std::map<bus::Pattern, int> judged;
    for (const auto& entry : timed) {
        if (!entry.timed)
            continue;
        auto name = entry.point.name();

        // paths beyond the table
        if (!entry.range.inside) {
            // Name only the victim's pins, because OpenSTA reports every net of the window.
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

        // judged comparison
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

    // patterns a and c judged
    for (auto pattern : {bus::Pattern::c, bus::Pattern::a})
        if (judged[pattern] == 0) {
            std::cerr << fmt::format("pattern {} has no path inside the table that OpenSTA and ngspice both timed\n",
                                     bus::pattern_name(pattern));
            ok = false;
        }
    return ok;
}

namespace {

void print_left_out(const StaSample& sample, std::ostream& out)
{
    for (auto edge : sample.edges)
        if (std::find(sample.plain_edges.begin(), sample.plain_edges.end(), edge) == sample.plain_edges.end())
            out << fmt::format("# left out: pair {} pattern c {} edge, every length: {}\n", pair_tag(sample.pair),
                               bus::wave_name(edge), sample.plain_reason);
}

std::optional<std::vector<TimedPath>> spice_paths(const StaSample& sample, const Source& source,
                                                  const spice::PoolSettings& settings)
{
    // ngspice RC runs
    auto plan = plan_sta(source, sample);
    auto results = spice::run_all(plan.decks, settings);
    if (!all_ran(results))
        return std::nullopt;

    // measures and roles
    std::vector<TimedPath> timed;
    for (size_t k = 0; k < plan.points.size(); ++k) {
        TimedPath entry;
        entry.point = plan.points[k];
        auto measured = read_measured(results[k]);
        entry.spice_stage = measured.stage;
        entry.spice_path = measured.path;
        entry.spice_slew = measured.slew;
        bool trained = std::find(sample.train_lengths.begin(), sample.train_lengths.end(), entry.point.length) !=
                       sample.train_lengths.end();
        entry.role = entry.point.pattern == bus::Pattern::c ? TimedPath::plain
                     : trained                                 ? TimedPath::train
                                                               : TimedPath::check;
        timed.push_back(entry);
    }
    return timed;
}

TimedPath& find_path(std::vector<TimedPath>& timed, bus::Pattern pattern, double length, bus::Wave edge)
{
    for (auto& entry : timed)
        if (entry.point.pattern == pattern && entry.point.length == length && entry.point.edge == edge)
            return entry;
    throw Error(fmt::format("no ngspice run of pattern {} at {} um", bus::pattern_name(pattern), length));
}

void place(TimedPath& entry, const sta::StaReport& report, double load, const PairViews& views)
{
    entry.timed = true;
    entry.path = report.path(entry.point.edge);
    entry.range = views.range(load, entry.spice_slew, entry.path, report);
}

void time_plain(const StaSample& sample, const std::string& run_name, PairViews& views, std::vector<TimedPath>& timed)
{
    for (double length : sample.plain_lengths) {
        const auto& view = views.plain(length);
        auto report = views.time(fmt::format("{}_{}_plain", views.prefix(), spice::number(length)), view,
                                 {"plain SPEF: every signal-to-signal coupling as a coupling capacitance",
                                  "written by haloop from " + run_name}, true);
        for (auto edge : sample.plain_edges)
            place(find_path(timed, bus::Pattern::c, length, edge), report, views.load(view), views);
    }
}

bool time_decoupled_edges(const StaSample& sample, const std::string& run_name, PairViews& views,
                          std::vector<TimedPath>& timed, StaOutcome& outcome, std::ostream& out)
{
    bool ok = true;
    for (auto edge : sample.edges) {
        // opposite-edge factor
        auto edge_name = bus::wave_name(edge);
        std::vector<double> measured;
        for (double length : sample.train_lengths)
            measured.push_back(find_path(timed, bus::Pattern::a, length, edge).spice_stage);
        auto fit = views.fit_opposite(edge, sample.train_lengths, measured);
        if (!fit) {
            ok = false;
            continue;
        }
        out << fmt::format("# opposite-edge factor {} = {:.4f}, fitted at {} in {} calls of OpenSTA per length, rms "
                           "{:.3f} ps\n", edge_name, fit->factor, lengths_text(sample.train_lengths), fit->evaluations,
                           fit->rms);
        outcome.figures.push_back(
            {fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), edge_name), fit->factor});

        // decoupled views
        for (const auto& timing :
             views.time_decoupled(edge, fit->factor, sample.train_lengths, sample.check_lengths, run_name))
            place(find_path(timed, bus::Pattern::a, timing.length, edge), timing.report, timing.load, views);
    }
    return ok;
}

void add_path_figures(const std::vector<TimedPath>& timed, Figures& figures)
{
    for (const auto& entry : timed) {
        if (!entry.timed)
            continue;
        std::vector<double> values = {entry.path.stage, entry.spice_stage, entry.path.path, entry.spice_path,
                                      entry.path.wire, entry.path.far_slew, entry.spice_slew};
        for (size_t k = 0; k < sta_path_parts.size(); ++k)
            figures.push_back({entry.point.name() + "_" + sta_path_parts[k], values[k]});
    }
}

}  // namespace

StaOutcome run_sta(const StaSample& sample, const Source& source, const spice::PoolSettings& settings,
                   const fs::path& views_root, const std::string& run_name, std::ostream& out)
{
    // ngspice paths
    print_left_out(sample, out);
    auto timed = spice_paths(sample, source, settings);
    if (!timed)
        return {};

    // plain and decoupled views
    StaOutcome outcome;
    PairViews views(sample.pair, sample.layer, sample.ramp_2080, sample.load, source, sample.liberty, settings,
                    views_root / pair_tag(sample.pair));
    time_plain(sample, run_name, views, *timed);
    bool ok = time_decoupled_edges(sample, run_name, views, *timed, outcome, out);

    // comparison with ngspice
    if (!judge_paths(*timed, [&](const std::string& reason) { return views.about_victim(reason); }, outcome, out))
        ok = false;
    outcome.ok = ok;
    outcome.warnings = views.warnings();
    add_path_figures(*timed, outcome.figures);
    return outcome;
}

Figures sta_figures(const std::vector<StaOutcome>& outcomes, std::ostream& out)
{
    // sums over samples
    std::vector<Comparison> stages, paths;
    double warnings = 0, beyond = 0, headroom = 100;
    for (const auto& outcome : outcomes) {
        stages.insert(stages.end(), outcome.stages.begin(), outcome.stages.end());
        paths.insert(paths.end(), outcome.paths.begin(), outcome.paths.end());
        warnings += outcome.warnings;
        beyond += outcome.beyond;
        headroom = std::min(headroom, outcome.headroom);
    }

    // worst path and stage
    Figures figures;
    if (!stages.empty()) {
        const auto& path = worst(paths);
        const auto& stage = worst(stages);
        out << fmt::format("# worst path {} and worst stage {}\n", path.name, stage.name);
        figures.push_back({"worst_path_error_pct", std::abs(path.error())});
        figures.push_back({"worst_stage_error_pct", std::abs(stage.error())});
    }

    // counts, then sample figures
    figures.push_back({"opensta_warnings", warnings});
    figures.push_back({"paths_compared", static_cast<double>(stages.size())});
    figures.push_back({"paths_beyond_table", beyond});
    figures.push_back({"least_table_headroom_pct", headroom});
    for (const auto& outcome : outcomes)
        figures.insert(figures.end(), outcome.figures.begin(), outcome.figures.end());
    return figures;
}

}  // namespace haloop::study
