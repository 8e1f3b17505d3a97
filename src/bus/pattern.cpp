#include "bus/pattern.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::bus {

Pattern parse_pattern(const std::string& text)
{
    if (text == "a")
        return Pattern::a;
    if (text == "b")
        return Pattern::b;
    if (text == "c")
        return Pattern::c;
    throw Error(fmt::format("pattern must be a, b or c, not {}", text));
}

std::string pattern_name(Pattern pattern)
{
    switch (pattern) {
    case Pattern::a: return "a";
    case Pattern::b: return "b";
    case Pattern::c: return "c";
    }
    return "";
}

Wave parse_edge(const std::string& text)
{
    if (text == "rise")
        return Wave::rise;
    if (text == "fall")
        return Wave::fall;
    throw Error(fmt::format("edge must be rise or fall, not {}", text));
}

std::string wave_name(Wave wave)
{
    switch (wave) {
    case Wave::rise: return "rise";
    case Wave::fall: return "fall";
    case Wave::high: return "high";
    case Wave::low: return "low";
    }
    return "";
}

Wave opposite(Wave wave)
{
    switch (wave) {
    case Wave::rise: return Wave::fall;
    case Wave::fall: return Wave::rise;
    case Wave::high: return Wave::low;
    case Wave::low: return Wave::high;
    }
    return wave;
}

std::string pattern_meaning(Pattern pattern)
{
    switch (pattern) {
    case Pattern::a:
        return "the victim switching, its two adjacent signals switching against the victim's edge and every other "
               "signal switching with it";
    case Pattern::b:
        return "the victim held at its final level, its two adjacent signals switching against the victim's edge and "
               "every other signal switching with it";
    case Pattern::c:
        return "the victim switching and every other signal held at its initial level";
    }
    throw Error("unknown pattern");
}

Wave initial_level(Wave wave)
{
    switch (wave) {
    case Wave::rise: return Wave::low;
    case Wave::fall: return Wave::high;
    default: return wave;
    }
}

Wave final_level(Wave wave)
{
    switch (wave) {
    case Wave::rise: return Wave::high;
    case Wave::fall: return Wave::low;
    default: return wave;
    }
}

std::vector<Wave> wire_waves(const Window& window, Pattern pattern, Wave edge)
{
    if (edge != Wave::rise && edge != Wave::fall)
        throw Error("the victim's edge must be rise or fall");
    std::vector<int> adjacent = window.neighbours(window.victim);
    auto is_adjacent = [&](int k) { return std::find(adjacent.begin(), adjacent.end(), k) != adjacent.end(); };

    std::vector<Wave> waves(window.signals.size());
    for (size_t k = 0; k < waves.size(); ++k) {
        int index = static_cast<int>(k);
        bool victim = index == window.victim;
        switch (pattern) {
        case Pattern::a:
            waves[k] = victim ? edge : is_adjacent(index) ? opposite(edge) : edge;
            break;
        case Pattern::b:
            waves[k] = victim ? final_level(edge) : is_adjacent(index) ? opposite(edge) : edge;
            break;
        case Pattern::c:
            waves[k] = victim ? edge : initial_level(edge);
            break;
        }
    }
    return waves;
}

Wave input_wave(Wave wire, bool inverting)
{
    return inverting ? opposite(wire) : wire;
}

}  // namespace haloop::bus
