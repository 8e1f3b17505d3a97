#pragma once

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <string>

#include "spice/pool.hpp"
#include "study/study.hpp"

namespace haloop::study {

struct BenchOptions {
    int jobs = 2;
    bool write_reference = false;
    std::optional<std::string> corner;  // default: signoff's, else the study's first
    std::optional<std::string> only;    // sta or derate: that section alone, whose figures a bench of its own prints
};

// runs what the study holds at one corner and prints each figure as "name = value";
// returns the exit status, non-zero when any run failed
int bench(const Study& study, const BenchOptions& options, std::ostream& out);

// every corner of the study; figures go to build/NAME/figures.csv as well
int run_study(const Study& study, const BenchOptions& options, std::ostream& out);

// stretch [[spec]] rows and unbounded [[goal]] rows that record every bus figure of a bench
int write_goals(const Study& study, const std::string& bench_name, std::ostream& out);

// run counts, cached runs and an estimate of the time
int plan_study(const Study& study, const BenchOptions& options, std::ostream& out);

spice::PoolSettings pool_settings(int jobs);

}  // namespace haloop::study
