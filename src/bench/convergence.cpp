#include "bench/convergence.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "text.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace {

struct Lookup {
    std::map<std::string, double> values;
    std::string corner;

    double at(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw Error(fmt::format("convergence: no figure {} at {}", name, corner));
        return found->second;
    }
};

using Refinements = std::vector<Refinement>;

bus::BusPoint at_count(const bus::BusPoint& point, int factor)
{
    return refined(point, Refinement{factor, bus::default_step, {}, {}, {}});
}

template <typename Value>
std::vector<std::optional<double>> under_each(const Refinements& refinements, const bus::BusPoint& point,
                                              const std::string& corner, const Value& value)
{
    std::vector<std::optional<double>> changes;
    for (const auto& refinement : refinements)
        changes.push_back(refinement.runs_at(point, corner) ? std::optional<double>(value(refinement)) : std::nullopt);
    return changes;
}

double change_pct(double base, double value)
{
    return (value - base) / std::abs(base) * 100;
}

// Slews and receiver figures are not judged.
std::optional<double> limit(const std::string& part)
{
    if (part == "delay_ps")
        return converged_delay_pct;
    if (part == "glitch_mv")
        return converged_glitch_pct;
    return std::nullopt;
}

std::string signed_pct(const std::optional<double>& change)
{
    if (!change)
        return "";
    return fmt::format("{:+.2f} %", *change);
}

std::string unit_of(const std::string& part)
{
    auto cut = part.rfind('_');
    std::string name = part.substr(0, cut);
    std::string unit = part.substr(cut + 1) == "mv" ? "mV" : "ps";
    return fmt::format("{} ({})", name, unit);
}

std::string heading(const Refinement& refinement)
{
    std::vector<std::string> where;
    for (auto edge : refinement.edges)
        where.push_back(bus::wave_name(edge));
    where.insert(where.end(), refinement.corners.begin(), refinement.corners.end());
    if (where.empty())
        return refinement.label();
    return fmt::format("{} ({})", refinement.label(), fmt::join(where, ", "));
}

std::string table_head(std::string head, std::string rule, const Refinements& refinements)
{
    for (const auto& refinement : refinements) {
        head += fmt::format(" {} |", heading(refinement));
        rule += "---|";
    }
    return head + "\n" + rule + "\n";
}

std::vector<FigureChange> figure_changes(const BusSweep& sweep, const Refinements& refinements,
                                         const std::vector<Lookup>& lookups)
{
    std::vector<FigureChange> out;
    for (const auto& lookup : lookups)
        for (const auto& point : sweep_points(sweep))
            for (const auto& part : point_parts(point.pattern)) {
                double value = lookup.at(point.name() + "_" + part);
                auto changes = under_each(refinements, point, lookup.corner, [&](const Refinement& refinement) {
                    return change_pct(value, lookup.at(refined(point, refinement).name() + "_" + part));
                });
                out.push_back({lookup.corner, point, part, value, changes});
            }
    return out;
}

void ratio_changes(const BusSweep& sweep, const Refinements& refinements, const std::vector<Lookup>& lookups,
                   ConvergenceResult& result)
{
    // pattern b with both models
    bool ratios = std::count(sweep.patterns.begin(), sweep.patterns.end(), bus::Pattern::b) &&
                  std::count(sweep.models.begin(), sweep.models.end(), false) &&
                  std::count(sweep.models.begin(), sweep.models.end(), true);
    for (const auto& lookup : lookups)
        for (const auto& point : sweep_points(sweep)) {
            if (!ratios || point.pattern != bus::Pattern::b || point.inductance)
                continue;
            double ratio = lookup.at(summary_name(point));
            auto changes = under_each(refinements, point, lookup.corner, [&](const Refinement& refinement) {
                return lookup.at(summary_name(refined(point, refinement))) - ratio;
            });

            // u, the largest change
            for (const auto& change : changes)
                if (change)
                    result.u = std::max(result.u, std::abs(*change));
            result.ratios.push_back({lookup.corner, point.layer, point.length, point.edge, ratio, changes});
        }
}

// moves under a shorter step
void step_changes(const Refinements& refinements, ConvergenceResult& result)
{
    for (const auto& change : result.changes)
        for (size_t k = 0; k < refinements.size(); ++k) {
            if (refinements[k].factor != 1 || !change.changes[k])
                continue;
            double moved = std::abs(*change.changes[k]);
            if (change.part == "delay_ps")
                result.step_delay_pct = std::max(result.step_delay_pct, moved);
            if (change.part == "glitch_mv")
                result.step_glitch_pct = std::max(result.step_glitch_pct, moved);
        }
    result.step_converged =
        result.step_delay_pct <= converged_delay_pct && result.step_glitch_pct <= converged_glitch_pct;
}

