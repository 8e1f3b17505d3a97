#pragma once

#include <functional>
#include <string>
#include <vector>

namespace haloop::lib {

// the end of one edge's half of a run: the output against the rail it moves to, and the supply current
// against its peak in that half
struct HalfEnd {
    double output = 0, rail = 0;       // V
    double current = 0, peak = 0;      // A, magnitudes
};

// the output lies within 1 % of the supply of its rail, and the supply current has fallen to 1 % of its peak
inline constexpr double settle_share = 0.01;
bool settled(const HalfEnd& end, double vdd);

// a run at one window: it ended with every half settled, ended before some half settled (or before its output
// crossed a threshold), or failed in ngspice
enum class Outcome { settled, unsettled, failed };
struct Attempt {
    Outcome outcome = Outcome::failed;
    std::string reason;  // why it failed or which half has not settled
};

// each point runs at its estimated window; a point that has not settled runs again with its window doubled, at
// most three times, and a point still not settled after the third doubling, or whose run failed, is an error
// naming it. run takes the points and windows of one round and gives an attempt for each
inline constexpr int most_doublings = 3;
struct Windows {
    std::vector<double> windows;  // the window each point settled in
    std::vector<int> runs;        // the runs each point took
};
using Round = std::function<std::vector<Attempt>(const std::vector<size_t>& points, const std::vector<double>& windows)>;
Windows settle(const std::vector<std::string>& names, const std::vector<double>& estimates, const Round& run);

}  // namespace haloop::lib
