#pragma once

#include <functional>
#include <utility>
#include <vector>

namespace haloop::study {

// The late net derate d of a wire class, with d - 1 = sum(t_net p) / sum(t_net^2) over its training lengths.
// t_net is OpenSTA's wire delay on the base SDC and p the ngspice RLC minus RC stage delay, both in ps.
double fit_derate(const std::vector<double>& wire, const std::vector<double>& pushout);

// u is the largest move of a pushout under any refinement.
double pushout_uncertainty(const std::vector<std::pair<double, double>>& base_and_refined);

// A class is resolved when its least training pushout in magnitude is at least 3u and every training pushout
// has one sign.
inline constexpr double resolution_multiple = 3;
bool resolved(const std::vector<double>& pushouts, double u);
bool sign_change(const std::vector<double>& pushouts);

// |STA - ngspice| over the larger of 5 % of the ngspice delay and 2 ps.
inline constexpr double stage_bound_fraction = 0.05;
inline constexpr double stage_bound_floor = 2;  // ps
double stage_bound_ratio(double sta, double spice);

// |predicted - measured pushout| over 25 % of |measured| plus u.
inline constexpr double pushout_gate_fraction = 0.25;
double pushout_gate_ratio(double predicted, double measured, double u);

struct LateSettings {
    double step = 0.05;
    double tolerance = 1e-3;
    int evaluations = 16;  // the most calls of slack before the search is refused as undecided
    double highest = 10;
};

struct LateFit {
    double factor = 0;
    double slack = 0;  // ps, at the factor
    int evaluations = 0;
};

// Gives the least factor not below start at which slack (ps) is not negative, by doubling steps up from start and
// then bisection to the tolerance. The factor returned is the bisection's end that meets it.
LateFit fit_late(const std::function<double(double)>& slack, double start, const LateSettings& settings = {});

}  // namespace haloop::study
