#include "bench/derate.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <optional>
#include <ostream>
#include <sstream>

#include <fmt/format.h>

#include "analysis/correlation.hpp"
#include "analysis/derate_fit.hpp"
#include "bench/pair_views.hpp"
#include "error.hpp"
#include "sta/range.hpp"
#include "sta/views.hpp"
#include "study/files.hpp"
#include "study/runs.hpp"

namespace haloop::study {

namespace fs = std::filesystem;

namespace {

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

class DeratePass {
public:
    DeratePass(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
               const fs::path& views_root, const std::string& run_name, const std::map<std::string, Measured>& measured,
               std::ostream& out);

    DerateOutcome run();

private:
    void time_classes();
    void fit_classes();
    void write_sdc();
    void judge_unseen();
    std::optional<LateFit> fit_late_factor();
    void judge_late(const LateFit& late);

    void fit_class(WireClass& wire_class);
    bool judge_unseen_length(const WireClass& wire_class, double length);
    Measured spice_at(double length, bool inductance, bus::Wave edge, const Refinement* refinement = nullptr) const;
    double pushout_at(double length, bus::Wave edge, const Refinement* refinement = nullptr) const;
    std::string point_name(double length, bus::Wave edge) const;
    void figure(const std::string& name, double value) { outcome_.figures.push_back({name, value}); }
    bool inside(const std::string& name, double load, double spice_slew, const sta::StaPath& path,
                const sta::StaReport& report);

