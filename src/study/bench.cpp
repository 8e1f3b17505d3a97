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
#include "study/cells.hpp"
#include "study/checks.hpp"
#include "study/convergence.hpp"
#include "study/derate_bench.hpp"
#include "study/reference.hpp"
#include "study/setup.hpp"
#include "study/sta_bench.hpp"
#include "study/sweep.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace {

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

// runs one corner; figures are printed and appended to collected
bool run_corner(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected)
{
    auto settings = pool_settings(options.jobs);
    bool ok = true;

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
    if (!study.sta.empty() || !study.derate.empty())
        run_name = fmt::format("{} at corner {}, {}", study.file.generic_string(), source.corner.name, commit_name());
    if (!study.sta.empty()) {
        std::vector<StaOutcome> outcomes;
        for (const auto& sample : study.sta) {
            outcomes.push_back(run_sta(sample, source, settings, views, run_name, out));
            ok = outcomes.back().ok && ok;
        }
        for (const auto& [name, value] : sta_figures(outcomes, out)) {
            print(out, name, value);
            collected.push_back({name, value});
        }
    }
    if (!study.derate.empty()) {
        std::vector<DerateOutcome> outcomes;
        for (const auto& sample : study.derate) {
            outcomes.push_back(run_derate(sample, source, settings, views, run_name, out));
            ok = outcomes.back().ok && ok;
        }
        for (const auto& [name, value] : derate_figures(outcomes)) {
            print(out, name, value);
            collected.push_back({name, value});
        }
    }
    return ok;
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
    Source source = under_signoff() ? signoff_source(study.supply)
                                    : kit_source(options.corner.value_or(study.corners.front()), study.supply);
    Figures figures;
    return run_corner(study, source, options, out, figures) ? 0 : 1;
}

int run_study(const Study& study, const BenchOptions& options, std::ostream& out)
{
    auto folder = std::filesystem::path("build") / study.name;
    std::filesystem::create_directories(folder);
    std::ofstream table(folder / "figures.csv");
    table << "corner,figure,value\n";
    bool ok = true;
    CornerFigures corners;
    for (const auto& corner : study.corners) {
        if (options.corner && *options.corner != corner)
            continue;
        out << fmt::format("# corner {}\n", corner);
        Figures figures;
        ok = run_corner(study, kit_source(corner, study.supply), options, out, figures) && ok;
        for (const auto& [name, value] : figures)
            table << fmt::format("{},{},{:.6g}\n", corner, name, value);
        corners.push_back({corner, figures});
    }
    out << fmt::format("# figures in {}\n", (folder / "figures.csv").string());
    if (study.convergence && options.corner) {
        out << fmt::format("# {} is written only when every corner runs, not for --corner {}\n",
                           study.convergence->report.string(), *options.corner);
    } else if (study.convergence) {
        if (!ok)
            throw Error(fmt::format("a run failed, so {} is not written", study.convergence->report.string()));
        auto result = converge(study, corners);
        auto text = convergence_report(study, result, source_commit(),
                                       spice::ngspice_version(pool_settings(options.jobs)));
        const auto& path = study.convergence->report;
        if (path.has_parent_path())
            std::filesystem::create_directories(path.parent_path());
        std::ofstream report(path);
        report << text;
        if (!report)
            throw Error(fmt::format("can't write {}", path.string()));
        out << fmt::format("# convergence report in {}\n", path.string());
    }
    if (study.sta.empty())
        out << "# not computed: the SPEF and SDC views and OpenSTA against ngspice, which a study with [[sta]] computes "
               "(studies/ci-sta.toml)\n";
    if (study.derate.empty())
        out << "# not computed: the net derate of each wire class and the late SPEF, which a study with [[derate]] "
               "computes (studies/ci-derate.toml)\n";
    out << "# not computed: the report, the noise sweep and the threshold length are not built yet "
           "(signoff/pending)\n";
    return ok ? 0 : 1;
}

int write_goals(const Study& study, const std::string& bench_name, std::ostream& out)
{
    std::vector<std::string> names;
    if (study.bus) {
        auto plan = plan_bus(kit_source(study.corners.front(), study.supply), *study.bus);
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
    auto settings = pool_settings(options.jobs);
    size_t runs = 0, cached = 0;
    double seconds = 0;
    for (const auto& corner : study.corners) {
        Source source = kit_source(corner, study.supply);
        std::vector<spice::Deck> decks;
        if (study.cells) {
            auto plan = plan_cells(source, *study.cells);
            decks.insert(decks.end(), plan.decks.begin(), plan.decks.end());
            seconds += 1.5 * plan.decks.size();
        }
        if (study.bus) {
            auto plan = plan_bus(source, *study.bus, refinements(study));
            decks.insert(decks.end(), plan.decks.begin(), plan.decks.end());
            // planning runs: 11 s RC and 22 s RLC for a 1000 um bus, growing with the length; an RLC deck
            // with six times the sections took ten times as long (exponent 1.3), and a 1 ps step 3.2 times
            for (const auto& point : plan.points) {
                double time = (point.inductance ? 22.0 : 11.0) * point.length / 1000;
                if (point.sections > 0)
                    time *= std::pow(point.sections / double(wire::letter_sections(point.length)),
                                     point.inductance ? 1.3 : 1.0);
                time *= std::pow(bus::default_step / point.step, 0.73);
                seconds += time;
            }
        }
        for (const auto& sample : study.sta) {
            auto plan = plan_sta(source, sample);
            decks.insert(decks.end(), plan.decks.begin(), plan.decks.end());
            for (const auto& point : plan.points)
                seconds += 11.0 * point.length / 1000;
        }
        for (const auto& sample : study.derate) {
            auto plan = plan_derate(source, sample);
            decks.insert(decks.end(), plan.decks.begin(), plan.decks.end());
            for (const auto& point : plan.points)
                seconds += (point.inductance ? 22.0 : 11.0) * point.length / 1000 *
                           std::pow(bus::default_step / point.step, 0.73) *
                           (point.sections > 0 ? point.sections / double(wire::letter_sections(point.length)) : 1.0);
        }
        runs += decks.size();
        cached += spice::cached_count(decks, settings);
    }
    out << fmt::format("runs = {}\ncached = {}\nestimate_minutes = {:.1f}\n", runs, cached,
                       seconds / 60 / std::max(1, options.jobs));
    return 0;
}

}  // namespace haloop::study
