#include "analysis/crossing.hpp"

#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "text.hpp"

namespace haloop::study {

std::vector<Bracket> crossings(const std::vector<RatioPoint>& curve, double level)
{
    // curve checks
    for (size_t k = 0; k < curve.size(); ++k) {
        if (!std::isfinite(curve[k].ratio) || !std::isfinite(curve[k].length))
            throw Error(fmt::format("the noise ratio at {} um is {}, so its crossings are unknown", curve[k].length,
                                    curve[k].ratio));
        if (k > 0 && !(curve[k].length > curve[k - 1].length))
            throw Error(fmt::format("noise ratio lengths must rise, and {} um follows {} um", curve[k].length,
                                    curve[k - 1].length));
    }

    // crossings of the level
    std::vector<Bracket> out;
    for (size_t k = 1; k < curve.size(); ++k) {
        bool before = curve[k - 1].ratio > level;
        bool after = curve[k].ratio > level;
        if (before != after)
            out.push_back({curve[k - 1].length, curve[k - 1].ratio, curve[k].length, curve[k].ratio, after, 0});
    }
    return out;
}

Threshold threshold(const std::vector<RatioPoint>& curve, double level, const std::vector<Bracket>& refined)
{
    if (curve.size() < 2)
        throw Error("a threshold needs the noise ratio at two lengths or more");
    auto found = crossings(curve, level);
    if (found.size() != refined.size())
        throw Error(fmt::format("the sweep crosses {} {} times, and {} refined crossings were given", level,
                                found.size(), refined.size()));

    // shape of the curve
    Threshold out;
    out.level = level;
    out.crossings = refined;
    out.first_length = curve.front().length;
    out.last_length = curve.back().length;
    if (curve.front().ratio > level)
        out.shape = Shape::above_at_first;
    else if (refined.empty())
        out.shape = Shape::never_above;
    else if (refined.size() == 1)
        out.shape = Shape::once;
    else
        out.shape = Shape::several;
    return out;
}

std::optional<double> Threshold::length() const
{
    if (shape == Shape::above_at_first)
        return first_length;
    for (const auto& crossing : crossings)
        if (crossing.upward)
            return crossing.interpolated(level);
    return std::nullopt;
}

namespace {

std::string crossing_words(const Bracket& crossing, double level)
{
    return fmt::format("{:.0f} um ({:g} to {:g} um)", crossing.interpolated(level), crossing.short_length,
                       crossing.long_length);
}

}  // namespace

std::string Threshold::words() const
{
    std::string text;
    switch (shape) {
    case Shape::once:
        return crossing_words(crossings.front(), level);
    case Shape::never_above:
        return fmt::format("none up to {:g} um", last_length);
    case Shape::above_at_first:
        text = fmt::format("at or below {:g} um", first_length);
        break;
    case Shape::several:
        text = fmt::format("{}, the first of {} crossings", crossing_words(crossings.front(), level),
                           crossings.size());
        break;
    }

    // remaining crossings
    for (size_t k = shape == Shape::several ? 1 : 0; k < crossings.size(); ++k)
        text += fmt::format("; {} at {}", crossings[k].upward ? "up" : "down", crossing_words(crossings[k], level));
    return text;
}

std::string InductanceWindow::words() const
{
    if (empty())
        return fmt::format("empty ({:.0f} um above {:.0f} um)", lower, upper);
    return fmt::format("{:.0f} to {:.0f} um", lower, upper);
}

InductanceWindow inductance_window(double resistance, double inductance, double capacitance, double rise_time)
{
    // input checks
    for (auto [name, value] : {std::pair{"resistance", resistance}, std::pair{"inductance", inductance},
                               std::pair{"capacitance", capacitance}, std::pair{"rise time", rise_time}})
        if (!(std::isfinite(value) && value > 0))
            throw Error(fmt::format("the inductance window needs a {} above zero, not {}", name, value));

    // window bounds
    InductanceWindow window;
    window.lower = rise_time / (2 * std::sqrt(inductance * capacitance));
    window.upper = 2 / resistance * std::sqrt(inductance / capacitance);
    return window;
}

}  // namespace haloop::study
