#include "study/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <ostream>

#include <fmt/format.h>

#include "error.hpp"
#include "report/report.hpp"
#include "study/cells.hpp"
#include "study/checks.hpp"
#include "study/convergence.hpp"
#include "study/cost.hpp"
#include "study/derate_bench.hpp"
#include "study/noise_bench.hpp"
#include "study/reference.hpp"
#include "study/setup.hpp"
#include "study/sta_bench.hpp"
#include "study/sweep.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace {

// the pool's times.csv of the runs that the cost law is fitted to, copied from build/runs
const char* run_times_file = "reports/run-times.csv";

std::vector<Refinement> refinements(const Study& study)
{
    return study.convergence ? study.convergence->refinements : std::vector<Refinement>{};
}

// the commit in a view's header comment; a tree that git can't name is said to be so, because the comment checks nothing
std::string commit_name()
{
    try {
        return "commit " + source_commit();
    } catch (const Error&) {
        return "a tree that git does not name";
    }
}

void print(std::ostream& out, const std::string& name, double value)
{
    out << fmt::format("{} = {:.6g}\n", name, value);
}

// runs one corner; figures are printed and appended to collected, and what the report draws goes to record
bool run_corner(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected, report::CornerRun& record)
{
    // the blocks that run at this corner, and their Liberty read before any run, so that a missing or foreign file
    // is refused with nothing run or printed
    std::vector<StaSample> sta_blocks;
    for (const auto& sample : study.sta)
        if (sample.runs_at(source.corner.name)) {
            table_limits(source, sample.liberty, sample.pair);
            sta_blocks.push_back(sample);
        }
    std::vector<DerateSample> derate_blocks;
    for (const auto& sample : study.derate)
        if (sample.runs_at(source.corner.name)) {
            table_limits(source, sample.liberty, sample.pair);
            derate_blocks.push_back(sample);
        }

    auto settings = pool_settings(options.jobs);
    bool ok = true;
    record.corner = source.corner.name;
    record.vdd = source.supply.vdd;

    if (source.corner.name == "lowv")
        out << fmt::format("# lower supply {:.2f} V, with the {} models and the {} Liberty header for thresholds and "
                           "units\n", source.corner.vdd, source.corner.process, source.corner.process);

    std::vector<std::string> cells;
    if (study.cells)
        cells = study.cells->cells;
    if (study.bus)
        for (const auto& pair : study.bus->pairs)
            for (const auto& cell : {pair.driver, pair.receiver})
                if (std::find(cells.begin(), cells.end(), cell) == cells.end())
                    cells.push_back(cell);
    for (const auto& cell : cells)
        out << "# " << liberty_note(source, cell) << "\n";
    if (study.bus)
        for (const auto& left : study.bus->leave_out)
            out << fmt::format("# left out: pair {} pattern {} {} edge, every length and model: {}\n", left.pair,
                               bus::pattern_name(left.pattern), bus::wave_name(left.edge), left.reason);

    if (study.cells) {
        auto plan = plan_cells(source, *study.cells);
        auto results = spice::run_all(plan.decks, settings);
        for (const auto& result : results)
            if (!result.ok) {
                std::cerr << fmt::format("run {} failed: {}\n", result.name, result.reason);
                ok = false;
            }
        if (ok) {
            auto summary = summarise_cells(plan, results);
            record.cells = summary;
            out << fmt::format("# greatest median: {} {}\n", summary.worst_median.group, summary.worst_median.quantity);
            out << fmt::format("# worst point: {}{} {}, ngspice {:.4g} ps against the table's {:.4g} ps\n",
                               summary.worst_point.point.name(),
                               summary.worst_point.state.empty() ? "" : " (slowest state " + summary.worst_point.state + ")",
                               summary.worst_quantity,
                               summary.worst_quantity == "delay" ? summary.worst_point.delay : summary.worst_point.slew,
                               summary.worst_quantity == "delay" ? summary.worst_point.point.table_delay
                                                                 : summary.worst_point.point.table_slew);
            Figures figures{{"kit_median_error_pct", summary.worst_median.median}};
            double worst = summary.worst_quantity == "delay" ? summary.worst_point.delay_error
                                                             : summary.worst_point.slew_error;
            figures.push_back({"kit_worst_point_error_pct", std::abs(worst)});
            for (const auto& [cell, group] : summary.cell_worst)
                figures.push_back({fmt::format("kit_median_{}_pct", cell), group.median});
            for (const auto& group : summary.medians)
                figures.push_back({fmt::format("kit_median_{}_{}_pct", group.group, group.quantity), group.median});
            for (const auto& [name, value] : figures) {
                print(out, name, value);
                collected.push_back({name, value});
            }
        }
    }

    if (study.checks) {
        auto figures = run_checks(bus::Geometry{}, *study.checks, source.supply.vdd, settings);
        for (const auto& [name, value] : figures) {
            print(out, name, value);
            collected.push_back({name, value});
        }
        for (const auto& miss : check_misses(figures)) {
            std::cerr << "check missed: " << miss << "\n";
            ok = false;
        }
    }

    if (study.bus) {
        auto plan = plan_bus(source, *study.bus, refinements(study));
        auto results = spice::run_all(plan.decks, settings);
        auto outcome = bus_outcome(plan, results);
        for (const auto& failure : outcome.failures) {
            std::cerr << "run failed: " << failure << "\n";
            ok = false;
        }
        for (const auto& [name, value] : outcome.figures) {
            print(out, name, value);
            collected.push_back({name, value});
        }
        record.bus_points = plan.points;
        record.bus_figures = outcome.figures;
        if (study.noise && outcome.failures.empty()) {
            record.noise = run_noise(study, source, settings, outcome.figures, out);
            ok = record.noise->ok && ok;
            for (const auto& [name, value] : record.noise->figures) {
                print(out, name, value);
                collected.push_back({name, value});
            }
        }
        if (study.reference) {
            if (options.write_reference) {
                if (!ok)
                    throw Error("a run failed, so no reference is written");
                Figures rows;
                for (const auto& entry : outcome.figures)
                    if (entry.first.find("pushout") == std::string::npos &&
                        entry.first.find("noise_ratio") == std::string::npos)
                        rows.push_back(entry);
                write_reference(*study.reference, study.file, rows);
                std::cerr << "wrote " << study.reference->string() << "\n";
            } else if (ok) {
                for (const auto& [name, value] : reference_shifts(read_reference(*study.reference), outcome.figures)) {
                    print(out, name, value);
                    collected.push_back({name, value});
                }
            }
        }
    }
    auto views = std::filesystem::path("build") / study.name / source.corner.name;
    std::string run_name;
    if (!sta_blocks.empty() || !derate_blocks.empty())
        run_name = fmt::format("{} at corner {}, {}", study.file.generic_string(), source.corner.name, commit_name());
    auto none_at = [&](const std::string& kind) {
        std::cerr << fmt::format("no {} block of {} runs at corner {}\n", kind, study.file.string(),
                                 source.corner.name);
        ok = false;
    };
    if (!study.sta.empty() && sta_blocks.empty())
        none_at("[[sta]]");
    if (!study.derate.empty() && derate_blocks.empty())
        none_at("[[derate]]");
    auto tell = [&](const std::string& kind, const Pair& pair, LibertyFrom from) {
        auto limits = table_limits(source, from, pair);
        out << fmt::format("# {} {} reads {}: max_capacitance {:.2f} fF of {}, last slew index {:.2f} ps of {}\n", kind,
                           pair_tag(pair), timing_liberty(source, from, pair.driver).file.generic_string(),
                           limits.max_capacitance, pair.driver, limits.last_slew, pair.receiver);
    };
    if (!sta_blocks.empty()) {
        std::vector<StaOutcome> outcomes;
        for (const auto& sample : sta_blocks) {
            tell("[[sta]]", sample.pair, sample.liberty);
            outcomes.push_back(run_sta(sample, source, settings, views, run_name, out));
            ok = outcomes.back().ok && ok;
        }
        for (const auto& [name, value] : sta_figures(outcomes, out)) {
            print(out, name, value);
            collected.push_back({name, value});
        }
        record.sta = outcomes;
    }
    if (!derate_blocks.empty()) {
        std::vector<DerateOutcome> outcomes;
        for (const auto& sample : derate_blocks) {
            tell("[[derate]]", sample.pair, sample.liberty);
            outcomes.push_back(run_derate(sample, source, settings, views, run_name, out));
            ok = outcomes.back().ok && ok;
        }
        for (const auto& [name, value] : derate_figures(outcomes)) {
            print(out, name, value);
            collected.push_back({name, value});
        }
        record.derate = outcomes;
    }
    return ok;
}

