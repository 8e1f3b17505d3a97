#pragma once

#include <functional>
#include <utility>
#include <vector>

namespace haloop::study {

// the late net derate of a wire class, d - 1 = sum(t_net p) / sum(t_net^2) over its training lengths, with
// t_net OpenSTA's wire delay on the base SDC and p the ngspice RLC minus RC stage delay, both ps
double fit_derate(const std::vector<double>& wire, const std::vector<double>& pushout);

// u, the largest move of a pushout under any refinement, from pairs of base and refined pushouts
double pushout_uncertainty(const std::vector<std::pair<double, double>>& base_and_refined);

// the smallest training pushout in magnitude must be at least 3u, and every training pushout of one sign
inline constexpr double resolution_multiple = 3;
bool resolved(const std::vector<double>& pushouts, double u);

// whether the training pushouts hold a positive and a negative value, so that one derate can't fit the class
bool sign_change(const std::vector<double>& pushouts);

// |STA - ngspice| over the larger of 5 % of the ngspice delay and 2 ps
inline constexpr double stage_bound_fraction = 0.05;
inline constexpr double stage_bound_floor = 2;  // ps
double stage_bound_ratio(double sta, double spice);

// |predicted - measured pushout| over 25 % of |measured| plus u
inline constexpr double pushout_gate_fraction = 0.25;
double pushout_gate_ratio(double predicted, double measured, double u);

// the search for the late SPEF's factor, by doubling steps up from start and then bisection to the tolerance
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

// the least factor not below start at which slack is not negative, keeping the bisection's end that meets it, with
// slack the least of OpenSTA minus ngspice RLC over the training stages and paths, in ps
LateFit fit_late(const std::function<double(double)>& slack, double start, const LateSettings& settings = {});

}  // namespace haloop::study