// Chooses the least section count whose change to every finer count that ran stays within the limits. A refinement
// can run at some of a length's edges and corners only.
struct CountChoice {
    const Refinements& refinements;
    const std::vector<FigureChange>& changes;
    const std::map<std::string, const Lookup*>& by_corner;

    bool ran(int factor, const bus::BusPoint& point, const std::string& corner) const
    {
        return factor == 1 || std::any_of(refinements.begin(), refinements.end(), [&](const Refinement& refinement) {
                   return refinement.factor == factor && refinement.runs_at(point, corner);
               });
    }

    std::string first_miss(double length, int count, int factor, const std::vector<int>& finer) const
    {
        // judged figures of the length
        std::string miss;
        for (const auto& change : changes) {
            auto bound = limit(change.part);
            if (change.point.length != length || !bound || !ran(factor, change.point, change.corner))
                continue;
            const auto& lookup = *by_corner.at(change.corner);
            double base = lookup.at(at_count(change.point, factor).name() + "_" + change.part);
            for (int other : finer) {
                if (!ran(other, change.point, change.corner))
                    continue;
                auto point = at_count(change.point, other);
                double moved = change_pct(base, lookup.at(point.name() + "_" + change.part));
                if (std::abs(moved) > *bound && miss.empty())
                    miss = fmt::format("{} at {} moves {:+.2f} % from {} to {} sections", change.part,
                                       change.corner, moved, factor * count, other * count);
            }
        }
        return miss;
    }

    SectionChoice choose(double length, int count) const
    {
        // counts run at this length
        std::set<int> factors{1};
        for (const auto& refinement : refinements)
            if (refinement.factor != 1 && refinement.runs_at(length))
                factors.insert(refinement.factor);

        // least converged count
        SectionChoice choice{length, count, 0, ""};
        auto note = [&](const std::string& text) { choice.reason += (choice.reason.empty() ? "" : "; ") + text; };
        for (int factor : factors) {
            std::vector<int> finer(factors.upper_bound(factor), factors.end());
            if (finer.empty()) {
                note(fmt::format("{} sections have no finer run", factor * count));
                break;
            }
            auto miss = first_miss(length, count, factor, finer);
            if (miss.empty()) {
                choice.chosen = factor * count;
                break;
            }
            note(miss);
        }
        return choice;
    }
};

std::string introduction(const Study& study, const std::string& commit, const std::string& ngspice)
{
    // edge words
    const auto& sweep = *study.bus;
    std::vector<std::string> edges;
    for (auto edge : sweep.edges)
        edges.push_back(edge == bus::Wave::rise ? "rising" : "falling");

    // title, source and method
    std::string out = "# Convergence of the wire model\n\n";
    out += fmt::format("Generated by `haloop run {}` at commit {} with {}, corners {}. Do not edit.\n\n",
                       study.file.generic_string(), commit, ngspice, fmt::join(study.corners, ", "));
    out += fmt::format("The runs drive the {} victim from {} to {} on the {} edge{}. Each refinement changes one "
                       "thing against the bus's own runs, which use N = max(2, ceil(l / 250 um)) sections and a "
                       "5 ps step. {} A change is (refined - base) / base, and an empty cell is a refinement that "
                       "did not run at that length, edge and corner. The model counts as converged where the "
                       "far-end delay moves by at most {} % and the far-end glitch by at most {} %.\n\n",
                       fmt::join(sweep.layers, " and "), sweep.pairs.front().driver, sweep.pairs.front().receiver,
                       fmt::join(edges, " and "), sweep.edges.size() > 1 ? "s" : "",
                       bus::step_limit_sentence(bus::default_step), converged_delay_pct, converged_glitch_pct);
    return out;
}

std::string count_table(const ConvergenceResult& result)
{
    std::string out = "## Section count\n\n";
    out += "| length (um) | N | count used | reason |\n|---|---|---|---|\n";
    for (const auto& choice : result.sections) {
        std::string used = choice.chosen == choice.count ? fmt::format("{} (N)", choice.chosen)
                           : choice.chosen > 0           ? fmt::format("{}", choice.chosen)
                                                         : "none shown";
        std::string reason = choice.chosen == choice.count ? "every refinement within the limits" : choice.reason;
        out += fmt::format("| {} | {} | {} | {} |\n", spice::number(choice.length), choice.count, used, reason);
    }
    return out;
}