// a study of Haloop's own Liberty alone has nothing that run, plan or bench could do
void refuse_liberty_only(const Study& study)
{
    if (study.liberty && !study.bus && !study.cells && !study.checks && study.sta.empty() && study.derate.empty())
        throw Error(fmt::format("{} holds only [liberty], which `haloop characterise {}` characterises",
                                study.file.string(), study.file.string()));
}

// the study with one section alone, sta or derate, so that a study holding both serves two benches whose figures
// would otherwise share names
Study only_section(const Study& study, const std::string& section)
{
    Study alone;
    alone.name = study.name;
    alone.file = study.file;
    alone.corners = study.corners;
    alone.supply = study.supply;
    alone.corner_supply = study.corner_supply;
    if (section == "sta")
        alone.sta = study.sta;
    else if (section == "derate")
        alone.derate = study.derate;
    else
        throw Error(fmt::format("--only {} names no section; it takes sta or derate", section));
    if (alone.sta.empty() && alone.derate.empty())
        throw Error(fmt::format("{}: --only {} names a section that the study does not hold", study.file.string(),
                                section));
    return alone;
}

}  // namespace

spice::PoolSettings pool_settings(int jobs)
{
    spice::PoolSettings settings;
    settings.jobs = jobs;
    if (const char* folder = std::getenv("SIGNOFF_DIR"); folder && *folder)
        settings.run_root = std::filesystem::path(folder) / "runs";
    settings.osdi = osdi_library();
    return settings;
}

