#include "bench/derate.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <ostream>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "study/runs.hpp"
#include "study/files.hpp"
#include "sta/range.hpp"
#include "sta/views.hpp"
#include "analysis/correlation.hpp"
#include "analysis/derate_fit.hpp"

namespace haloop::study {

namespace fs = std::filesystem;

namespace {

// ngspice stage, path and far-end slew, ps
struct Measured {
    double stage = 0, path = 0, slew = 0;
};

// one edge's wire class
struct WireClass {
    bus::Wave edge = bus::Wave::rise;
    double factor = 0;  // k_E
    std::map<double, sta::StaPath> base;  // decoupled SPEF, base SDC
    double derate = 1;
    double u = 0;
    bool resolved = false;
};

// +0.0218 and -0.0324 ps
std::string signed_list(const std::vector<double>& pushouts)
{
    std::string text;
    for (size_t k = 0; k < pushouts.size(); ++k)
        text += fmt::format("{}{:+.4f}", k == 0 ? "" : k + 1 == pushouts.size() ? " and " : ", ", pushouts[k]);
    return text + " ps";
}

std::string edge_word(bus::Wave edge)
{
    return edge == bus::Wave::rise ? "rising" : "falling";
}

}  // namespace

std::string class_comment(const std::string& name, bus::Wave edge, const std::string& span, double u, double derate)
{
    return fmt::format("class {} {}, {}, u {:.4f} ps{}", name, edge_word(edge), span, u,
                       derate < 1 ? ", a speed-up: the RLC far end arrives before the RC one" : "");
}

std::string class_line(const std::string& name, bus::Wave edge, const std::string& span, double derate, double u,
                       const std::vector<double>& pushouts, const std::vector<double>& wires)
{
    if (pushouts.empty() || pushouts.size() != wires.size())
        throw Error(fmt::format("class {} has {} training pushouts against {} wire delays", name, pushouts.size(),
                                wires.size()));
    std::string training;
    for (size_t k = 0; k < pushouts.size(); ++k)
        training += fmt::format("{}{:+.4f} ps over {:.3f} ps", k == 0 ? "" : ", ", pushouts[k], wires[k]);
    return fmt::format("class {} {}, {}: derate {:.6f}, u {:.4f} ps, pushout over wire delay {}", name,
                       edge_word(edge), span, derate, u, training);
}

std::vector<std::string> class_nets(const bus::Window& window, const std::string& layer)
{
    std::vector<std::string> nets;
    for (const auto& signal : window.signals)
        if (signal.layer == layer)
            nets.push_back(bus::signal_name(signal));
    if (nets.empty())
        throw Error(fmt::format("the window has no signal on {}", layer));
    return nets;
}

namespace {

// the fit, the views and their validation from one set of ngspice figures
DerateOutcome derate_pass(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                          const fs::path& views_root, const std::string& run_name,
                          const std::map<std::string, Measured>& measured, std::ostream& out)
{
    auto spice_at = [&](double length, bool inductance, bus::Wave edge, const Refinement* refinement = nullptr) {
        auto point = derate_point(sample, length, inductance, edge);
        return measured.at((refinement ? refined(point, *refinement) : point).name());
    };
    auto pushout_at = [&](double length, bus::Wave edge, const Refinement* refinement = nullptr) {
        return spice_at(length, true, edge, refinement).stage - spice_at(length, false, edge, refinement).stage;
    };

    DerateOutcome outcome;
    bool ok = true;
    PairViews views(sample.pair, sample.layer, sample.ramp_2080, sample.load, source, sample.liberty, settings,
                    views_root / pair_tag(sample.pair));
    const auto& prefix = views.prefix();
    auto point_name = [&](double length, bus::Wave edge) {
        return fmt::format("{}_{}_{}", prefix, spice::number(length), bus::wave_name(edge));
    };
    auto figure = [&](const std::string& name, double value) { outcome.figures.push_back({name, value}); };
    auto inside = [&](const std::string& name, const sta::Parasitics& view, double spice_slew,
                      const sta::StaPath& path, const sta::StaReport& report) {
        auto range = sta::check_range({views.load(view), spice_slew, path.far_slew, report.violations},
                                      views.limits());
        for (const auto& reason : range.reasons)
            if (views.about_victim(reason))
                out << fmt::format("# beyond the table: {}: {}\n", name, reason);
        return range.inside;
    };
    auto nets = class_nets(views.window(), sample.layer);
    auto [shortest, longest] = std::minmax_element(sample.train_lengths.begin(), sample.train_lengths.end());
    auto class_name = fmt::format("{} driven by {}", sample.layer, sample.pair.driver);
    auto span = fmt::format("{} to {} um", spice::number(*shortest), spice::number(*longest));

    // k_E of each edge, and the decoupled SPEF on the base SDC at every length
    std::vector<WireClass> classes;
    for (auto edge : sample.edges) {
        auto edge_name = bus::wave_name(edge);
        std::vector<double> stages;
        for (double length : sample.train_lengths)
            stages.push_back(spice_at(length, false, edge).stage);
        WireClass wire_class;
        wire_class.edge = edge;
        try {
            wire_class.factor = views.fit_opposite(edge, sample.train_lengths, stages).factor;
        } catch (const Error& error) {
            std::cerr << fmt::format("opposite-edge factor of the {} edge not fitted: {}\n", edge_name, error.what());
            ok = false;
            continue;
        }
        out << fmt::format("# opposite-edge factor {} = {:.4f}, fitted at {}\n", edge_name, wire_class.factor,
                           lengths_text(sample.train_lengths));
        figure(fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), edge_name), wire_class.factor);