    const DerateSample& sample_;
    const std::string& run_name_;
    const std::map<std::string, Measured>& measured_;
    std::ostream& out_;
    DerateOutcome outcome_;
    bool ok_ = true;
    PairViews views_;
    std::vector<std::string> nets_;
    std::string class_name_, span_;
    std::vector<WireClass> classes_;
    fs::path derated_;
};

std::string train_span(const std::vector<double>& lengths)
{
    auto [shortest, longest] = std::minmax_element(lengths.begin(), lengths.end());
    return fmt::format("{} to {} um", spice::number(*shortest), spice::number(*longest));
}

DeratePass::DeratePass(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                       const fs::path& views_root, const std::string& run_name,
                       const std::map<std::string, Measured>& measured, std::ostream& out)
    : sample_(sample),
      run_name_(run_name),
      measured_(measured),
      out_(out),
      views_(sample.pair, sample.layer, sample.ramp_2080, sample.load, source, sample.liberty, settings,
             views_root / pair_tag(sample.pair)),
      nets_(class_nets(views_.window(), sample.layer)),
      class_name_(fmt::format("{} driven by {}", sample.layer, sample.pair.driver)),
      span_(train_span(sample.train_lengths)),
      derated_(views_.folder() / "derated.sdc")
{
}

DerateOutcome DeratePass::run()
{
    // class derates and their check
    time_classes();
    fit_classes();
    write_sdc();
    judge_unseen();

    // late bound
    auto late = fit_late_factor();
    if (late)
        judge_late(*late);
    outcome_.warnings = views_.warnings();
    outcome_.ok = late && ok_;
    return outcome_;
}

Measured DeratePass::spice_at(double length, bool inductance, bus::Wave edge, const Refinement* refinement) const
{
    auto point = derate_point(sample_, length, inductance, edge);
    return measured_.at((refinement ? refined(point, *refinement) : point).name());
}

double DeratePass::pushout_at(double length, bus::Wave edge, const Refinement* refinement) const
{
    return spice_at(length, true, edge, refinement).stage - spice_at(length, false, edge, refinement).stage;
}

std::string DeratePass::point_name(double length, bus::Wave edge) const
{
    return fmt::format("{}_{}_{}", views_.prefix(), spice::number(length), bus::wave_name(edge));
}

bool DeratePass::inside(const std::string& name, double load, double spice_slew, const sta::StaPath& path,
                        const sta::StaReport& report)
{
    auto range = views_.range(load, spice_slew, path, report);
    for (const auto& reason : range.reasons)
        if (views_.about_victim(reason))
            out_ << fmt::format("# beyond the table: {}: {}\n", name, reason);
    return range.inside;
}

// class timing, base SDC
void DeratePass::time_classes()
{
    for (auto edge : sample_.edges) {
        // opposite-edge factor
        auto edge_name = bus::wave_name(edge);
        std::vector<double> stages;
        for (double length : sample_.train_lengths)
            stages.push_back(spice_at(length, false, edge).stage);
        auto fit = views_.fit_opposite(edge, sample_.train_lengths, stages);
        if (!fit) {
            ok_ = false;
            continue;
        }
        WireClass wire_class;
        wire_class.edge = edge;
        wire_class.factor = fit->factor;
        out_ << fmt::format("# opposite-edge factor {} = {:.4f}, fitted at {}\n", edge_name, wire_class.factor,
                            lengths_text(sample_.train_lengths));
        figure(fmt::format("{}_opposite_factor_{}", pair_tag(sample_.pair), edge_name), wire_class.factor);

        // decoupled views
        for (const auto& timing : views_.time_decoupled(edge, wire_class.factor, sample_.train_lengths,
                                                        sample_.check_lengths, run_name_)) {
            auto path = timing.report.path(edge);
            wire_class.base[timing.length] = path;
            if (timing.trained &&
                !inside(timing.name, timing.load, spice_at(timing.length, true, edge).slew, path, timing.report)) {
                std::cerr << fmt::format("{} trained the fit beyond the table\n", timing.name);
                ok_ = false;
            }
        }
        classes_.push_back(wire_class);
    }
}

// class derates, base SDC alone
void DeratePass::fit_classes()
{
    for (auto& wire_class : classes_)
        fit_class(wire_class);
}

void DeratePass::fit_class(WireClass& wire_class)
{
    // training pushouts
    auto edge = wire_class.edge;
    std::vector<double> wires, pushouts;
    std::vector<std::pair<double, double>> moves;
    for (double length : sample_.train_lengths) {
        wires.push_back(wire_class.base.at(length).wire);
        pushouts.push_back(pushout_at(length, edge));
        for (const auto* refinement : {&derate_finer_sections, &derate_shorter_step})
            moves.push_back({pushouts.back(), pushout_at(length, edge, refinement)});
        figure(point_name(length, edge) + "_pushout_ps", pushouts.back());
        figure(point_name(length, edge) + "_wire_ps", wires.back());
    }

    // derate and resolution
    wire_class.derate = fit_derate(wires, pushouts);
    wire_class.u = pushout_uncertainty(moves);
    wire_class.resolved = resolved(pushouts, wire_class.u);
    double least = std::abs(pushouts.front());
    for (double pushout : pushouts)
        least = std::min(least, std::abs(pushout));

    // class notes
    out_ << "# " << class_line(class_name_, edge, span_, wire_class.derate, wire_class.u, pushouts, wires) << "\n";
    if (sign_change(pushouts))
        out_ << fmt::format("# sign change: class {} {}: its training pushouts {} differ in sign, so no one derate "
                            "fits it and it is left out of the derated SDC\n", class_name_, edge_word(edge),
                            signed_list(pushouts));
    else if (!wire_class.resolved)
        out_ << fmt::format("# unresolved: class {} {}: its least training pushout {:.4f} ps is below 3u = "
                            "{:.4f} ps, so it is left out of the derated SDC\n", class_name_, edge_word(edge), least,
                            resolution_multiple * wire_class.u);
    else if (wire_class.derate < 1)
        out_ << fmt::format("# speed-up: class {} {} has a derate of {:.6f}, below 1, written as measured\n",
                            class_name_, edge_word(edge), wire_class.derate);

    // class figures
    auto stem = fmt::format("{}_{}", views_.prefix(), bus::wave_name(edge));
    figure(stem + "_derate", wire_class.derate);
    figure(stem + "_u_ps", wire_class.u);
    figure(stem + "_least_pushout_ps", least);
    figure(stem + "_resolved", wire_class.resolved ? 1 : 0);
}

// derated SDC, both folders
void DeratePass::write_sdc()
{
    // resolved classes only
    std::vector<sta::NetDerate> derates;
    for (const auto& wire_class : classes_)
        if (wire_class.resolved)
            derates.push_back({wire_class.edge, wire_class.derate, nets_,
                               {class_comment(class_name_, wire_class.edge, span_, wire_class.u, wire_class.derate)}});

    // header and file
    const auto& prefix = views_.prefix();
    std::vector<std::string> comments = {
        "derated SDC: the base SDC and the late net derate of each resolved wire class, fitted on the base SDC",
        "written by haloop from " + run_name_,
        fmt::format("time an edge with its decoupled SPEF ({}_LENGTH_a_EDGE.spef), or bound the whole bus with the "
                    "late SPEF {}_LENGTH_late.spef, whose header gives its factor", prefix, prefix)};
    auto sdc = sta::derated_sdc(read_file(views_.base_sdc()), comments, derates);
    write_file(derated_, sdc);
    write_file(views_.views_folder() / "derated.sdc", sdc);

    // derates as read back
    for (const auto& derate : sta::read_derates(read_file(derated_), derates))
        out_ << fmt::format("# derated SDC: {} derate {:.6f}\n", bus::wave_name(derate.edge), derate.value);
}

// unseen lengths, derated SDC
void DeratePass::judge_unseen()
{
    for (const auto& wire_class : classes_) {
        size_t judged = 0;
        for (double length : sample_.check_lengths)
            judged += judge_unseen_length(wire_class, length);
        if (wire_class.resolved && judged == 0) {
            std::cerr << fmt::format("class {} {} has no unseen length inside the tables\n", class_name_,
                                     edge_word(wire_class.edge));
            ok_ = false;
        } else if (wire_class.resolved) {
            ++outcome_.classes_judged;
        }
    }
}

// Gives true only for a point of a resolved class that lies inside the tables.
bool DeratePass::judge_unseen_length(const WireClass& wire_class, double length)
{
    // derated timing
    auto edge = wire_class.edge;
    auto name = fmt::format("{}_{}_a_{}_derated", views_.prefix(), spice::number(length), bus::wave_name(edge));
    auto view = views_.decoupled(length, edge, wire_class.factor);
    auto report = views_.time(name, view, {"the decoupled SPEF, timed with the derated SDC"}, false, derated_);
    auto path = report.path(edge);
    const auto& base = wire_class.base.at(length);
    auto rlc = spice_at(length, true, edge);
    double measured_pushout = pushout_at(length, edge);
    double predicted = path.stage - base.stage;
    double ratio = stage_bound_ratio(path.stage, rlc.stage);
    double base_ratio = stage_bound_ratio(base.stage, rlc.stage);
    double error = Comparison{name, path.path, rlc.path}.error();
    double base_error = Comparison{name, base.path, rlc.path}.error();

    // point figures
    auto at = point_name(length, edge);
    figure(at + "_measured_pushout_ps", measured_pushout);
    figure(at + "_predicted_pushout_ps", predicted);
    figure(at + "_stage_bound_ratio", ratio);
    figure(at + "_base_stage_bound_ratio", base_ratio);
    figure(at + "_path_error_pct", error);
    figure(at + "_base_path_error_pct", base_error);

    // judged inside the tables
    if (!inside(name, views_.load(view), rlc.slew, path, report))
        return false;
    std::string gate;
    if (wire_class.resolved) {
        double gate_ratio = pushout_gate_ratio(predicted, measured_pushout, wire_class.u);
        outcome_.gate_ratios.push_back(gate_ratio);
        gate = fmt::format(", gate {:.3f}", gate_ratio);
    }
    outcome_.stage_ratios.push_back(ratio);
    outcome_.path_errors.push_back(error);
    out_ << fmt::format("# {}: stage {:.3f} ps against ngspice RLC {:.3f} ps (bound ratio {:.4f}, base SDC "
                        "{:.4f}), path {:+.3f} % (base SDC {:+.3f} %), pushout predicted {:+.4f} ps against "
                        "measured {:+.4f} ps{}\n", at, path.stage, rlc.stage, ratio, base_ratio, error,
                        base_error, predicted, measured_pushout, gate);
    return wire_class.resolved;
}

// Start the late factor at 2 or the larger k_E, and take the least factor at which no training stage or path
// reads faster than ngspice RLC with the derated SDC. k_E alone is no bound, because it matched the RC stages
// only in least squares.
std::optional<LateFit> DeratePass::fit_late_factor()
{
    double start = 2;
    for (const auto& wire_class : classes_)
        start = std::max(start, wire_class.factor);

    // least training slack
    int calls = 0;
    auto slack = [&](double factor) {
        ++calls;
        double least = std::numeric_limits<double>::infinity();
        for (double length : sample_.train_lengths) {
            auto report = views_.time(fmt::format("{}_{}_late_fit{}", views_.prefix(), spice::number(length), calls),
                                      sta::ground_couplings(views_.plain(length), factor),
                                      {"trial factor of the late SPEF"}, false, derated_);
            for (const auto& wire_class : classes_) {
                auto path = report.path(wire_class.edge);
                auto rlc = spice_at(length, true, wire_class.edge);
                least = std::min({least, path.stage - rlc.stage, path.path - rlc.path});
            }
        }
        return least;
    };

    // late factor fit
    LateFit late;
    try {
        late = fit_late(slack, start);
    } catch (const Error& error) {
        std::cerr << fmt::format("late factor not fitted: {}\n", error.what());
        return std::nullopt;
    }
    out_ << fmt::format("# late factor {:.4f}, from {:.4f} in {} calls of OpenSTA per length, least training slack "
                        "{:+.4f} ps\n", late.factor, start, late.evaluations, late.slack);
    figure(views_.prefix() + "_late_factor", late.factor);
    return late;
}

// late bound, unseen lengths
void DeratePass::judge_late(const LateFit& late)
{
    // late SPEF header
    std::vector<std::string> comments = {
        fmt::format("late SPEF: every signal-to-signal coupling grounded on both nets with {:.6f}, the least factor "
                    "not below 2 or the fitted k_E of either edge at which no stage or path at {} reads faster than "
                    "ngspice RLC with the derated SDC", late.factor, lengths_text(sample_.train_lengths)),
        "a bound for timing the whole bus with the derated SDC, not a model", "written by haloop from " + run_name_};

    // late view of each unseen length
    for (double length : sample_.check_lengths) {
        auto name = fmt::format("{}_{}_late", views_.prefix(), spice::number(length));
        auto view = sta::ground_couplings(views_.plain(length), late.factor);
        auto report = views_.time(name, view, comments, true, derated_);

        // pessimism of each edge
        for (const auto& wire_class : classes_) {
            auto edge = wire_class.edge;
            auto path = report.path(edge);
            auto rlc = spice_at(length, true, edge);
            auto at = point_name(length, edge);
            double stage = (path.stage - rlc.stage) / rlc.stage * 100;
            double whole = (path.path - rlc.path) / rlc.path * 100;
            figure(at + "_late_stage_pessimism_pct", stage);
            figure(at + "_late_path_pessimism_pct", whole);
            if (!inside(name, views_.load(view), rlc.slew, path, report)) {
                std::cerr << fmt::format("{} {} lies beyond the table, so the late bound is not judged there\n", name,
                                         bus::wave_name(edge));
                ok_ = false;
                continue;
            }
            bool optimistic = path.stage < rlc.stage || path.path < rlc.path;
            outcome_.late_optimistic += optimistic;
            out_ << fmt::format("# {} late: stage {:+.2f} % and path {:+.2f} % against ngspice RLC{}\n", at, stage,
                                whole, optimistic ? ", optimistic" : "");
        }
    }
}

DerateOutcome derate_pass(const DerateSample& sample, const Source& source, const spice::PoolSettings& settings,
                          const fs::path& views_root, const std::string& run_name,
                          const std::map<std::string, Measured>& measured, std::ostream& out)
{
    return DeratePass(sample, source, settings, views_root, run_name, measured, out).run();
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
    if (!all_ran(results))
        return {};
    std::map<std::string, Measured> measured;
    for (size_t k = 0; k < results.size(); ++k)
        measured[plan.points[k].name()] = read_measured(results[k]);

    // Make the pass twice from the same runs and compare what each wrote. A second pass that writes other views
    // or figures means that a derate fed its own fit.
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
    // sums over samples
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

    // Leave out a worst over no judged point, so that its signoff row fails as missing.
    Figures figures;
    for (const auto& [name, values] : {std::pair{"worst_stage_bound_ratio", &stages},
                                       std::pair{"worst_path_error_pct", &paths},
                                       std::pair{"worst_pushout_gate_ratio", &gates}})
        if (!values->empty())
            figures.push_back({name, *std::max_element(values->begin(), values->end())});

    // counts, then sample figures
    figures.push_back({"classes_judged", judged});
    figures.push_back({"late_optimistic_points", optimistic});
    figures.push_back({"opensta_warnings", warnings});
    figures.push_back({"repeat_differences", repeats});
    for (const auto& outcome : outcomes)
        figures.insert(figures.end(), outcome.figures.begin(), outcome.figures.end());
    return figures;
}

}  // namespace haloop::study
