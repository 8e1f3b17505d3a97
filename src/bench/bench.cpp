#include "bench/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <ostream>

#include <fmt/format.h>

#include "error.hpp"
#include "study/runs.hpp"
#include "study/plan.hpp"
#include "study/files.hpp"
#include "bench/bus.hpp"
#include "bench/cells.hpp"
#include "bench/checks.hpp"
#include "bench/convergence.hpp"
#include "study/cost.hpp"
#include "bench/derate.hpp"
#include "bench/noise.hpp"
#include "bench/reference.hpp"
#include "study/source.hpp"
#include "bench/sta.hpp"
#include "study/sweep.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace {

void print(std::ostream& out, const std::string& name, double value)
{
    out << fmt::format("{} = {:.6g}\n", name, value);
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

// runs one corner; figures are printed and appended to collected, and what the report draws goes to record
bool run_corner(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected, CornerRun& record)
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

    auto settings = spice::pool_settings(options.jobs, osdi_library());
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
    CornerRun record;
    if (options.only)
        return run_corner(only_section(study, *options.only), source, options, out, figures, record) ? 0 : 1;
    return run_corner(study, source, options, out, figures, record) ? 0 : 1;
}

}  // namespace haloop::study
