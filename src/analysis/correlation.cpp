#include "analysis/correlation.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

double Comparison::error() const
{
    if (!std::isfinite(sta) || !std::isfinite(spice) || spice == 0)
        throw Error(fmt::format("{}: OpenSTA {} ps against ngspice {} ps has no error", name, sta, spice));
    return (sta - spice) / spice * 100;
}

const Comparison& worst(const std::vector<Comparison>& comparisons)
{
    if (comparisons.empty())
        throw Error("no compared path, so there is no worst error");
    const Comparison* found = &comparisons.front();
    for (const auto& comparison : comparisons)
        if (std::abs(comparison.error()) > std::abs(found->error()))
            found = &comparison;
    return *found;
}

namespace {

std::vector<double> checked(const std::vector<double>& delays, size_t size, double factor)
{
    if (delays.size() != size)
        throw Error(fmt::format("the model gave {} delays at factor {}, and {} were measured", delays.size(), factor,
                                size));
    for (double delay : delays)
        if (!std::isfinite(delay))
            throw Error(fmt::format("the model gave a delay of {} at factor {}", delay, factor));
    return delays;
}

double rms(const std::vector<double>& delays, const std::vector<double>& measured)
{
    double sum = 0;
    for (size_t k = 0; k < delays.size(); ++k)
        sum += (delays[k] - measured[k]) * (delays[k] - measured[k]);
    return std::sqrt(sum / delays.size());
}

}  // namespace

FactorFit fit_factor(const std::function<std::vector<double>(double)>& model, const std::vector<double>& measured,
                     const FitSettings& settings)
{
    // input checks
    if (measured.empty())
        throw Error("no measured delay to fit the factor to");
    for (double delay : measured)
        if (!std::isfinite(delay))
            throw Error(fmt::format("a measured delay of {} can't be fitted", delay));
    if (settings.evaluations < 2 || settings.first == settings.second)
        throw Error("the fit needs two different starting factors and at least two calls of the model");

    // two starting calls
    FactorFit fit;
    double previous = settings.first, current = settings.second;
    auto before = checked(model(previous), measured.size(), previous);
    auto now = checked(model(current), measured.size(), current);
    fit.evaluations = 2;

    while (true) {
        // secant Gauss-Newton step
        double numerator = 0, denominator = 0;
        for (size_t k = 0; k < measured.size(); ++k) {
            double slope = (now[k] - before[k]) / (current - previous);
            numerator += slope * (now[k] - measured[k]);
            denominator += slope * slope;
        }
        if (!(denominator > 0))
            throw Error(fmt::format("the delays do not move with the factor between {} and {}", previous, current));
        double next = current - numerator / denominator;

        // range and settling checks
        if (!(next >= settings.lowest && next <= settings.highest))
            throw Error(fmt::format("the fit wants a factor of {:.4g}, outside [{}, {}]", next, settings.lowest,
                                    settings.highest));
        if (std::abs(next - current) < settings.tolerance) {
            fit.factor = current;
            fit.rms = rms(now, measured);
            return fit;
        }
        if (fit.evaluations >= settings.evaluations)
            throw Error(fmt::format("the factor fit did not settle within {} calls of the model (last step {:.3g})",
                                    settings.evaluations, next - current));

        // next call
        previous = current;
        before = now;
        current = next;
        now = checked(model(current), measured.size(), current);
        ++fit.evaluations;
    }
}

}  // namespace haloop::study
