#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace haloop::spice {

// a deck ready to run: its text, the files it loads (hashed into the cache key)
// and the measures that a good run must print
struct Deck {
    std::string name;  // for progress lines and logs, e.g. m6_1000_a_rlc_rise
    std::string text;
    std::vector<std::filesystem::path> loads;
    std::vector<std::string> measures;
    std::vector<std::pair<std::string, double>> facts;  // what its run time depends on, as the pool records it
};

// fixed-precision number text, so equal inputs give equal decks
std::string number(double value, int digits = 6);

// the template with each {{key}} field filled. An unknown field, an unfilled one and an unused value are errors
std::string fill(const std::string& text, const std::map<std::string, std::string>& fields);

// templates/NAME from the source tree
std::string read_template(const std::string& name);

// a file of the source tree this binary was built from, such as tcl/sta.tcl
std::filesystem::path source_file(const std::string& relative);

// refuses a template whose first line is not a title or that holds a .control block
void check_template(const std::string& text, const std::string& name);

}  // namespace haloop::spice
