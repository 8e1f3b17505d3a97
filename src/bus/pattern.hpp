#pragma once

#include <string>
#include <vector>

#include "bus/window.hpp"

namespace haloop::bus {

enum class Wave { rise, fall, high, low };

enum class Pattern { a, b, c };

Pattern parse_pattern(const std::string& text);
std::string pattern_name(Pattern pattern);

// report wording of the pattern
std::string pattern_meaning(Pattern pattern);
Wave parse_edge(const std::string& text);  // rise or fall
std::string wave_name(Wave wave);

Wave opposite(Wave wave);
Wave initial_level(Wave wave);  // the held level a wave starts from
Wave final_level(Wave wave);

// waves for victim's far-end edge
std::vector<Wave> wire_waves(const Window& window, Pattern pattern, Wave edge);

// driver input for wire wave
Wave input_wave(Wave wire, bool inverting);

}  // namespace haloop::bus
