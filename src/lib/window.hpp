#pragma once

#include <functional>
#include <string>
#include <vector>

namespace haloop::lib {

struct HalfEnd {
    double output = 0, rail = 0;      // V, the rail the output moves to
    double current = 0, earlier = 0;  // A, supply current at the end and a tenth of the window before
    double peak = 0;                  // A, magnitude in the half
};

// a half has settled where its output lies within 1 % of the supply of its rail and the supply current changed by at
// most 1 % of its peak over the last tenth of the window. The current is judged by its change because it settles on
// the leakage, not on zero. At ss the leakage of INVx8_ASAP7_75t_L stayed above 1 % of the peak of its falling edge
// in every window
inline constexpr double settle_share = 0.01;
inline constexpr double settle_tail = 0.1;
bool settled(const HalfEnd& end, double vdd);

enum class Outcome { settled, unsettled, failed };
struct Attempt {
    Outcome outcome = Outcome::failed;
    std::string reason;  // why it failed or which half has not settled
};

// a point runs at its estimated window and, while it has not settled, again with its window doubled, at most three
// times. A point still unsettled after the third doubling, or whose run failed, is refused
inline constexpr int most_doublings = 3;
struct Windows {
    std::vector<double> windows;  // the window each point settled in
    std::vector<int> runs;        // the runs each point took
};
using Round = std::function<std::vector<Attempt>(const std::vector<size_t>& points, const std::vector<double>& windows)>;
Windows settle(const std::vector<std::string>& names, const std::vector<double>& estimates, const Round& run);

}  // namespace haloop::lib
