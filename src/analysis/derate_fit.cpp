#include "analysis/derate_fit.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

namespace {

void finite(double value, const char* what)
{
    if (!std::isfinite(value))
        throw Error(fmt::format("{} is {}", what, value));
}

void finite_u(double u)
{
    if (!std::isfinite(u) || u < 0)
        throw Error(fmt::format("the pushout's uncertainty u is {}", u));
}

}  // namespace

double fit_derate(const std::vector<double>& wire, const std::vector<double>& pushout)
{
    if (wire.empty() || wire.size() != pushout.size())
        throw Error(fmt::format("a derate fit needs one wire delay per pushout, and has {} and {}", wire.size(),
                                pushout.size()));
    double product = 0, square = 0;
    for (size_t k = 0; k < wire.size(); ++k) {
        finite(wire[k], "a wire delay");
        finite(pushout[k], "a pushout");
        if (wire[k] <= 0)
            throw Error(fmt::format("a wire delay of {} ps can't carry a derate", wire[k]));
        product += wire[k] * pushout[k];
        square += wire[k] * wire[k];
    }
    return 1 + product / square;
}

double pushout_uncertainty(const std::vector<std::pair<double, double>>& base_and_refined)
{
    if (base_and_refined.empty())
        throw Error("the pushout's uncertainty needs a refined run");
    double u = 0;
    for (const auto& [base, refined] : base_and_refined) {
        finite(base, "a pushout");
        finite(refined, "a refined pushout");
        u = std::max(u, std::abs(refined - base));
    }
    return u;
}

bool resolved(const std::vector<double>& pushouts, double u)
{
    if (pushouts.empty())
        throw Error("a class with no training pushout can't be resolved");
    finite_u(u);
    double least = std::abs(pushouts.front());
    for (double pushout : pushouts) {
        finite(pushout, "a pushout");
        least = std::min(least, std::abs(pushout));
    }
    return least >= resolution_multiple * u && !sign_change(pushouts);
}

bool sign_change(const std::vector<double>& pushouts)
{
    bool rising = false, falling = false;
    for (double pushout : pushouts) {
        finite(pushout, "a pushout");
        rising = rising || pushout > 0;
        falling = falling || pushout < 0;
    }
    return rising && falling;
}

double stage_bound_ratio(double sta, double spice)
{
    finite(sta, "an OpenSTA stage delay");
    if (!std::isfinite(spice) || spice <= 0)
        throw Error(fmt::format("an ngspice stage delay of {} ps can't be judged", spice));
    return std::abs(sta - spice) / std::max(stage_bound_fraction * spice, stage_bound_floor);
}

double pushout_gate_ratio(double predicted, double measured, double u)
{
    finite(predicted, "a predicted pushout");
    finite(measured, "a measured pushout");
    finite_u(u);
    double tolerance = pushout_gate_fraction * std::abs(measured) + u;
    if (!(tolerance > 0))
        throw Error("a measured pushout of 0 with u = 0 leaves the gate no tolerance");
    return std::abs(predicted - measured) / tolerance;
}

LateFit fit_late(const std::function<double(double)>& slack, double start, const LateSettings& settings)
{
    // bounded slack calls
    LateFit fit;
    auto call = [&](double factor) {
        if (fit.evaluations >= settings.evaluations)
            throw Error(fmt::format("the late factor is undecided after {} calls, between {:.4f} and {:.4f}",
                                    fit.evaluations, start, factor));
        if (factor > settings.highest)
            throw Error(fmt::format("the late factor would pass {}", settings.highest));
        ++fit.evaluations;
        double value = slack(factor);
        finite(value, "the late slack");
        return value;
    };
    finite(start, "the late factor's start");

    // doubling steps up
    double lower = start;
    double value = call(start);
    if (value >= 0)
        return {start, value, fit.evaluations};
    double step = settings.step, upper = start + step;
    while ((value = call(upper)) < 0) {
        lower = upper;
        step *= 2;
        upper = lower + step;
    }

    // bisection to tolerance
    double met = value;
    while (upper - lower > settings.tolerance) {
        double middle = (lower + upper) / 2;
        double at = call(middle);
        if (at >= 0) {
            upper = middle;
            met = at;
        } else {
            lower = middle;
        }
    }
    return {upper, met, fit.evaluations};
}

}  // namespace haloop::study
