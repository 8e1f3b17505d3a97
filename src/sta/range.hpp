#pragma once

#include <string>
#include <vector>

#include "sta/opensta.hpp"

namespace haloop::sta {

// table ends of a pair
struct TableLimits {
    std::string driver, receiver;
    double max_capacitance = 0;  // fF, the driver's
    double last_slew = 0;        // ps, the receiver's last input slew index
};

struct TablePoint {
    double load = 0;          // fF, wire plus receiver pin
    double spice_slew = 0;    // ps, ngspice far end between the slew thresholds
    double sta_slew = 0;      // ps, OpenSTA far end
    std::vector<Violation> violations;
};

struct RangeCheck {
    bool inside = false;
    std::vector<std::string> reasons;  // each limit passed, with the value and the limit
    double headroom = 0;               // least of 1 - value / limit over load and both slews, per cent
};

// A value equal to its limit is inside. A point inside also needs a clean OpenSTA report.
RangeCheck check_range(const TablePoint& point, const TableLimits& limits);

}  // namespace haloop::sta
