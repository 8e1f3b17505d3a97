#include "bench/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <ostream>

#include <fmt/format.h>

#include "bench/bus.hpp"
#include "bench/cells.hpp"
#include "bench/checks.hpp"
#include "bench/derate.hpp"
#include "bench/noise.hpp"
#include "bench/reference.hpp"
#include "bench/sta.hpp"
#include "error.hpp"
#include "study/files.hpp"
#include "study/plan.hpp"
#include "study/runs.hpp"
#include "study/source.hpp"
#include "study/sweep.hpp"

namespace haloop::study {

namespace {

void print(std::ostream& out, const std::string& name, double value)
{
    out << fmt::format("{} = {:.6g}\n", name, value);
}

// Keep the sta or the derate section alone. A study that holds both serves two benches, whose figures would
// otherwise share names.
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

class CornerBench {
public:
    CornerBench(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected, CornerRun& record)
        : study_(study), source_(source), options_(options), out_(out), collected_(collected), record_(record)
    {
    }

    bool run();

private:
    void select_blocks();
    void notes();
    void cells();
    void checks();
    void bus();
    void noise(const Figures& bus_figures);
    void reference(const Figures& bus_figures);
    void blocks_missing();
    void tell(const std::string& kind, const Pair& pair, LibertyFrom from);
    void sta();
    void derate();
    void keep(const Figures& figures);

