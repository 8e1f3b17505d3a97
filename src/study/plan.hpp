#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "study/study.hpp"

namespace haloop::study {

struct BenchOptions {
    int jobs = 2;
    bool write_reference = false;
    std::optional<std::string> corner;  // signoff's by default, else the study's first
    std::optional<std::string> only;    // sta or derate alone, for a bench of its own that prints its figures
};

// the convergence study's refinements, none without one
std::vector<Refinement> refinements(const Study& study);

// refuses a study that holds only [liberty], since run, plan and bench have nothing to do for it
void refuse_liberty_only(const Study& study);

// prints the run count, the cached runs and an estimate of the time
int plan_study(const Study& study, const BenchOptions& options, std::ostream& out);

// prints stretch [[spec]] rows and unbounded [[goal]] rows that record every bus and [[sta]] figure of a bench
int write_goals(const Study& study, const std::string& bench_name, std::ostream& out);

}  // namespace haloop::study