        auto comments = decoupled_comments(views.victim(), edge, wire_class.factor, sample.train_lengths, run_name);
        for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
            for (double length : *lengths) {
                auto view = views.decoupled(length, edge, wire_class.factor);
                auto name = fmt::format("{}_{}_a_{}", prefix, spice::number(length), edge_name);
                auto report = views.time(name, view, comments, true);
                auto path = report.path(edge);
                wire_class.base[length] = path;
                bool trained = lengths == &sample.train_lengths;
                if (trained && !inside(name, view, spice_at(length, true, edge).slew, path, report)) {
                    std::cerr << fmt::format("{} trained the fit beyond the table\n", name);
                    ok = false;
                }
            }
        classes.push_back(wire_class);
    }

    // the derate of each class, fitted on the base SDC alone
    for (auto& wire_class : classes) {
        auto edge = wire_class.edge;
        std::vector<double> wires, pushouts;
        std::vector<std::pair<double, double>> moves;
        for (double length : sample.train_lengths) {
            wires.push_back(wire_class.base.at(length).wire);
            pushouts.push_back(pushout_at(length, edge));
            for (const auto* refinement : {&derate_finer_sections, &derate_shorter_step})
                moves.push_back({pushouts.back(), pushout_at(length, edge, refinement)});
            figure(point_name(length, edge) + "_pushout_ps", pushouts.back());
            figure(point_name(length, edge) + "_wire_ps", wires.back());
        }
        wire_class.derate = fit_derate(wires, pushouts);
        wire_class.u = pushout_uncertainty(moves);
        wire_class.resolved = resolved(pushouts, wire_class.u);
        double least = std::abs(pushouts.front());
        for (double pushout : pushouts)
            least = std::min(least, std::abs(pushout));

        out << "# " << class_line(class_name, edge, span, wire_class.derate, wire_class.u, pushouts, wires) << "\n";
        if (sign_change(pushouts))
            out << fmt::format("# sign change: class {} {}: its training pushouts {} differ in sign, so no one derate "
                               "fits it and it is left out of the derated SDC\n", class_name, edge_word(edge),
                               signed_list(pushouts));
        else if (!wire_class.resolved)
            out << fmt::format("# unresolved: class {} {}: its least training pushout {:.4f} ps is below 3u = "
                               "{:.4f} ps, so it is left out of the derated SDC\n", class_name, edge_word(edge), least,
                               resolution_multiple * wire_class.u);
        else if (wire_class.derate < 1)
            out << fmt::format("# speed-up: class {} {} has a derate of {:.6f}, below 1, written as measured\n",
                               class_name, edge_word(edge), wire_class.derate);
        auto stem = fmt::format("{}_{}", prefix, bus::wave_name(edge));
        figure(stem + "_derate", wire_class.derate);
        figure(stem + "_u_ps", wire_class.u);
        figure(stem + "_least_pushout_ps", least);
        figure(stem + "_resolved", wire_class.resolved ? 1 : 0);
    }

