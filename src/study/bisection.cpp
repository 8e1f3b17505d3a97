#include "study/bisection.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

double Bracket::interpolated(double level) const
{
    return short_length + (level - short_ratio) * (long_length - short_length) / (long_ratio - short_ratio);
}

std::optional<double> next_length(const Bracket& bracket, double width, int steps)
{
    if (bracket.width() <= width || bracket.steps >= steps)
        return std::nullopt;
    double middle = std::round((bracket.short_length + bracket.long_length) / 2);
    if (!(middle > bracket.short_length && middle < bracket.long_length))
        return std::nullopt;
    return middle;
}

Bracket narrowed(const Bracket& bracket, double length, double ratio, double level)
{
    // range checks
    if (!(length > bracket.short_length && length < bracket.long_length))
        throw Error(fmt::format("{} um lies outside the bracket {} to {} um", length, bracket.short_length,
                                bracket.long_length));
    if (!std::isfinite(ratio))
        throw Error(fmt::format("the noise ratio at {} um is {}", length, ratio));

    // end on the run's side
    auto out = bracket;
    bool above = ratio > level;
    if (above == (bracket.long_ratio > level)) {
        out.long_length = length;
        out.long_ratio = ratio;
    } else {
        out.short_length = length;
        out.short_ratio = ratio;
    }
    ++out.steps;
    return out;
}

}  // namespace haloop::study
