#include "bench/noise.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <ostream>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "bus/window.hpp"
#include "error.hpp"
#include "study/runs.hpp"
#include "bench/bus.hpp"
#include "bench/checks.hpp"
#include "wire/ladder.hpp"
#include "wire/loop.hpp"

namespace haloop::study {

namespace {

std::string ratio_name(const BusSweep& sweep, const std::string& pair, const std::string& layer, bus::Wave edge,
                       double length)
{
    return summary_name(ratio_points(sweep, pair, layer, edge, length).front());
}

struct OpenBracket {
    size_t curve = 0, level = 0;
    Bracket bracket;
};

// Runs each wanted curve and length once, however many levels' brackets share it.
std::map<std::tuple<size_t, double>, double> bisection_round(const BusSweep& sweep, const Source& source,
                                                             const spice::PoolSettings& settings,
                                                             const std::vector<NoiseCurve>& curves,
                                                             const std::set<std::tuple<size_t, double>>& wanted,
                                                             size_t& runs, std::vector<std::string>& failures)
{
    // plan by pair
    BusPlan plan;
    plan.vdd = source.supply.vdd;
    for (const auto& pair : sweep.pairs) {
        std::vector<bus::BusPoint> points;
        for (const auto& [curve, length] : wanted)
            if (curves[curve].pair == pair_tag(pair))
                for (const auto& point : ratio_points(sweep, curves[curve].pair, curves[curve].layer,
                                                      curves[curve].edge, length))
                    points.push_back(point);
        if (points.empty())
            continue;
        append(plan, plan_pair(source, pair, std::move(points)));
    }

    // bisection runs
    runs += plan.decks.size();
    auto outcome = bus_outcome(plan, spice::run_all(plan.decks, settings));
    failures.insert(failures.end(), outcome.failures.begin(), outcome.failures.end());

    // ratios of the wanted points
    std::map<std::tuple<size_t, double>, double> ratios;
    for (const auto& [curve, length] : wanted) {
        auto name = ratio_name(sweep, curves[curve].pair, curves[curve].layer, curves[curve].edge, length);
        for (const auto& [key, value] : outcome.figures)
            if (key == name)
                ratios[{curve, length}] = value;
    }
    return ratios;
}

std::vector<OpenBracket> open_brackets(const NoiseOutcome& outcome)
{
    std::vector<OpenBracket> open;
    for (size_t curve = 0; curve < outcome.curves.size(); ++curve)
        for (size_t level = 0; level < outcome.levels.size(); ++level)
            for (const auto& bracket : crossings(outcome.curves[curve].sweep, outcome.levels[level]))
                open.push_back({curve, level, bracket});
    return open;
}

void narrow(const std::map<std::tuple<size_t, double>, double>& ratios, std::vector<OpenBracket>& open,
            NoiseOutcome& outcome)
{
    for (auto& entry : open) {
        auto length = next_length(entry.bracket);
        if (!length)
            continue;
        auto found = ratios.find({entry.curve, *length});
        if (found == ratios.end())
            throw Error(fmt::format("the bisection run of {} at {} um gave no noise ratio",
                                    outcome.curves[entry.curve].prefix(), *length));
        double ratio = found->second;
        entry.bracket = narrowed(entry.bracket, *length, ratio, outcome.levels[entry.level]);
        insert_point(outcome.curves[entry.curve].points, {*length, ratio});
    }
}

std::vector<std::string> bisect(const BusSweep& sweep, const Source& source, const spice::PoolSettings& settings,
                                std::vector<OpenBracket>& open, NoiseOutcome& outcome)
{
    std::vector<std::string> failures;
    for (int round = 0; round < bisection_steps; ++round) {
        // next lengths of open brackets
        std::set<std::tuple<size_t, double>> wanted;
        for (const auto& entry : open)
            if (auto length = next_length(entry.bracket))
                wanted.insert({entry.curve, *length});
        if (wanted.empty())
            break;

        // one round of runs
        auto ratios = bisection_round(sweep, source, settings, outcome.curves, wanted, outcome.bisection_runs,
                                      failures);
        if (!failures.empty())
            break;
        narrow(ratios, open, outcome);
    }
    return failures;
}

// The sweep gap sets the first crossing against the linear interpolation between the sweep's own bracketing
// lengths.
Figures crossing_figures(const NoiseCurve& curve, const Threshold& found, const std::string& tag)
{
    const auto& first = found.crossings.front();
    auto unrefined = crossings(curve.sweep, found.level).front();
    double length = first.interpolated(found.level);
    return {
        {fmt::format("{}_crossing_{}_um", curve.prefix(), tag), length},
        {fmt::format("{}_bracket_{}_um", curve.prefix(), tag), first.width()},
        {fmt::format("{}_steps_{}", curve.prefix(), tag), double(first.steps)},
        {fmt::format("{}_sweep_gap_{}_um", curve.prefix(), tag),
         std::abs(length - unrefined.interpolated(found.level))},
    };
}

void add_thresholds(const std::vector<OpenBracket>& open, NoiseOutcome& outcome, std::ostream& out)
{
    for (size_t curve = 0; curve < outcome.curves.size(); ++curve) {
        auto& entry = outcome.curves[curve];
        for (size_t level = 0; level < outcome.levels.size(); ++level) {
            // refined brackets of the level
            std::vector<Bracket> refined;
            for (const auto& bracket : open)
                if (bracket.curve == curve && bracket.level == level)
                    refined.push_back(bracket.bracket);

            // threshold note and figures
            entry.thresholds.push_back(threshold(entry.sweep, outcome.levels[level], refined));
            const auto& found = entry.thresholds.back();
            out << fmt::format("# noise threshold {} at {:.5f}: {}\n", entry.prefix(), outcome.levels[level],
                               found.words());
            if (found.crossings.empty())
                continue;
            auto more = crossing_figures(entry, found, level_tag(level, outcome.levels[level]));
            outcome.figures.insert(outcome.figures.end(), more.begin(), more.end());
        }
    }
}

}  // namespace

void insert_point(std::vector<RatioPoint>& points, RatioPoint point)
{
    auto at = std::lower_bound(points.begin(), points.end(), point.length,
                               [](const RatioPoint& entry, double length) { return entry.length < length; });
    if (at != points.end() && at->length == point.length)
        return;
    points.insert(at, point);
}

std::string NoiseCurve::prefix() const
{
    return fmt::format("{}_{}_{}", pair, layer, bus::wave_name(edge));
}

std::string level_tag(size_t index, double level)
{
    if (index == 1)
        return "1_plus_u";
    auto text = fmt::format("{:g}", level);
    std::replace(text.begin(), text.end(), '.', '_');
    return text;
}

std::vector<NoiseCurve> noise_curves(const BusSweep& sweep, const Figures& bus_figures)
{
    auto lengths = sweep.lengths;
    std::sort(lengths.begin(), lengths.end());
    std::vector<NoiseCurve> curves;
    for (const auto& pair : sweep.pairs)
        for (const auto& layer : sweep.layers)
            for (auto edge : sweep.edges) {
                NoiseCurve curve;
                curve.pair = pair_tag(pair);
                curve.layer = layer;
                curve.edge = edge;
                for (double length : lengths)
                    curve.sweep.push_back({length, figure(bus_figures,
                                                          ratio_name(sweep, curve.pair, layer, edge, length))});
                curve.points = curve.sweep;
                curves.push_back(curve);
            }
    return curves;
}

LayerWindow layer_window(const std::string& layer, double ramp_2080, const spice::PoolSettings& settings)
{
    // loop check
    bus::Geometry geometry;
    CheckCase check;
    check.layer = layer;
    auto wire = victim_wire(geometry, check);
    auto window = bus::make_window(geometry, layer);
    int victim = window.signals[window.victim].conductor;
    auto ladder = wire::build_ladder(window.conductors, window.couplings, check.length,
                                     wire::letter_sections(check.length), true);
    auto loops = wire::compare_loop(window.conductors, ladder, check.length, victim, settings, check.frequency);
    wire::check_loop(loops);

    // wire values per um
    LayerWindow out;
    out.layer = layer;
    out.resistance = wire.resistance / check.length;
    out.capacitance = (wire.ground + wire.coupling) * 1e-15 / check.length;
    for (const auto& loop : loops)
        if (loop.drive == wire::Drive::victim_alone)
            out.inductance = loop.ac / check.length;

    // The ramp runs linearly from 0 to 100 % in ramp_2080 / 0.6, so its 10 to 90 % time is 0.8 of that.
    out.rise_time = ramp_2080 / 0.6 * 0.8 * 1e-12;
    out.window = inductance_window(out.resistance, out.inductance, out.capacitance, out.rise_time);
    return out;
}

NoiseOutcome run_noise(const Study& study, const Source& source, const spice::PoolSettings& settings,
                       const Figures& bus_figures, std::ostream& out)
{
    // levels and sweep curves
    const auto& sweep = *study.bus;
    const auto& noise = *study.noise;
    NoiseOutcome outcome;
    outcome.u = noise.uncertainty;
    outcome.levels = {1, 1 + noise.uncertainty};
    outcome.levels.insert(outcome.levels.end(), noise.levels.begin(), noise.levels.end());
    outcome.curves = noise_curves(sweep, bus_figures);

    // bisection rounds
    auto open = open_brackets(outcome);
    auto failures = bisect(sweep, source, settings, open, outcome);
    for (const auto& failure : failures)
        out << fmt::format("# noise bisection run failed: {}\n", failure);
    if (!failures.empty())
        return outcome;

    // thresholds of every level
    add_thresholds(open, outcome, out);

    // inductance windows
    for (const auto& layer : sweep.layers) {
        outcome.windows.push_back(layer_window(layer, sweep.ramp_2080, settings));
        const auto& window = outcome.windows.back();
        out << fmt::format("# inductance window of the {} victim: {}\n", layer, window.window.words());
        outcome.figures.push_back({fmt::format("{}_window_lower_um", layer), window.window.lower});
        outcome.figures.push_back({fmt::format("{}_window_upper_um", layer), window.window.upper});
    }
    outcome.figures.push_back({"noise_bisection_runs", double(outcome.bisection_runs)});
    outcome.ok = true;
    return outcome;
}

}  // namespace haloop::study
