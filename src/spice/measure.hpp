#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::spice {

// the values of the named .meas results in an ngspice log. A missing, failed or garbled measure throws, and so
// does one printed twice with different values
std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected);

// the same, and also the log lines that held the values, in log order
std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected,
                                             std::vector<std::string>& lines);

// lines of a log that make a run worthless (errors, aborts, timestep too small)
std::vector<std::string> error_lines(const std::string& log);

}  // namespace haloop::spice
