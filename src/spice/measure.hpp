#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::spice {

// A missing, failed or garbled measure throws, and so does one printed twice with different values.
std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected);

// values and their log lines
std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected,
                                             std::vector<std::string>& lines);

// errors, aborts, timestep too small
std::vector<std::string> error_lines(const std::string& log);

}  // namespace haloop::spice