    const Study& study_;
    const Source& source_;
    const BenchOptions& options_;
    std::ostream& out_;
    Figures& collected_;
    CornerRun& record_;
    spice::PoolSettings settings_;
    std::vector<StaSample> sta_blocks_;
    std::vector<DerateSample> derate_blocks_;
    std::filesystem::path views_;
    std::string run_name_;
    bool ok_ = true;
};

bool CornerBench::run()
{
    // blocks and pool settings
    select_blocks();
    settings_ = spice::pool_settings(options_.jobs, osdi_library());
    record_.corner = source_.corner.name;
    record_.vdd = source_.supply.vdd;

    // ngspice sections
    notes();
    if (study_.cells)
        cells();
    if (study_.checks)
        checks();
    if (study_.bus)
        bus();

    // timing blocks
    views_ = std::filesystem::path("build") / study_.name / source_.corner.name;
    if (!sta_blocks_.empty() || !derate_blocks_.empty())
        run_name_ = fmt::format("{} at corner {}, {}", study_.file.generic_string(), source_.corner.name,
                                commit_name());
    blocks_missing();
    if (!sta_blocks_.empty())
        sta();
    if (!derate_blocks_.empty())
        derate();
    return ok_;
}

// Each block's Liberty is read here, so that a missing or foreign one is refused before any run or printed line.
void CornerBench::select_blocks()
{
    for (const auto& sample : study_.sta)
        if (sample.runs_at(source_.corner.name)) {
            table_limits(source_, sample.liberty, sample.pair);
            sta_blocks_.push_back(sample);
        }
    for (const auto& sample : study_.derate)
        if (sample.runs_at(source_.corner.name)) {
            table_limits(source_, sample.liberty, sample.pair);
            derate_blocks_.push_back(sample);
        }
}

void CornerBench::notes()
{
    // lower supply note
    if (source_.corner.name == "lowv")
        out_ << fmt::format("# lower supply {:.2f} V, with the {} models and the {} Liberty header for thresholds and "
                            "units\n", source_.corner.vdd, source_.corner.process, source_.corner.process);

    // Liberty notes
    std::vector<std::string> names;
    if (study_.cells)
        names = study_.cells->cells;
    if (study_.bus)
        for (const auto& pair : study_.bus->pairs)
            for (const auto& cell : {pair.driver, pair.receiver})
                if (std::find(names.begin(), names.end(), cell) == names.end())
                    names.push_back(cell);
    for (const auto& cell : names)
        out_ << "# " << liberty_note(source_, cell) << "\n";

    // left-out bus runs
    if (study_.bus)
        for (const auto& left : study_.bus->leave_out)
            out_ << fmt::format("# left out: pair {} pattern {} {} edge, every length and model: {}\n", left.pair,
                                bus::pattern_name(left.pattern), bus::wave_name(left.edge), left.reason);
}

void CornerBench::keep(const Figures& figures)
{
    for (const auto& [name, value] : figures) {
        print(out_, name, value);
        collected_.push_back({name, value});
    }
}

void CornerBench::cells()
{
    // cell runs
    auto plan = plan_cells(source_, *study_.cells);
    auto results = spice::run_all(plan.decks, settings_);
    for (const auto& result : results)
        if (!result.ok) {
            std::cerr << fmt::format("run {} failed: {}\n", result.name, result.reason);
            ok_ = false;
        }
    if (!ok_)
        return;

    // worst median and point
    auto summary = summarise_cells(plan, results);
    record_.cells = summary;
    const auto& worst = summary.worst_point;
    bool delay = summary.worst_quantity == "delay";
    out_ << fmt::format("# greatest median: {} {}\n", summary.worst_median.group, summary.worst_median.quantity);
    out_ << fmt::format("# worst point: {}{} {}, ngspice {:.4g} ps against the table's {:.4g} ps\n",
                        worst.point.name(), worst.state.empty() ? "" : " (slowest state " + worst.state + ")",
                        summary.worst_quantity, delay ? worst.delay : worst.slew,
                        delay ? worst.point.table_delay : worst.point.table_slew);

    // kit error figures
    Figures figures{{"kit_median_error_pct", summary.worst_median.median}};
    figures.push_back({"kit_worst_point_error_pct", std::abs(delay ? worst.delay_error : worst.slew_error)});
    for (const auto& [cell, group] : summary.cell_worst)
        figures.push_back({fmt::format("kit_median_{}_pct", cell), group.median});
    for (const auto& group : summary.medians)
        figures.push_back({fmt::format("kit_median_{}_{}_pct", group.group, group.quantity), group.median});
    keep(figures);
}

void CornerBench::checks()
{
    auto figures = run_checks(bus::Geometry{}, *study_.checks, source_.supply.vdd, settings_);
    keep(figures);
    for (const auto& miss : check_misses(figures)) {
        std::cerr << "check missed: " << miss << "\n";
        ok_ = false;
    }
}

void CornerBench::bus()
{
    // bus runs
    auto plan = plan_bus(source_, *study_.bus, refinements(study_));
    auto outcome = bus_outcome(plan, spice::run_all(plan.decks, settings_));
    for (const auto& failure : outcome.failures) {
        std::cerr << "run failed: " << failure << "\n";
        ok_ = false;
    }
    keep(outcome.figures);
    record_.bus_points = plan.points;
    record_.bus_figures = outcome.figures;

    // noise and reference
    if (study_.noise && outcome.failures.empty())
        noise(outcome.figures);
    if (study_.reference)
        reference(outcome.figures);
}

void CornerBench::noise(const Figures& bus_figures)
{
    record_.noise = run_noise(study_, source_, settings_, bus_figures, out_);
    ok_ = record_.noise->ok && ok_;
    keep(record_.noise->figures);
}

void CornerBench::reference(const Figures& bus_figures)
{
    // shifts from the reference
    if (!options_.write_reference) {
        if (ok_)
            keep(reference_shifts(read_reference(*study_.reference), bus_figures));
        return;
    }

    // new reference, without summaries
    if (!ok_)
        throw Error("a run failed, so no reference is written");
    Figures rows;
    for (const auto& entry : bus_figures)
        if (entry.first.find("pushout") == std::string::npos && entry.first.find("noise_ratio") == std::string::npos)
            rows.push_back(entry);
    write_reference(*study_.reference, study_.file, rows);
    std::cerr << "wrote " << study_.reference->string() << "\n";
}

void CornerBench::blocks_missing()
{
    auto none_at = [&](const std::string& kind) {
        std::cerr << fmt::format("no {} block of {} runs at corner {}\n", kind, study_.file.string(),
                                 source_.corner.name);
        ok_ = false;
    };
    if (!study_.sta.empty() && sta_blocks_.empty())
        none_at("[[sta]]");
    if (!study_.derate.empty() && derate_blocks_.empty())
        none_at("[[derate]]");
}

void CornerBench::tell(const std::string& kind, const Pair& pair, LibertyFrom from)
{
    auto limits = table_limits(source_, from, pair);
    out_ << fmt::format("# {} {} reads {}: max_capacitance {:.2f} fF of {}, last slew index {:.2f} ps of {}\n", kind,
                        pair_tag(pair), timing_liberty(source_, from, pair.driver).file.generic_string(),
                        limits.max_capacitance, pair.driver, limits.last_slew, pair.receiver);
}

void CornerBench::sta()
{
    std::vector<StaOutcome> outcomes;
    for (const auto& sample : sta_blocks_) {
        tell("[[sta]]", sample.pair, sample.liberty);
        outcomes.push_back(run_sta(sample, source_, settings_, views_, run_name_, out_));
        ok_ = outcomes.back().ok && ok_;
    }
    keep(sta_figures(outcomes, out_));
    record_.sta = outcomes;
}

void CornerBench::derate()
{
    std::vector<DerateOutcome> outcomes;
    for (const auto& sample : derate_blocks_) {
        tell("[[derate]]", sample.pair, sample.liberty);
        outcomes.push_back(run_derate(sample, source_, settings_, views_, run_name_, out_));
        ok_ = outcomes.back().ok && ok_;
    }
    keep(derate_figures(outcomes));
    record_.derate = outcomes;
}

}  // namespace

bool run_corner(const Study& study, const Source& source, const BenchOptions& options, std::ostream& out,
                Figures& collected, CornerRun& record)
{
    return CornerBench(study, source, options, out, collected, record).run();
}

int bench(const Study& study, const BenchOptions& options, std::ostream& out)
{
    // corner choice
    refuse_liberty_only(study);
    const char* given = std::getenv("SIGNOFF_CORNER");
    if (!(under_signoff() && given))
        check_corner(study, options.corner);
    else if (options.corner && *options.corner != given)
        throw Error(fmt::format("{}: --corner {} differs from signoff's corner {}", study.file.string(),
                                *options.corner, given));
    std::string corner = under_signoff() && given ? given : options.corner.value_or(study.corners.front());

    // models and Liberty
    Source source = under_signoff() ? signoff_source(study.supply_for(corner))
                                    : kit_source(corner, study.supply_for(corner));

    // one section or all
    Figures figures;
    CornerRun record;
    if (options.only)
        return run_corner(only_section(study, *options.only), source, options, out, figures, record) ? 0 : 1;
    return run_corner(study, source, options, out, figures, record) ? 0 : 1;
}

}  // namespace haloop::study
