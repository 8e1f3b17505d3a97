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

std::vector<Refinement> refinements(const Study& study);

// refused for a study of [liberty] alone, which only haloop characterise has work for
void refuse_liberty_only(const Study& study);

int plan_study(const Study& study, const BenchOptions& options, std::ostream& out);

int write_goals(const Study& study, const std::string& bench_name, std::ostream& out);

}  // namespace haloop::study
