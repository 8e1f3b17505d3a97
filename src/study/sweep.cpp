#include "study/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "error.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

PairPlan plan_pair(const Source& source, const Pair& pair, std::vector<bus::BusPoint> points)
{
    // cells and thresholds
    auto driver = driver_use(source, pair.driver);
    auto receiver = receiver_use(source, pair.receiver);
    auto levels = thresholds(liberty(source, pair.driver).header);
    if (thresholds(liberty(source, pair.receiver).header).input_rise != levels.input_rise)
        throw Error(fmt::format("{} and {} have different thresholds", pair.driver, pair.receiver));
    double resistance = driver_resistance(source, pair.driver);

    // decks with driver resistance
    PairPlan plan;
    plan.points = std::move(points);
    for (auto& point : plan.points) {
        point.driver_resistance = resistance;
        plan.decks.push_back(bus::bus_deck(bus::Geometry{}, point, driver, receiver, source.supply, levels));
    }
    plan.receiver_inverting = receiver.inverting;
    return plan;
}

BusPlan plan_bus(const Source& source, const BusSweep& sweep, const std::vector<Refinement>& refinements)
{
    BusPlan plan;
    plan.vdd = source.supply.vdd;
    for (const auto& pair : sweep.pairs) {
        std::vector<bus::BusPoint> points;
        for (const auto& point : sweep_points(sweep, pair)) {
            points.push_back(point);
            for (const auto& refinement : refinements)
                if (refinement.runs_at(point, source.corner.name))
                    points.push_back(refined(point, refinement));
        }
        append(plan, plan_pair(source, pair, std::move(points)));
    }
    return plan;
}

void append(BusPlan& plan, const PairPlan& part)
{
    plan.points.insert(plan.points.end(), part.points.begin(), part.points.end());
    plan.decks.insert(plan.decks.end(), part.decks.begin(), part.decks.end());
    plan.receiver_inverting.insert(plan.receiver_inverting.end(), part.points.size(), part.receiver_inverting);
}

std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep)
{
    std::vector<bus::BusPoint> points;
    for (const auto& pair : sweep.pairs) {
        auto more = sweep_points(sweep, pair);
        points.insert(points.end(), more.begin(), more.end());
    }
    return points;
}

std::vector<bus::BusPoint> sweep_points(const BusSweep& sweep, const Pair& pair)
{
    std::vector<bus::BusPoint> points;
    auto tag = pair_tag(pair);
    for (const auto& layer : sweep.layers)
        for (double length : sweep.lengths)
            for (auto pattern : sweep.patterns)
                for (bool inductance : sweep.models)
                    for (auto edge : sweep.edges) {
                        bus::BusPoint point;
                        point.pair = tag;
                        point.layer = layer;
                        point.length = length;
                        point.pattern = pattern;
                        point.inductance = inductance;
                        point.edge = edge;
                        point.sections = sweep.sections;
                        point.ramp = sweep.ramp_2080 / 0.6;
                        point.load = sweep.load;
                        if (std::none_of(sweep.leave_out.begin(), sweep.leave_out.end(),
                                         [&](const LeaveOut& out) { return out.matches(point); }))
                            points.push_back(point);
                    }
    return points;
}

bus::BusPoint refined(const bus::BusPoint& point, const Refinement& refinement)
{
    auto out = point;
    if (refinement.factor != 1)
        out.sections = refinement.factor * (point.sections > 0 ? point.sections : wire::letter_sections(point.length));
    out.step = refinement.step;
    return out;
}

std::vector<std::string> point_parts(bus::Pattern pattern)
{
    if (pattern == bus::Pattern::b)
        return {"glitch_mv", "rxglitch_mv"};
    return {"delay_ps", "path_ps", "slew2080_ps", "slew1090_ps"};
}

std::string summary_name(const bus::BusPoint& point)
{
    return point.prefix() + fmt::format("{}_{}_{}{}_{}", point.layer, spice::number(point.length), bus::wave_name(point.edge),
                       point.variant(), point.pattern == bus::Pattern::b ? "noise_ratio" : "pushout_ps");
}

std::vector<Summary> summaries(const BusPlan& plan)
{
    // runs of either model
    std::vector<Summary> out;
    auto has = [&](const bus::BusPoint& point, bool inductance) {
        return std::any_of(plan.points.begin(), plan.points.end(), [&](const bus::BusPoint& other) {
            return other.pair == point.pair && other.layer == point.layer && other.length == point.length && other.pattern == point.pattern &&
                   other.edge == point.edge && other.sections == point.sections && other.step == point.step &&
                   other.inductance == inductance;
        });
    };

    // RC runs with RLC twin
    for (const auto& point : plan.points) {
        if (point.pattern == bus::Pattern::c || point.inductance || !has(point, true))
            continue;
        auto rlc = point;
        rlc.inductance = true;
        bool ratio = point.pattern == bus::Pattern::b;
        std::string quantity = ratio ? "_glitch_mv" : "_delay_ps";
        out.push_back({summary_name(point), point.name() + quantity, rlc.name() + quantity, ratio});
    }
    return out;
}

std::vector<std::string> figure_names(const BusPlan& plan)
{
    std::vector<std::string> names;
    for (const auto& point : plan.points) {
        for (const auto& part : point_parts(point.pattern))
            names.push_back(point.name() + "_" + part);
    }
    for (const auto& summary : summaries(plan))
        names.push_back(summary.name);
    return names;
}

}  // namespace haloop::study
