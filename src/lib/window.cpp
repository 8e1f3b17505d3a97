#include "lib/window.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::lib {

bool settled(const HalfEnd& end, double vdd)
{
    if (!std::isfinite(end.output) || !std::isfinite(end.current) || !std::isfinite(end.earlier) ||
        !std::isfinite(end.peak) || !(vdd > 0))
        throw Error("the end of a half window holds a value that is not a number");
    return std::abs(end.output - end.rail) <= settle_share * vdd &&
           std::abs(end.current - end.earlier) <= settle_share * std::abs(end.peak);
}

Windows settle(const std::vector<std::string>& names, const std::vector<double>& estimates, const Round& run)
{
    if (names.size() != estimates.size())
        throw Error("window estimates and points differ in number");
    // estimate checks
    Windows out{estimates, std::vector<int>(names.size(), 0)};
    std::vector<size_t> open;
    for (size_t k = 0; k < names.size(); ++k) {
        if (!(estimates[k] > 0) || !std::isfinite(estimates[k]))
            throw Error(fmt::format("{}: the window estimate {} is not a positive time", names[k], estimates[k]));
        open.push_back(k);
    }

    // doubling rounds
    for (int round = 0; !open.empty(); ++round) {
        std::vector<double> windows;
        for (size_t k : open)
            windows.push_back(out.windows[k]);
        auto attempts = run(open, windows);
        if (attempts.size() != open.size())
            throw Error(fmt::format("a round of {} runs gave {} results", open.size(), attempts.size()));

        // settled, refused or doubled
        std::vector<size_t> again;
        for (size_t at = 0; at < open.size(); ++at) {
            size_t k = open[at];
            ++out.runs[k];
            const auto& attempt = attempts[at];
            if (attempt.outcome == Outcome::failed)
                throw Error(fmt::format("{}: the run failed: {}", names[k], attempt.reason));
            if (attempt.outcome == Outcome::settled)
                continue;
            if (round == most_doublings)
                throw Error(fmt::format("{}: not settled in a window of {:g} ps, the third doubling of its estimate "
                                        "({})", names[k], out.windows[k], attempt.reason));
            out.windows[k] *= 2;
            again.push_back(k);
        }
        open = again;
    }
    return out;
}

}  // namespace haloop::lib
