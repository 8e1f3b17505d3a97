#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace haloop::spice {

struct Deck {
    std::string name;  // for progress lines and logs, e.g. m6_1000_a_rlc_rise
    std::string text;
    std::vector<std::filesystem::path> loads;  // hashed into the cache key
    std::vector<std::string> measures;         // a good run prints every one
    std::vector<std::pair<std::string, double>> facts;  // what its run time depends on, as the pool records it
};

// fixed precision for equal decks
std::string number(double value, int digits = 6);

// An unknown field, an unfilled one and an unused value are refused.
std::string fill(const std::string& text, const std::map<std::string, std::string>& fields);

// templates/NAME from the source tree
std::string read_template(const std::string& name);

// under the source tree (tcl/sta.tcl)
std::filesystem::path source_file(const std::string& relative);

// Refuses a template whose first line is not a title or that holds a .control block.
void check_template(const std::string& text, const std::string& name);

}  // namespace haloop::spice
