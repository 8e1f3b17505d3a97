#pragma once

#include <optional>

namespace haloop::study {

// a ratio equal to the level counts as below it. The bracket is upward when its longer end lies above the level
struct Bracket {
    double short_length = 0, short_ratio = 0;
    double long_length = 0, long_ratio = 0;
    bool upward = true;
    int steps = 0;  // bisection steps taken

    double width() const { return long_length - short_length; }
    double interpolated(double level) const;
};

// the bracket's middle rounded to 1 um. There is none once the bracket is no wider than width, the steps are used
// up or no whole length lies strictly inside it
inline constexpr double bisection_width = 25;  // um
inline constexpr int bisection_steps = 7;
std::optional<double> next_length(const Bracket& bracket, double width = bisection_width,
                                  int steps = bisection_steps);

// the run replaces the end on its side of the level. A length not strictly inside the bracket is refused
Bracket narrowed(const Bracket& bracket, double length, double ratio, double level);

}  // namespace haloop::study