int bench(const Study& study, const BenchOptions& options, std::ostream& out)
{
    refuse_liberty_only(study);
    const char* given = std::getenv("SIGNOFF_CORNER");
    if (!(under_signoff() && given))
        check_corner(study, options.corner);
    else if (options.corner && *options.corner != given)
        throw Error(fmt::format("{}: --corner {} differs from signoff's corner {}", study.file.string(),
                                *options.corner, given));
    std::string corner = under_signoff() && given ? given : options.corner.value_or(study.corners.front());
    Source source = under_signoff() ? signoff_source(study.supply_for(corner))
                                    : kit_source(corner, study.supply_for(corner));
    Figures figures;
    report::CornerRun record;
    if (options.only)
        return run_corner(only_section(study, *options.only), source, options, out, figures, record) ? 0 : 1;
    return run_corner(study, source, options, out, figures, record) ? 0 : 1;
}

int run_study(const Study& study, const BenchOptions& options, std::ostream& out)
{
    refuse_liberty_only(study);
    check_corner(study, options.corner);
    auto folder = std::filesystem::path("build") / study.name;
    std::filesystem::create_directories(folder);
    std::ofstream table(folder / "figures.csv");
    table << "corner,figure,value\n";
    bool ok = true;
    CornerFigures corners;
    report::ReportInput input;
    input.study = &study;
    for (const auto& corner : study.corners) {
        if (options.corner && *options.corner != corner)
            continue;
        out << fmt::format("# corner {}\n", corner);
        Figures figures;
        input.corners.emplace_back();
        ok = run_corner(study, kit_source(corner, study.supply_for(corner)), options, out, figures, input.corners.back()) && ok;
        for (const auto& [name, value] : figures)
            table << fmt::format("{},{},{:.6g}\n", corner, name, value);
        corners.push_back({corner, figures});
    }
    out << fmt::format("# figures in {}\n", (folder / "figures.csv").string());
    // the commit is taken before the convergence report makes the tree dirty
    input.commit = commit_name();
    if (study.convergence && options.corner) {
        out << fmt::format("# {} is written only when every corner runs, not for --corner {}\n",
                           study.convergence->report.string(), *options.corner);
    } else if (study.convergence) {
        if (!ok)
            throw Error(fmt::format("a run failed, so {} is not written", study.convergence->report.string()));
        auto result = converge(study, corners);
        auto text = convergence_report(study, result, source_commit(),
                                       report::ngspice_name(spice::ngspice_version(pool_settings(options.jobs))));
        const auto& path = study.convergence->report;
        if (path.has_parent_path())
            std::filesystem::create_directories(path.parent_path());
        std::ofstream report(path);
        report << text;
        if (!report)
            throw Error(fmt::format("can't write {}", path.string()));
        out << fmt::format("# convergence report in {}\n", path.string());
    }
    if (!ok) {
        out << "# no report is written, because a run failed\n";
        return 1;
    }
    input.ngspice = spice::ngspice_version(pool_settings(options.jobs));
    auto markdown = folder / "report.md";
    report::write_report(input, markdown);
    out << fmt::format("# report in {}\n", markdown.string());
    if (study.report && options.corner) {
        out << fmt::format("# {} is written only when every corner runs, not for --corner {}\n",
                           study.report->string(), *options.corner);
    } else if (study.report) {
        report::write_report(input, *study.report);
        out << fmt::format("# report in {}\n", study.report->string());
    }
    return 0;
}

