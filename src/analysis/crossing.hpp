#pragma once

#include <optional>
#include <string>
#include <vector>

#include "study/bisection.hpp"

namespace haloop::study {

struct RatioPoint {
    double length = 0;  // um
    double ratio = 0;   // RLC over RC glitch of pattern b
};

std::vector<Bracket> crossings(const std::vector<RatioPoint>& curve, double level);

enum class Shape { once, above_at_first, never_above, several };

struct Threshold {
    double level = 0;
    Shape shape = Shape::never_above;
    std::vector<Bracket> crossings;  // in order of length
    double first_length = 0, last_length = 0;  // um, of the sweep

    // The first upward crossing, or the sweep's first length when the curve starts above the level.
    std::optional<double> length() const;
    std::string words() const;  // "412 um (405 to 420 um)", "at or below 100 um"
};

Threshold threshold(const std::vector<RatioPoint>& curve, double level, const std::vector<Bracket>& refined);

// The window of Ismail, Friedman and Neves, tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C).
struct InductanceWindow {
    double lower = 0, upper = 0;  // um
    bool empty() const { return !(lower < upper); }
    std::string words() const;  // "empty (1200 um above 700 um)" or "350 to 900 um"
};

// Takes ohm/um, H/um, F/um and the 10 to 90 % rise time in s, and refuses a value that is not above zero.
InductanceWindow inductance_window(double resistance, double inductance, double capacitance, double rise_time);

}  // namespace haloop::study
