#include "study/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

BusPlan plan_bus(const Source& source, const BusSweep& sweep)
{
    BusPlan plan;
    plan.vdd = source.supply.vdd;
    bus::Geometry geometry;
    for (const auto& pair : sweep.pairs) {
        auto driver = driver_use(source, pair.driver);
        auto receiver = receiver_use(source, pair.receiver);
        auto limits = thresholds(liberty(source, pair.driver).header);
        if (thresholds(liberty(source, pair.receiver).header).input_rise != limits.input_rise)
            throw Error(fmt::format("{} and {} have different thresholds", pair.driver, pair.receiver));
        double resistance = driver_resistance(source, pair.driver);
        for (const auto& layer : sweep.layers)
            for (double length : sweep.lengths)
                for (auto pattern : sweep.patterns)
                    for (bool inductance : sweep.models)
                        for (auto edge : sweep.edges) {
                            bus::BusPoint point;
                            point.layer = layer;
                            point.length = length;
                            point.pattern = pattern;
                            point.inductance = inductance;
                            point.edge = edge;
                            point.sections = sweep.sections;
                            point.ramp = sweep.ramp_2080 / 0.6;
                            point.load = sweep.load;
                            point.driver_resistance = resistance;
                            plan.points.push_back(point);
                            plan.decks.push_back(
                                bus::bus_deck(geometry, point, driver, receiver, source.supply, limits));
                            plan.receiver_inverting.push_back(receiver.inverting);
                        }
    }
    return plan;
}

Figures point_figures(const bus::BusPoint& point, const spice::Result& result, double vdd, bool receiver_inverting)
{
    std::string name = point.name();
    const auto& m = result.measures;
    if (point.pattern == bus::Pattern::b) {
        bool high = bus::final_level(point.edge) == bus::Wave::high;
        double rail = high ? vdd : 0;
        double out_rail = high != receiver_inverting ? vdd : 0;
        double glitch = std::max(rail - m.at("far_min"), m.at("far_max") - rail);
        double rxglitch = std::max(out_rail - m.at("out_min"), m.at("out_max") - out_rail);
        return {{name + "_glitch_mv", glitch * 1e3}, {name + "_rxglitch_mv", rxglitch * 1e3}};
    }
    return {{name + "_delay_ps", m.at("delay") * 1e12},
            {name + "_path_ps", m.at("path") * 1e12},
            {name + "_slew2080_ps", m.at("slew2080") * 1e12},
            {name + "_slew1090_ps", m.at("slew1090") * 1e12}};
}

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& [key, value] : figures)
        if (key == name)
            return value;
    throw Error(fmt::format("no figure {}", name));
}

BusOutcome bus_outcome(const BusPlan& plan, const std::vector<spice::Result>& results)
{
    if (results.size() != plan.points.size())
        throw Error("bus results do not match the plan");
    BusOutcome outcome;
    std::map<std::string, double> known;
    for (size_t k = 0; k < results.size(); ++k) {
        if (!results[k].ok) {
            outcome.failures.push_back(fmt::format("{}: {}", plan.points[k].name(), results[k].reason));
            continue;
        }
        for (const auto& entry : point_figures(plan.points[k], results[k], plan.vdd, plan.receiver_inverting[k])) {
            outcome.figures.push_back(entry);
            known[entry.first] = entry.second;
        }
    }

    // pushout of pattern a and noise ratio of pattern b, where both models ran
    std::vector<std::string> done;
    for (const auto& point : plan.points) {
        std::string stem = fmt::format("{}_{}", point.layer, spice::number(point.length));
        std::string edge = bus::wave_name(point.edge);
        std::string key = stem + "_" + edge;
        if (std::find(done.begin(), done.end(), key + bus::pattern_name(point.pattern)) != done.end())
            continue;
        done.push_back(key + bus::pattern_name(point.pattern));
        if (point.pattern == bus::Pattern::a) {
            auto rc = known.find(fmt::format("{}_a_rc_{}_delay_ps", stem, edge));
            auto rlc = known.find(fmt::format("{}_a_rlc_{}_delay_ps", stem, edge));
            if (rc != known.end() && rlc != known.end())
                outcome.figures.push_back({key + "_pushout_ps", rlc->second - rc->second});
        } else if (point.pattern == bus::Pattern::b) {
            auto rc = known.find(fmt::format("{}_b_rc_{}_glitch_mv", stem, edge));
            auto rlc = known.find(fmt::format("{}_b_rlc_{}_glitch_mv", stem, edge));
            if (rc != known.end() && rlc != known.end()) {
                if (!(rc->second > 0))
                    throw Error(fmt::format("{}: the RC glitch is {} mV, so the noise ratio has no value", key,
                                            rc->second));
                outcome.figures.push_back({key + "_noise_ratio", rlc->second / rc->second});
            }
        }
    }
    return outcome;
}

}  // namespace haloop::study
