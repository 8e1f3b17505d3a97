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
    std::optional<std::string> corner;  // default: signoff's, else the study's first
    std::optional<std::string> only;    // sta or derate: that section alone, whose figures a bench of its own prints
};

// the convergence study's refinements, none without one
std::vector<Refinement> refinements(const Study& study);

// a study of Haloop's own Liberty alone has nothing that run, plan or bench could do
void refuse_liberty_only(const Study& study);

// run counts, cached runs and an estimate of the time
int plan_study(const Study& study, const BenchOptions& options, std::ostream& out);

// stretch [[spec]] rows and unbounded [[goal]] rows that record every bus figure of a bench
int write_goals(const Study& study, const std::string& bench_name, std::ostream& out);

}  // namespace haloop::study
