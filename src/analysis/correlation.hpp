#pragma once

#include <functional>
#include <string>
#include <vector>

namespace haloop::study {

// an OpenSTA delay beside the ngspice delay of the same path, ps
struct Comparison {
    std::string name;
    double sta = 0;
    double spice = 0;

    // (STA - ngspice) / ngspice, per cent, refusing a zero or non-finite delay
    double error() const;
};

// the comparison of greatest error magnitude, the first of equals, refusing an empty list
const Comparison& worst(const std::vector<Comparison>& comparisons);

// the opposite-edge factor k that best matches, in least squares, the model's delays at the training
// lengths to the measured ones
struct FactorFit {
    double factor = 0;
    int evaluations = 0;  // calls of the model
    double rms = 0;       // residual at the factor, ps
};

struct FitSettings {
    double first = 2;        // the two starting factors
    double second = 3;
    int evaluations = 8;     // the most calls of the model before the fit is refused as undecided
    double tolerance = 1e-4; // a step in the factor below this ends the fit
    double lowest = 0;       // a factor outside [lowest, highest] is refused
    double highest = 10;
};

// Gauss-Newton with secant slopes from the last two factors, where the model gives one delay per measured one
FactorFit fit_factor(const std::function<std::vector<double>(double)>& model, const std::vector<double>& measured,
                     const FitSettings& settings = {});

}  // namespace haloop::study
