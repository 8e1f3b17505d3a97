#pragma once

#include <optional>

namespace haloop::study {

// two lengths with the level between their ratios, upward when the longer one is above the level. A ratio above
// the level is one that exceeds it, so a ratio equal to the level counts as below
struct Bracket {
    double short_length = 0, short_ratio = 0;
    double long_length = 0, long_ratio = 0;
    bool upward = true;
    int steps = 0;  // bisection steps taken

    double width() const { return long_length - short_length; }
    // the level's length by linear interpolation between the two ends
    double interpolated(double level) const;
};

// the next length to run inside a bracket, rounded to 1 um. There is none when the bracket is no wider than width,
// when steps have been taken or when no whole length lies strictly inside it
inline constexpr double bisection_width = 25;  // um
inline constexpr int bisection_steps = 7;
std::optional<double> next_length(const Bracket& bracket, double width = bisection_width,
                                  int steps = bisection_steps);

// the bracket with the run at length, which must lie strictly inside it, taking the place of the end on its side
// of the level
Bracket narrowed(const Bracket& bracket, double length, double ratio, double level);

}  // namespace haloop::study
