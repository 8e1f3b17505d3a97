#include "bench/cells.hpp"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "error.hpp"
#include "analysis/median.hpp"

namespace haloop::study {

namespace {

CellError point_error(const CellPoint& point, const std::vector<spice::Result>& results)
{
    if (point.runs.empty() || point.runs.size() != point.states.size())
        throw Error(fmt::format("cell point {} has no runs, or runs and states that differ", point.name()));

    // slowest side state
    CellError error;
    error.point = point;
    for (size_t k = 0; k < point.runs.size(); ++k) {
        if (point.runs[k] >= results.size())
            throw Error(fmt::format("cell point {} names run {} of {}", point.name(), point.runs[k], results.size()));
        const auto& result = results[point.runs[k]];
        if (!result.ok)
            throw Error(fmt::format("cell run {} failed: {}", result.name.empty() ? point.name() : result.name,
                                    result.reason));
        double delay = result.measures.at("delay") * 1e12;
        if (k == 0 || delay > error.delay) {
            error.delay = delay;
            error.slew = result.measures.at("slew") * 1e12;
            error.state = point.runs.size() > 1 ? point.states[k] : "";
        }
    }

    // A slow input on a small load can give a negative table delay (AOI21xp5 A2 at 320 ps and 0.36 fF). Take the
    // error against the delay's magnitude, so that it keeps its sense.
    if (!(std::abs(point.table_delay) > 0) || !(point.table_slew > 0))
        throw Error(fmt::format("the kit's table at {} has a zero delay or a slew that is not positive",
                                point.name()));
    error.delay_error = (error.delay - point.table_delay) / std::abs(point.table_delay) * 100;
    error.slew_error = (error.slew - point.table_slew) / point.table_slew * 100;
    return error;
}

using Groups = std::map<std::pair<std::string, std::string>, std::vector<double>>;

void add_medians(CellSummary& summary, const Groups& groups, const std::map<std::string, std::string>& group_cell)
{
    summary.worst_median.median = -1;
    for (const auto& [key, values] : groups) {
        GroupMedian group{key.first, key.second, median(values), static_cast<int>(values.size())};
        if (group.median > summary.worst_median.median)
            summary.worst_median = group;
        const auto& cell = group_cell.at(key.first);
        auto found = summary.cell_worst.find(cell);
        if (found == summary.cell_worst.end() || group.median > found->second.median)
            summary.cell_worst[cell] = group;
        summary.medians.push_back(group);
    }
}

}  // namespace

CellSummary summarise_cells(const CellPlan& plan, const std::vector<spice::Result>& results)
{
    if (results.size() != plan.decks.size())
        throw Error("cell results do not match the plan");

    // point errors and worst point
    CellSummary summary;
    Groups groups;
    std::map<std::string, std::string> group_cell;
    double worst = -1;
    for (const auto& point : plan.points) {
        auto error = point_error(point, results);
        group_cell[point.group()] = point.cell;
        groups[{point.group(), "delay"}].push_back(std::abs(error.delay_error));
        groups[{point.group(), "slew"}].push_back(std::abs(error.slew_error));
        for (auto [quantity, value] : {std::pair{"delay", error.delay_error}, std::pair{"slew", error.slew_error}}) {
            if (std::abs(value) > worst) {
                worst = std::abs(value);
                summary.worst_point = error;
                summary.worst_quantity = quantity;
            }
        }
        summary.errors.push_back(error);
    }
    if (summary.errors.empty())
        throw Error("no cell point was run");

    // group medians
    add_medians(summary, groups, group_cell);
    return summary;
}

}  // namespace haloop::study