    // the derated SDC
    std::vector<sta::NetDerate> derates;
    for (const auto& wire_class : classes)
        if (wire_class.resolved)
            derates.push_back({wire_class.edge, wire_class.derate, nets,
                               {class_comment(class_name, wire_class.edge, span, wire_class.u, wire_class.derate)}});
    std::vector<std::string> comments = {
        "derated SDC: the base SDC and the late net derate of each resolved wire class, fitted on the base SDC",
        "written by haloop from " + run_name,
        fmt::format("time an edge with its decoupled SPEF ({}_LENGTH_a_EDGE.spef), or bound the whole bus with the "
                    "late SPEF {}_LENGTH_late.spef, whose header gives its factor", prefix, prefix)};
    auto sdc = sta::derated_sdc(read_file(views.base_sdc()), comments, derates);
    auto derated = views.folder() / "derated.sdc";
    write_file(derated, sdc);
    write_file(views.views_folder() / "derated.sdc", sdc);
    for (const auto& derate : sta::read_derates(read_file(derated), derates))
        out << fmt::format("# derated SDC: {} derate {:.6f}\n", bus::wave_name(derate.edge), derate.value);

    // each edge's decoupled SPEF with the derated SDC at the unseen lengths
    for (const auto& wire_class : classes) {
        auto edge = wire_class.edge;
        size_t judged = 0;
        for (double length : sample.check_lengths) {
            auto name = fmt::format("{}_{}_a_{}_derated", prefix, spice::number(length), bus::wave_name(edge));
            auto view = views.decoupled(length, edge, wire_class.factor);
            auto report = views.time(name, view, {"the decoupled SPEF, timed with the derated SDC"}, false, derated);
            auto path = report.path(edge);
            const auto& base = wire_class.base.at(length);
            auto rlc = spice_at(length, true, edge);
            double measured_pushout = pushout_at(length, edge);
            double predicted = path.stage - base.stage;
            double ratio = stage_bound_ratio(path.stage, rlc.stage);
            double base_ratio = stage_bound_ratio(base.stage, rlc.stage);
            double error = Comparison{name, path.path, rlc.path}.error();
            double base_error = Comparison{name, base.path, rlc.path}.error();
            auto at = point_name(length, edge);
            figure(at + "_measured_pushout_ps", measured_pushout);
            figure(at + "_predicted_pushout_ps", predicted);
            figure(at + "_stage_bound_ratio", ratio);
            figure(at + "_base_stage_bound_ratio", base_ratio);
            figure(at + "_path_error_pct", error);
            figure(at + "_base_path_error_pct", base_error);

            if (!inside(name, view, rlc.slew, path, report))
                continue;
            std::string gate;
            if (wire_class.resolved) {
                double gate_ratio = pushout_gate_ratio(predicted, measured_pushout, wire_class.u);
                outcome.gate_ratios.push_back(gate_ratio);
                gate = fmt::format(", gate {:.3f}", gate_ratio);
                ++judged;
            }
            outcome.stage_ratios.push_back(ratio);
            outcome.path_errors.push_back(error);
            out << fmt::format("# {}: stage {:.3f} ps against ngspice RLC {:.3f} ps (bound ratio {:.4f}, base SDC "
                               "{:.4f}), path {:+.3f} % (base SDC {:+.3f} %), pushout predicted {:+.4f} ps against "
                               "measured {:+.4f} ps{}\n", at, path.stage, rlc.stage, ratio, base_ratio, error,
                               base_error, predicted, measured_pushout, gate);
        }
        if (wire_class.resolved && judged == 0) {
            std::cerr << fmt::format("class {} {} has no unseen length inside the tables\n", class_name,
                                     edge_word(edge));
            ok = false;
        } else if (wire_class.resolved) {
            ++outcome.classes_judged;
        }
    }

