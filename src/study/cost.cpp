#include "study/cost.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <queue>
#include <sstream>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "error.hpp"
#include "spice/pool.hpp"
#include "text.hpp"

namespace haloop::study {

namespace {

double parse_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw Error(fmt::format("{}: \"{}\" is not a number", where, text));
    return value;
}

bool is_bus_run(const RunTime& run)
{
    for (const auto* key : {"stop_ps", "sections", "step_ps", "rlc"})
        if (!run.facts.count(key))
            return false;
    return true;
}

ModelCost fit_model(const std::vector<const RunTime*>& runs, const std::string& model)
{
    // least run count
    constexpr int least_runs = 8;
    if (static_cast<int>(runs.size()) < least_runs)
        throw Error(fmt::format("the {} cost law needs {} runs or more, and times.csv has {}", model, least_runs,
                                runs.size()));

    // terms of ln t
    Eigen::MatrixXd terms(runs.size(), 4);
    Eigen::VectorXd times(runs.size());
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const auto& facts = runs[k]->facts;
        for (const auto* key : {"stop_ps", "sections", "step_ps"})
            if (!(facts.at(key) > 0))
                throw Error(fmt::format("run {} of times.csv has {} = {}, and the law takes its logarithm",
                                        runs[k]->name, key, facts.at(key)));
        terms(k, 0) = 1;
        terms(k, 1) = std::log(facts.at("stop_ps") / 1000);
        terms(k, 2) = std::log(facts.at("sections"));
        terms(k, 3) = std::log(5 / facts.at("step_ps"));
        times(k) = std::log(runs[k]->seconds);
    }

    // factors that never vary
    const char* names[] = {"", "stop time", "section count", "step"};
    for (int column = 1; column < 4; ++column)
        if (terms.col(column).maxCoeff() - terms.col(column).minCoeff() < 1e-9)
            throw Error(fmt::format("the {} runs of times.csv all share one {}, so its power can't be fitted", model,
                                    names[column]));

    // fit and spread
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(terms);
    if (solver.rank() < 4)
        throw Error(fmt::format("the {} runs of times.csv can't tell the stop time, section count and step apart",
                                model));
    Eigen::VectorXd law = solver.solve(times);
    ModelCost cost;
    cost.scale = std::exp(law(0));
    cost.stop_power = law(1);
    cost.section_power = law(2);
    cost.step_power = law(3);
    cost.runs = static_cast<int>(runs.size());
    Eigen::VectorXd residual = terms * law - times;
    cost.spread = std::exp(residual.cwiseAbs().maxCoeff());
    return cost;
}

}  // namespace

std::vector<RunTime> read_run_times(const std::string& text, const std::string& where)
{
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool header = false;
    std::vector<RunTime> runs;
    while (std::getline(lines, line)) {
        ++number;
        if (text::trim(line).empty() || text::starts_with(line, "#"))
            continue;

        // header line
        if (!header) {
            if (text::trim(line) != spice::run_time_header)
                throw Error(fmt::format("{}: the first line that is not a comment must be \"{}\"", where,
                                        spice::run_time_header));
            header = true;
            continue;
        }

        // name, seconds, workers and facts
        auto at = fmt::format("{} line {}", where, number);
        std::vector<std::string> fields;
        std::istringstream parts(line);
        std::string field;
        while (std::getline(parts, field, ','))
            fields.push_back(field);
        if (!line.empty() && line.back() == ',')
            fields.push_back("");
        if (fields.size() != 4 || fields[0].empty())
            throw Error(fmt::format("{}: a run's line holds name, seconds, workers and facts", at));
        RunTime run;
        run.name = fields[0];
        run.seconds = parse_number(fields[1], at);
        run.workers = static_cast<int>(parse_number(fields[2], at));
        if (!(run.seconds > 0) || run.workers < 1)
            throw Error(fmt::format("{}: a run takes some time on one worker or more", at));

        // key=value facts
        std::istringstream facts(fields[3]);
        std::string fact;
        while (facts >> fact) {
            auto equal = fact.find('=');
            if (equal == std::string::npos || equal == 0)
                throw Error(fmt::format("{}: a fact is key=value, not \"{}\"", at, fact));
            run.facts[fact.substr(0, equal)] = parse_number(fact.substr(equal + 1), at);
        }
        runs.push_back(run);
    }
    if (!header)
        throw Error(fmt::format("{}: no line \"{}\"", where, spice::run_time_header));
    return runs;
}

double ModelCost::seconds(double stop_ps, int sections, double step_ps) const
{
    return scale * std::pow(stop_ps / 1000, stop_power) * std::pow(sections, section_power) *
           std::pow(5 / step_ps, step_power);
}

CostLaw fit_cost(const std::vector<RunTime>& runs)
{
    // bus runs by model
    std::vector<const RunTime*> rc, rlc;
    CostLaw law;
    for (const auto& run : runs) {
        if (!is_bus_run(run))
            continue;
        (run.facts.at("rlc") != 0 ? rlc : rc).push_back(&run);
        if (law.workers != 0 && law.workers != run.workers)
            throw Error(fmt::format("times.csv mixes runs of {} and {} workers, whose times differ", law.workers,
                                    run.workers));
        law.workers = run.workers;
    }

    // one law per model
    law.rc = fit_model(rc, "RC");
    law.rlc = fit_model(rlc, "RLC");
    return law;
}

double makespan(const std::vector<double>& seconds, int workers)
{
    if (workers < 1)
        throw Error("a pool has one worker or more");
    std::priority_queue<double, std::vector<double>, std::greater<double>> free_at;
    for (int k = 0; k < workers; ++k)
        free_at.push(0);
    double end = 0;
    for (double time : seconds) {
        double start = free_at.top();
        free_at.pop();
        free_at.push(start + time);
        end = std::max(end, start + time);
    }
    return end;
}

}  // namespace haloop::study