int write_goals(const Study& study, const std::string& bench_name, std::ostream& out)
{
    std::vector<std::string> names;
    if (study.bus) {
        auto plan = plan_bus(kit_source(study.corners.front(), study.supply_for(study.corners.front())), *study.bus);
        names = figure_names(plan);
    }
    if (!study.sta.empty()) {
        auto more = sta_figure_names(study.sta);
        names.insert(names.end(), more.begin(), more.end());
    }
    if (names.empty())
        throw Error(fmt::format("{} has no [bus] or [sta] whose figures could be recorded", study.file.string()));
    out << fmt::format("# generated by `haloop goals {} {}`; do not edit\n", study.file.generic_string(), bench_name);
    out << "# signoff runs a bench only for a [[spec]] row, so each figure has a stretch row that gates nothing\n";
    out << "# and a [[goal]] with no bound that records it\n";
    const std::map<std::string, std::string> units = {{"ps", "ps"}, {"mv", "mV"}, {"pct", "%"}};
    for (const auto& name : names) {
        auto cut = name.rfind('_');
        auto unit = units.find(name.substr(cut + 1));
        std::string row = fmt::format("{}_{}", bench_name, unit != units.end() ? name.substr(0, cut) : name);
        out << fmt::format("\n[[spec]]\nname = \"{}\"\nfigure = \"{}.{}\"\nstretch = true\n", row, bench_name, name);
        if (unit != units.end())
            out << fmt::format("unit = \"{}\"\n", unit->second);
        out << fmt::format("\n[[goal]]\nfigure = \"spec.{}\"\n", row);
    }
    return 0;
}

int plan_study(const Study& study, const BenchOptions& options, std::ostream& out)
{
    refuse_liberty_only(study);
    check_corner(study, options.corner);
    auto settings = pool_settings(options.jobs);
    auto times = spice::source_file(run_times_file);
    auto law = fit_cost(read_run_times(read_file(times), times.string()));
    // a deck without bus facts is a cell on a lumped load or a check, 1.5 s in the planning runs
    auto charge = [&](const spice::Deck& deck) {
        std::map<std::string, double> facts(deck.facts.begin(), deck.facts.end());
        if (!facts.count("stop_ps"))
            return 1.5;
        const auto& model = facts.at("rlc") != 0 ? law.rlc : law.rc;
        return model.seconds(facts.at("stop_ps"), static_cast<int>(facts.at("sections")), facts.at("step_ps"));
    };

    size_t runs = 0, cached = 0;
    double assumed = 0;
    std::vector<double> seconds, every;
    for (const auto& corner : study.corners) {
        if (options.corner && *options.corner != corner)
            continue;
        Source source = kit_source(corner, study.supply_for(corner));
        std::vector<spice::Deck> decks;
        auto add = [&](const std::vector<spice::Deck>& more) { decks.insert(decks.end(), more.begin(), more.end()); };
        if (study.cells)
            add(plan_cells(source, *study.cells).decks);
        if (study.bus)
            add(plan_bus(source, *study.bus, refinements(study)).decks);
        for (const auto& sample : study.sta)
            if (sample.runs_at(corner))
                add(plan_sta(source, sample).decks);
        for (const auto& sample : study.derate)
            if (sample.runs_at(corner))
                add(plan_derate(source, sample).decks);
        runs += decks.size();
        auto hits = spice::cached_flags(decks, settings);
        for (size_t k = 0; k < decks.size(); ++k) {
            every.push_back(charge(decks[k]));
            if (hits[k])
                ++cached;
            else
                seconds.push_back(every.back());
        }
        if (study.noise) {
            auto bisection = assumed_bisection(source, *study.bus, *study.noise, charge);
            assumed += bisection.runs;
            seconds.insert(seconds.end(), bisection.seconds.begin(), bisection.seconds.end());
            every.insert(every.end(), bisection.seconds.begin(), bisection.seconds.end());
        }
    }
    double total = 0;
    for (double time : seconds)
        total += time;
    for (const auto& [name, model] : {std::pair{"RC", law.rc}, std::pair{"RLC", law.rlc}})
        out << fmt::format("# {} run: {:.4g} s (stop / 1 ns)^{:.3f} sections^{:.3f} (5 ps / step)^{:.3f}, fitted to {} "
                           "runs at -j {}, each within a factor of {:.2f}\n", name, model.scale, model.stop_power,
                           model.section_power, model.step_power, model.runs, law.workers, model.spread);
    out << fmt::format("runs = {}\ncached = {}\n", runs, cached);
    if (study.noise)
        out << fmt::format("bisection_runs_assumed = {:.1f}\n", assumed);
    out << fmt::format("run_minutes = {:.1f}\nestimate_minutes = {:.1f}\nempty_cache_estimate_minutes = {:.1f}\n",
                       total / 60, makespan(seconds, options.jobs) / 60, makespan(every, options.jobs) / 60);
    return 0;
}

}  // namespace haloop::study