    // the late SPEF's factor, the least not below 2 or either edge's k_E at which no training stage or path
    // reads faster than ngspice RLC with the derated SDC; k_E alone matched the RC stages only in least squares
    double start = 2;
    for (const auto& wire_class : classes)
        start = std::max(start, wire_class.factor);
    int calls = 0;
    auto slack = [&](double factor) {
        ++calls;
        double least = std::numeric_limits<double>::infinity();
        for (double length : sample.train_lengths) {
            auto report = views.time(fmt::format("{}_{}_late_fit{}", prefix, spice::number(length), calls),
                                     sta::ground_couplings(views.plain(length), factor), {"trial factor of the late SPEF"},
                                     false, derated);
            for (const auto& wire_class : classes) {
                auto path = report.path(wire_class.edge);
                auto rlc = spice_at(length, true, wire_class.edge);
                least = std::min({least, path.stage - rlc.stage, path.path - rlc.path});
            }
        }
        return least;
    };
    LateFit late;
    try {
        late = fit_late(slack, start);
    } catch (const Error& error) {
        std::cerr << fmt::format("late factor not fitted: {}\n", error.what());
        outcome.warnings = views.warnings();
        return outcome;
    }
    out << fmt::format("# late factor {:.4f}, from {:.4f} in {} calls of OpenSTA per length, least training slack "
                       "{:+.4f} ps\n", late.factor, start, late.evaluations, late.slack);
    figure(prefix + "_late_factor", late.factor);

    // the late SPEF with the derated SDC, a bound that must read no stage or path faster than ngspice RLC
    for (double length : sample.check_lengths) {
        auto name = fmt::format("{}_{}_late", prefix, spice::number(length));
        auto view = sta::ground_couplings(views.plain(length), late.factor);
        auto report = views.time(
            name, view,
            {fmt::format("late SPEF: every signal-to-signal coupling grounded on both nets with {:.6f}, the least "
                         "factor not below 2 or the fitted k_E of either edge at which no stage or path at {} reads "
                         "faster than ngspice RLC with the derated SDC", late.factor, lengths_text(sample.train_lengths)),
             "a bound for timing the whole bus with the derated SDC, not a model", "written by haloop from " + run_name},
            true, derated);
        for (const auto& wire_class : classes) {
            auto edge = wire_class.edge;
            auto path = report.path(edge);
            auto rlc = spice_at(length, true, edge);
            auto at = point_name(length, edge);
            double stage = (path.stage - rlc.stage) / rlc.stage * 100;
            double whole = (path.path - rlc.path) / rlc.path * 100;
            figure(at + "_late_stage_pessimism_pct", stage);
            figure(at + "_late_path_pessimism_pct", whole);
            if (!inside(name, view, rlc.slew, path, report)) {
                std::cerr << fmt::format("{} {} lies beyond the table, so the late bound is not judged there\n", name,
                                         bus::wave_name(edge));
                ok = false;
                continue;
            }
            bool optimistic = path.stage < rlc.stage || path.path < rlc.path;
            outcome.late_optimistic += optimistic;
            out << fmt::format("# {} late: stage {:+.2f} % and path {:+.2f} % against ngspice RLC{}\n", at, stage,
                               whole, optimistic ? ", optimistic" : "");
        }
    }

    outcome.warnings = views.warnings();
    outcome.ok = ok;
    return outcome;
}

std::map<std::string, std::string> written_views(const fs::path& folder)
{
    std::map<std::string, std::string> views;
    if (!fs::is_directory(folder))
        return views;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
        auto extension = entry.path().extension();
        if (entry.is_regular_file() && (extension == ".sdc" || extension == ".spef"))
            views[fs::relative(entry.path(), folder).generic_string()] = read_file(entry.path());
    }
    return views;
}

}  // namespace

std::vector<std::string> differing_views(const std::map<std::string, std::string>& first,
                                         const std::map<std::string, std::string>& second)
{
    std::vector<std::string> names;
    for (const auto& [name, text] : first) {
        auto other = second.find(name);
        if (other == second.end())
            names.push_back(name + " (first pass only)");
        else if (other->second != text)
            names.push_back(name);
    }
    for (const auto& [name, text] : second)
        if (!first.count(name))
            names.push_back(name + " (second pass only)");
    return names;
}

