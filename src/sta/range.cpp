#include "sta/range.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::sta {

RangeCheck check_range(const TablePoint& point, const TableLimits& limits)
{
    if (!(limits.max_capacitance > 0) || !(limits.last_slew > 0))
        throw Error(fmt::format("the tables of {} and {} give no max_capacitance or last slew index", limits.driver,
                                limits.receiver));
    for (double value : {point.load, point.spice_slew, point.sta_slew})
        if (!std::isfinite(value) || value < 0)
            throw Error(fmt::format("a load or slew of {} can't be placed in the tables", value));

    // limits passed
    RangeCheck check;
    if (point.load > limits.max_capacitance)
        check.reasons.push_back(fmt::format("load {:.2f} fF past the max_capacitance {:.2f} fF of {}", point.load,
                                            limits.max_capacitance, limits.driver));
    if (point.spice_slew > limits.last_slew)
        check.reasons.push_back(fmt::format("ngspice far-end slew {:.2f} ps past the last slew index {:.2f} ps of {}",
                                            point.spice_slew, limits.last_slew, limits.receiver));
    for (const auto& violation : point.violations)
        check.reasons.push_back(fmt::format("OpenSTA {} at {}: {:.2f} against {:.2f}", violation.check, violation.pin,
                                            violation.value, violation.limit));

    // inside and headroom
    check.inside = check.reasons.empty();
    check.headroom = 100 * std::min({1 - point.load / limits.max_capacitance, 1 - point.spice_slew / limits.last_slew,
                                     1 - point.sta_slew / limits.last_slew});
    return check;
}

}  // namespace haloop::sta
