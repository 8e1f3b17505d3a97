#include "bench/bus.hpp"

#include <algorithm>
#include <map>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

Figures point_figures(const bus::BusPoint& point, const spice::Result& result, double vdd, bool receiver_inverting)
{
    // glitches or delays and slews
    const auto& m = result.measures;
    std::vector<double> values;
    if (point.pattern == bus::Pattern::b) {
        bool high = bus::final_level(point.edge) == bus::Wave::high;
        double rail = high ? vdd : 0;
        double out_rail = high != receiver_inverting ? vdd : 0;
        double glitch = std::max(rail - m.at("far_min"), m.at("far_max") - rail);
        double rxglitch = std::max(out_rail - m.at("out_min"), m.at("out_max") - out_rail);
        values = {glitch * 1e3, rxglitch * 1e3};
    } else {
        values = {m.at("delay") * 1e12, m.at("path") * 1e12, m.at("slew2080") * 1e12, m.at("slew1090") * 1e12};
    }

    // figure names by part
    auto parts = point_parts(point.pattern);
    Figures figures;
    for (size_t k = 0; k < parts.size(); ++k)
        figures.push_back({point.name() + "_" + parts[k], values[k]});
    return figures;
}

BusOutcome bus_outcome(const BusPlan& plan, const std::vector<spice::Result>& results)
{
    if (results.size() != plan.points.size())
        throw Error("bus results do not match the plan");

    // point figures and failures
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

    // pushouts and noise ratios
    for (const auto& summary : summaries(plan)) {
        auto rc = known.find(summary.rc);
        auto rlc = known.find(summary.rlc);
        if (rc == known.end() || rlc == known.end())
            continue;
        if (summary.ratio) {
            if (!(rc->second > 0))
                throw Error(fmt::format("{}: the RC glitch is {} mV, so the noise ratio has no value", summary.name,
                                        rc->second));
            outcome.figures.push_back({summary.name, rlc->second / rc->second});
        } else {
            outcome.figures.push_back({summary.name, rlc->second - rc->second});
        }
    }
    return outcome;
}

}  // namespace haloop::study