std::vector<std::string> differing_figures(const Figures& first, const Figures& second)
{
    std::vector<std::string> names;
    for (size_t k = 0; k < std::max(first.size(), second.size()); ++k) {
        if (k >= first.size() || k >= second.size()) {
            names.push_back((k < first.size() ? first : second)[k].first + " (one pass only)");
        } else if (first[k].first != second[k].first) {
            names.push_back(first[k].first + " against " + second[k].first);
        } else if (!(first[k].second == second[k].second)) {
            names.push_back(fmt::format("{} ({:.9g} against {:.9g})", first[k].first, first[k].second,
                                        second[k].second));
        }
    }
    return names;
}

DerateOutcome run_derate(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                         const fs::path& views_root, const std::string& run_name, std::ostream& out)
{
    if (sample.train_lengths.empty() || sample.check_lengths.empty())
        throw Error(fmt::format("a derate sample needs training and check lengths, and has {} and {}",
                                sample.train_lengths.size(), sample.check_lengths.size()));

    // ngspice runs
    auto plan = plan_derate(source, sample);
    auto results = spice::run_all(plan.decks, settings);
    std::map<std::string, Measured> measured;
    bool failed = false;
    for (size_t k = 0; k < results.size(); ++k) {
        if (!results[k].ok) {
            std::cerr << fmt::format("run failed: {}: {}\n", results[k].name, results[k].reason);
            failed = true;
            continue;
        }
        const auto& values = results[k].measures;
        measured[plan.points[k].name()] = {values.at("delay") * 1e12, values.at("path") * 1e12,
                                           values.at("slew1090") * 1e12};
    }
    if (failed)
        return {};

    // a second pass from the same runs must write the same views and figures, so that no derate feeds its own fit
    auto folder = views_root / pair_tag(sample.pair);
    auto outcome = derate_pass(sample, source, settings, views_root, run_name, measured, out);
    auto first = written_views(folder);
    std::ostringstream discarded;
    auto again = derate_pass(sample, source, settings, views_root, run_name, measured, discarded);
    auto files = differing_views(first, written_views(folder));
    auto figures = differing_figures(outcome.figures, again.figures);
    if (first.empty()) {
        std::cerr << fmt::format("the derate bench wrote no SDC or SPEF in {}\n", folder.generic_string());
        outcome.ok = false;
    } else if (!files.empty() || !figures.empty()) {
        files.insert(files.end(), figures.begin(), figures.end());
        std::cerr << fmt::format("a second pass from the same ngspice runs wrote other views or figures, so a derate "
                                 "feeds its own fit: {}\n", fmt::join(files, ", "));
        outcome.repeat_differences = files.size();
    } else {
        out << fmt::format("# a second pass from the same ngspice runs wrote the same {} views and {} figures\n",
                           first.size(), outcome.figures.size());
    }
    return outcome;
}

Figures derate_figures(const std::vector<DerateOutcome>& outcomes)
{
    std::vector<double> stages, paths, gates;
    double judged = 0, optimistic = 0, warnings = 0, repeats = 0;
    for (const auto& outcome : outcomes) {
        stages.insert(stages.end(), outcome.stage_ratios.begin(), outcome.stage_ratios.end());
        for (double error : outcome.path_errors)
            paths.push_back(std::abs(error));
        gates.insert(gates.end(), outcome.gate_ratios.begin(), outcome.gate_ratios.end());
        judged += outcome.classes_judged;
        optimistic += outcome.late_optimistic;
        warnings += outcome.warnings;
        repeats += outcome.repeat_differences;
    }
    // a worst over no judged point is left out, so that its row fails as missing
    Figures figures;
    for (const auto& [name, values] : {std::pair{"worst_stage_bound_ratio", &stages},
                                       std::pair{"worst_path_error_pct", &paths},
                                       std::pair{"worst_pushout_gate_ratio", &gates}})
        if (!values->empty())
            figures.push_back({name, *std::max_element(values->begin(), values->end())});
    figures.push_back({"classes_judged", judged});
    figures.push_back({"late_optimistic_points", optimistic});
    figures.push_back({"opensta_warnings", warnings});
    figures.push_back({"repeat_differences", repeats});
    for (const auto& outcome : outcomes)
        figures.insert(figures.end(), outcome.figures.begin(), outcome.figures.end());
    return figures;
}

}  // namespace haloop::study