std::string step_sentence(const ConvergenceResult& result, bool glitches)
{
    if (glitches)
        return fmt::format("\nThe 5 ps step moves delay by at most {:.2f} % and glitch by at most {:.2f} % against "
                           "the shorter step, so it is {}.\n\n",
                           result.step_delay_pct, result.step_glitch_pct,
                           result.step_converged ? "kept" : "not converged");
    return fmt::format("\nThe 5 ps step moves delay by at most {:.2f} % against the shorter step, so it is {}. "
                       "The study runs no pattern b, so no glitch was measured.\n\n",
                       result.step_delay_pct, result.step_converged ? "kept" : "not converged");
}

std::string ratio_table(const ConvergenceResult& result, const Refinements& refinements, bool glitches)
{
    std::string out = "## Noise ratio\n\n";

    // Start no line here with "u = ", because a noise study that names this report must be refused for want of u.
    if (!glitches)
        return out + "The study runs no pattern b, so the noise ratio and its uncertainty u are not measured.\n";

    // u and ratio rows
    out += fmt::format("u = {:.5f} is the largest change of the noise ratio (RLC over RC glitch, pattern b) "
                       "under any refinement.\n\n",
                       result.u);
    out += table_head("| corner | length (um) | edge | ratio |", "|---|---|---|---|", refinements);
    for (const auto& ratio : result.ratios) {
        out += fmt::format("| {} | {} | {} | {:.5f} |", ratio.corner, spice::number(ratio.length),
                           bus::wave_name(ratio.edge), ratio.ratio);
        for (const auto& change : ratio.changes)
            out += change ? fmt::format(" {:+.5f} |", *change) : " |";
        out += "\n";
    }
    return out;
}

std::string change_table(const ConvergenceResult& result, const Refinements& refinements)
{
    std::string out = "\n## Changes\n\n";
    out += table_head("| corner | length (um) | edge | pattern | model | figure | base |",
                      "|---|---|---|---|---|---|---|", refinements);
    for (const auto& change : result.changes) {
        out += fmt::format("| {} | {} | {} | {} | {} | {} | {:.2f} |", change.corner,
                           spice::number(change.point.length), bus::wave_name(change.point.edge),
                           bus::pattern_name(change.point.pattern), change.point.inductance ? "RLC" : "RC",
                           unit_of(change.part), change.value);
        for (const auto& moved : change.changes)
            out += moved ? fmt::format(" {} |", signed_pct(moved)) : " |";
        out += "\n";
    }
    return out;
}

}  // namespace

ConvergenceResult converge(const Study& study, const CornerFigures& corners)
{
    if (!study.bus || !study.convergence)
        throw Error(fmt::format("{} has no [bus] and [convergence]", study.file.string()));
    const auto& sweep = *study.bus;
    const auto& refinements = study.convergence->refinements;
    if (corners.empty())
        throw Error(fmt::format("{}: no corner's figures to compare", study.file.string()));

    // figures by corner
    std::vector<Lookup> lookups;
    for (const auto& [corner, figures] : corners)
        lookups.push_back({std::map<std::string, double>(figures.begin(), figures.end()), corner});
    std::map<std::string, const Lookup*> by_corner;
    for (const auto& lookup : lookups)
        by_corner[lookup.corner] = &lookup;

    // changes and u
    ConvergenceResult result;
    result.changes = figure_changes(sweep, refinements, lookups);
    ratio_changes(sweep, refinements, lookups, result);
    step_changes(refinements, result);

    // section counts
    CountChoice counts{refinements, result.changes, by_corner};
    for (double length : sweep.lengths)
        result.sections.push_back(
            counts.choose(length, sweep.sections > 0 ? sweep.sections : wire::letter_sections(length)));
    return result;
}

std::string convergence_report(const Study& study, const ConvergenceResult& result, const std::string& commit,
                               const std::string& ngspice)
{
    const auto& sweep = *study.bus;
    const auto& refinements = study.convergence->refinements;
    bool glitches = std::find(sweep.patterns.begin(), sweep.patterns.end(), bus::Pattern::b) != sweep.patterns.end();
    return introduction(study, commit, ngspice) + count_table(result) + step_sentence(result, glitches) +
           ratio_table(result, refinements, glitches) + change_table(result, refinements);
}

}  // namespace haloop::study
