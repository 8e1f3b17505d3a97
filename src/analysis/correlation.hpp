#pragma once

#include <functional>
#include <string>
#include <vector>

namespace haloop::study {

struct Comparison {
    std::string name;
    double sta = 0;    // ps
    double spice = 0;  // ps

    double error() const;  // per cent of ngspice
};

const Comparison& worst(const std::vector<Comparison>& comparisons);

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

FactorFit fit_factor(const std::function<std::vector<double>(double)>& model, const std::vector<double>& measured,
                     const FitSettings& settings = {});

}  // namespace haloop::study
