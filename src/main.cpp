#include <csignal>
#include <filesystem>
#include <fstream>
#include <iostream>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "bench/bench.hpp"
#include "bench/convergence.hpp"
#include "error.hpp"
#include "lib/characterise.hpp"
#include "report/report.hpp"
#include "spice/pool.hpp"
#include "study/files.hpp"
#include "study/plan.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::study {

namespace {

bool run_corners(const Study& study, const BenchOptions& options, std::ostream& out, std::ostream& table,
                 CornerFigures& corners, report::ReportInput& input)
{
    bool ok = true;
    for (const auto& corner : study.corners) {
        if (options.corner && *options.corner != corner)
            continue;
        out << fmt::format("# corner {}\n", corner);
        Figures figures;
        input.corners.emplace_back();
        auto source = kit_source(corner, study.supply_for(corner));
        ok = run_corner(study, source, options, out, figures, input.corners.back()) && ok;
        for (const auto& [name, value] : figures)
            table << fmt::format("{},{},{:.6g}\n", corner, name, value);
        corners.push_back({corner, figures});
    }
    return ok;
}

void write_convergence(const Study& study, const BenchOptions& options, bool ok, const CornerFigures& corners,
                       std::ostream& out)
{
    // all corners, no failure
    if (!study.convergence)
        return;
    if (options.corner) {
        out << fmt::format("# {} is written only when every corner runs, not for --corner {}\n",
                           study.convergence->report.string(), *options.corner);
        return;
    }
    if (!ok)
        throw Error(fmt::format("a run failed, so {} is not written", study.convergence->report.string()));

    // convergence report file
    auto result = converge(study, corners);
    auto ngspice = spice::ngspice_version(spice::pool_settings(options.jobs, osdi_library()));
    auto text = convergence_report(study, result, source_commit(), report::ngspice_name(ngspice));
    const auto& path = study.convergence->report;
    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path());
    std::ofstream report(path);
    report << text;
    if (!report)
        throw Error(fmt::format("can't write {}", path.string()));
    out << fmt::format("# convergence report in {}\n", path.string());
}

void write_reports(const Study& study, const BenchOptions& options, report::ReportInput& input,
                   const std::filesystem::path& folder, std::ostream& out)
{
    // report.md in the build folder
    input.ngspice = spice::ngspice_version(spice::pool_settings(options.jobs, osdi_library()));
    auto markdown = folder / "report.md";
    report::write_report(input, markdown);
    out << fmt::format("# report in {}\n", markdown.string());

    // the study's own report
    if (!study.report)
        return;
    if (options.corner) {
        out << fmt::format("# {} is written only when every corner runs, not for --corner {}\n",
                           study.report->string(), *options.corner);
        return;
    }
    report::write_report(input, *study.report);
    out << fmt::format("# report in {}\n", study.report->string());
}

int run_study(const Study& study, const BenchOptions& options, std::ostream& out)
{
    refuse_liberty_only(study);
    check_corner(study, options.corner);

    // figures table
    auto folder = std::filesystem::path("build") / study.name;
    std::filesystem::create_directories(folder);
    std::ofstream table(folder / "figures.csv");
    table << "corner,figure,value\n";

    // every corner's runs
    CornerFigures corners;
    report::ReportInput input;
    input.study = &study;
    bool ok = run_corners(study, options, out, table, corners, input);
    out << fmt::format("# figures in {}\n", (folder / "figures.csv").string());

    // the commit is taken before the convergence report makes the tree dirty
    input.commit = commit_name();
    write_convergence(study, options, ok, corners, out);

    // reports after a clean run
    if (!ok) {
        out << "# no report is written, because a run failed\n";
        return 1;
    }
    write_reports(study, options, input, folder, out);
    return 0;
}

struct CommandLine {
    std::string file;
    std::string bench_name;
    BenchOptions options;
    lib::CharacteriseOptions characterise_options;
    CLI::App* run = nullptr;
    CLI::App* plan = nullptr;
    CLI::App* characterise = nullptr;
    CLI::App* goals = nullptr;

    void declare(CLI::App& app)
    {
        // run, plan and bench
        run = app.add_subcommand("run", "run every stage a study supports, at each of its corners");
        plan = app.add_subcommand("plan", "print the number of runs, how many are cached, and a time estimate");
        auto* bench = app.add_subcommand("bench", "run a study at one corner and print its figures for signoff");
        for (auto* command : {run, plan, bench}) {
            command->add_option("study", file, "study file")->required()->check(CLI::ExistingFile);
            command->add_option("-j", options.jobs, "ngspice runs at a time")->check(CLI::Range(1, 64));
            command->add_option("--corner", options.corner, "corner, where signoff does not give one");
        }

        // characterise options
        characterise = app.add_subcommand("characterise",
                                          "characterise the study's cells and write Haloop's own Liberty");
        characterise->add_option("study", file, "study file")->required()->check(CLI::ExistingFile);
        characterise->add_option("-j", characterise_options.jobs, "ngspice runs at a time")->check(CLI::Range(1, 64));
        characterise->add_option("--corner", characterise_options.corner, "one corner of the study");
        characterise->add_flag("--refine", characterise_options.refine,
                               "run the probes between grid points and print the points the midpoint rule adds");

        // goals options
        goals = app.add_subcommand("goals", "print signoff rows that record every bus figure of a bench");
        goals->add_option("study", file, "study file")->required()->check(CLI::ExistingFile);
        goals->add_option("bench", bench_name, "the bench's name in the signoff configuration")->required();

        // bench flags
        bench->add_flag("--write-reference", options.write_reference,
                        "write the study's reference file from this run");
        bench->add_option("--only", options.only, "one section of the study, sta or derate, for a bench of its own")
            ->check(CLI::IsMember({"sta", "derate"}));
    }

    int dispatch() const
    {
        auto study = read_study(file);
        if (run->parsed())
            return run_study(study, options, std::cout);
        if (characterise->parsed())
            return lib::characterise(study, characterise_options, std::cout);
        if (goals->parsed())
            return write_goals(study, bench_name, std::cout);
        if (plan->parsed())
            return plan_study(study, options, std::cout);
        return bench(study, options, std::cout);
    }
};

}  // namespace

}  // namespace haloop::study

int main(int argc, char** argv)
{
    CLI::App app{"haloop: RC against RLC on a coupled ASAP7 bus"};
    app.require_subcommand(1);
    haloop::study::CommandLine command_line;
    command_line.declare(app);

    CLI11_PARSE(app, argc, argv);

    try {
        haloop::spice::stop_runs_on_signals();
        return command_line.dispatch();
    } catch (const haloop::Error& error) {
        std::cerr << "haloop: " << error.what() << "\n";
        return 2;
    } catch (const haloop::spice::Stopped& stopped) {
        // every ngspice child has ended. The process now ends by the signal, as the shell expects
        std::cerr << "haloop: " << stopped.what() << ", its ngspice runs were ended and not cached\n";
        std::signal(stopped.signal, SIG_DFL);
        std::raise(stopped.signal);
        return 128 + stopped.signal;
    }
}
