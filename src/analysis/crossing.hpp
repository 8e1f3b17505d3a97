#pragma once

#include <optional>
#include <string>
#include <vector>

#include "study/bisection.hpp"

namespace haloop::study {

// the noise ratio (RLC over RC glitch of pattern b) at one length
struct RatioPoint {
    double length = 0;  // um
    double ratio = 0;
};

// every crossing of the level between neighbouring points of a curve, refusing lengths that do not rise strictly
// and a ratio that is not finite
std::vector<Bracket> crossings(const std::vector<RatioPoint>& curve, double level);

enum class Shape { once, above_at_first, never_above, several };

// how a curve meets a level, after its crossings have been refined
struct Threshold {
    double level = 0;
    Shape shape = Shape::never_above;
    std::vector<Bracket> crossings;  // in order of length
    double first_length = 0, last_length = 0;  // um, of the sweep

    // the first length at which the ratio exceeds the level, which is the first upward crossing or the sweep's
    // first length where the curve starts above, and none where it never does
    std::optional<double> length() const;
    // "412 um (405 to 420 um)", "at or below 100 um", "none up to 3000 um"
    std::string words() const;
};

// refuses a curve of fewer than two points and a count of refined crossings other than the curve's
Threshold threshold(const std::vector<RatioPoint>& curve, double level, const std::vector<Bracket>& refined);

// the window of Ismail, Friedman and Neves, tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), um
struct InductanceWindow {
    double lower = 0, upper = 0;
    bool empty() const { return !(lower < upper); }
    std::string words() const;  // "empty (1200 um above 700 um)" or "350 to 900 um"
};

// from resistance in ohm/um, inductance in H/um, capacitance in F/um and rise time (10 to 90 %) in s, refusing any
// that is not above zero
InductanceWindow inductance_window(double resistance, double inductance, double capacitance, double rise_time);

}  // namespace haloop::study
