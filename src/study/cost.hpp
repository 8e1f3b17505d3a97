#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::study {

// a line of times.csv
struct RunTime {
    std::string name;
    double seconds = 0;
    int workers = 0;
    std::map<std::string, double> facts;
};

// lines that start with # are skipped. A garbled line, a missing header or a run of no time is refused, naming
// the line
std::vector<RunTime> read_run_times(const std::string& text, const std::string& where);

// a bus run's wall time t = scale (stop / 1 ns)^stop_power sections^section_power (5 ps / step)^step_power
struct ModelCost {
    double scale = 0;  // s
    double stop_power = 0, section_power = 0, step_power = 0;
    int runs = 0;         // runs it was fitted to
    double spread = 0;    // the largest factor by which a fitted run's time lies off the law

    double seconds(double stop_ps, int sections, double step_ps) const;
};

struct CostLaw {
    ModelCost rc, rlc;
    int workers = 0;  // the worker count of the runs it was fitted to
};

// least squares of ln t over the bus runs (those with stop_ps, sections, step_ps and rlc facts), each model apart.
// A model of fewer than eight runs is refused, and so is one whose runs hold the stop time, the section count or the
// step fixed, since the law could not tell their powers apart
CostLaw fit_cost(const std::vector<RunTime>& runs);

// the runs are taken in order, each by the first worker that is free, as the pool takes them
double makespan(const std::vector<double>& seconds, int workers);

}  // namespace haloop::study
