#include <algorithm>
#include <cmath>
#include <iterator>
#include <set>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <fmt/format.h>
#include <catch2/catch_test_macros.hpp>

#include "bus/netlist.hpp"
#include "bus/pattern.hpp"
#include "bus/window.hpp"
#include "error.hpp"

using namespace haloop;
using bus::Wave;

TEST_CASE("the window holds 56 conductors and the victim sits between two signals")
{
    for (const char* layer : {"m6", "m4"}) {
        auto window = bus::make_window(bus::Geometry{}, layer);
        REQUIRE(window.conductors.size() == 56);
        REQUIRE(window.signals.size() == 30);
        const auto& victim = window.signals[window.victim];
        REQUIRE(victim.layer == layer);
        REQUIRE(victim.slot == 7);
        auto adjacent = window.neighbours(window.victim);
        REQUIRE(adjacent.size() == 2);
        for (int k : adjacent)
            REQUIRE(window.signals[k].layer == layer);
    }
    REQUIRE_THROWS_AS(bus::make_window(bus::Geometry{}, "m5"), Error);
}

TEST_CASE("ground capacitance ends on the nearest strip of the layer's own grid")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    for (const auto& signal : window.signals) {
        const auto& wire = window.conductors[signal.conductor];
        const auto& strip = window.conductors.at(wire.ground_return);
        REQUIRE(strip.role == haloop::wire::Role::grid);
        REQUIRE(strip.name.substr(0, 2) == (signal.layer == "m6" ? "gt" : "gb"));
    }
}

TEST_CASE("every bus wire returns its ground capacitance to the nearest strip by distance")
{
    const bus::Geometry geometry;
    for (const char* victim : {"m6", "m4"}) {
        auto window = bus::make_window(geometry, victim);
        int wires = 0;
        for (const auto& wire : window.conductors) {
            if (wire.role == haloop::wire::Role::grid)
                continue;
            ++wires;
            const auto& strip = window.conductors.at(wire.ground_return);
            REQUIRE(strip.role == haloop::wire::Role::grid);
            REQUIRE(strip.name.substr(0, 2) == (wire.name.substr(0, 2) == "m6" ? "gt" : "gb"));
            double chosen = std::hypot(wire.x - strip.x, wire.y - strip.y);
            for (const auto& other : window.conductors)
                if (other.role == haloop::wire::Role::grid)
                    REQUIRE(std::hypot(wire.x - other.x, wire.y - other.y) >= chosen - 1e-9);
            // off the centre by a strip pitch or more, the strip is on the wire's side
            if (std::abs(wire.x) >= geometry.grid_pitch)
                REQUIRE(wire.x * strip.x > 0);
        }
        REQUIRE(wires == 2 * bus::wires_per_layer);
    }
}

TEST_CASE("pattern a puts exactly the two adjacent signals opposite to the victim")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    for (Wave edge : {Wave::rise, Wave::fall}) {
        auto waves = bus::wire_waves(window, bus::Pattern::a, edge);
        REQUIRE(waves[window.victim] == edge);
        auto adjacent = window.neighbours(window.victim);
        int opposite = 0;
        for (size_t k = 0; k < waves.size(); ++k) {
            if (waves[k] == bus::opposite(edge)) {
                ++opposite;
                REQUIRE(std::find(adjacent.begin(), adjacent.end(), static_cast<int>(k)) != adjacent.end());
            } else {
                REQUIRE(waves[k] == edge);
            }
        }
        REQUIRE(opposite == 2);
    }
}

TEST_CASE("pattern b holds the victim at the rail its neighbours pull away from")
{
    auto window = bus::make_window(bus::Geometry{}, "m4");
    auto rising = bus::wire_waves(window, bus::Pattern::b, Wave::rise);
    REQUIRE(rising[window.victim] == Wave::high);
    for (int k : window.neighbours(window.victim))
        REQUIRE(rising[k] == Wave::fall);
    auto falling = bus::wire_waves(window, bus::Pattern::b, Wave::fall);
    REQUIRE(falling[window.victim] == Wave::low);
    for (int k : window.neighbours(window.victim))
        REQUIRE(falling[k] == Wave::rise);
}

TEST_CASE("pattern c holds every other signal at its initial level")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto waves = bus::wire_waves(window, bus::Pattern::c, Wave::fall);
    for (size_t k = 0; k < waves.size(); ++k)
        REQUIRE(waves[k] == (static_cast<int>(k) == window.victim ? Wave::fall : Wave::high));
}

namespace {

// the report's words for what a wave does against the victim's edge
std::string wave_words(Wave wave, Wave edge)
{
    if (wave == edge)
        return "switching with it";
    if (wave == bus::opposite(edge))
        return "switching against the victim's edge";
    if (wave == bus::initial_level(edge))
        return "held at its initial level";
    return "held at its final level";
}

// the sentence that the waves the bus builder writes call for
std::string waves_meaning(const bus::Window& window, const std::vector<Wave>& waves, Wave edge)
{
    auto adjacent = window.neighbours(window.victim);
    std::set<std::string> near, far;
    for (size_t k = 0; k < waves.size(); ++k) {
        int index = static_cast<int>(k);
        if (index == window.victim)
            continue;
        bool is_adjacent = std::find(adjacent.begin(), adjacent.end(), index) != adjacent.end();
        (is_adjacent ? near : far).insert(wave_words(waves[k], edge));
    }
    REQUIRE(near.size() == 1);
    REQUIRE(far.size() == 1);
    std::string victim = waves[window.victim] == edge ? "the victim switching"
                                                      : "the victim " + wave_words(waves[window.victim], edge);
    if (*near.begin() == *far.begin())
        return victim + " and every other signal " + *far.begin();
    return victim + ", its two adjacent signals " + *near.begin() + " and every other signal " + *far.begin();
}

}  // namespace

TEST_CASE("the report's words for each pattern are what the bus builder writes")
{
    for (const char* layer : {"m4", "m6"})
        for (auto pattern : {bus::Pattern::a, bus::Pattern::b, bus::Pattern::c})
            for (Wave edge : {Wave::rise, Wave::fall}) {
                auto window = bus::make_window(bus::Geometry{}, layer);
                INFO(layer << " pattern " << bus::pattern_name(pattern) << " " << bus::wave_name(edge));
                CHECK(bus::pattern_meaning(pattern) ==
                      waves_meaning(window, bus::wire_waves(window, pattern, edge), edge));
            }
}

TEST_CASE("an inverting driver flips the input edge")
{
    REQUIRE(bus::input_wave(Wave::rise, false) == Wave::rise);
    REQUIRE(bus::input_wave(Wave::rise, true) == Wave::fall);
    REQUIRE(bus::input_wave(Wave::fall, true) == Wave::rise);
    REQUIRE(bus::input_wave(Wave::high, true) == Wave::low);
    REQUIRE(bus::input_wave(Wave::low, true) == Wave::high);
}

TEST_CASE("patterns and edges are read by name")
{
    REQUIRE(bus::parse_pattern("b") == bus::Pattern::b);
    REQUIRE_THROWS_AS(bus::parse_pattern("d"), Error);
    REQUIRE_THROWS_AS(bus::parse_edge("high"), Error);
}

namespace {

// the wave that a stimulus line of the deck drives, from its PWL or DC value
Wave stimulus_wave(const std::string& deck, const std::string& signal, double vdd)
{
    std::istringstream lines(deck);
    std::string prefix = "V" + signal + " in_" + signal + " 0 ";
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind(prefix, 0) != 0)
            continue;
        std::string value = line.substr(prefix.size());
        if (value.rfind("PWL(0 0 ", 0) == 0)
            return Wave::rise;
        if (value.rfind("PWL(", 0) == 0)
            return Wave::fall;
        return std::stod(value) > vdd / 2 ? Wave::high : Wave::low;
    }
    FAIL("no stimulus for " << signal);
    return Wave::low;
}

bus::CellUse fake_cell(const std::string& name, bool inverting)
{
    bus::CellUse cell;
    cell.netlist.name = name;
    cell.netlist.ports = {"VSS", "VDD", "A", "Y"};
    cell.netlist.text = ".subckt " + name + " VSS VDD A Y\nR1 A Y 1k\n.ends\n";
    cell.input = "A";
    cell.output = "Y";
    cell.inverting = inverting;
    return cell;
}

// a bus deck of fake cells at 0.70 V
haloop::spice::Deck fake_deck(const bus::BusPoint& point, bool driver_inverting = false,
                              bool receiver_inverting = false)
{
    bus::Supply supply;
    supply.header = ".temp 25";
    supply.vdd = 0.7;
    return bus::bus_deck(bus::Geometry{}, point, fake_cell("DRV", driver_inverting),
                         fake_cell("RCV", receiver_inverting), supply, bus::Thresholds{});
}

}  // namespace

TEST_CASE("an inverting driver gets the opposite input edge on every signal of every pattern")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    for (bool inverting : {true, false})
        for (auto pattern : {bus::Pattern::a, bus::Pattern::b, bus::Pattern::c})
            for (Wave edge : {Wave::rise, Wave::fall}) {
                bus::BusPoint point;
                point.pattern = pattern;
                point.edge = edge;
                point.length = 500;
                auto deck = fake_deck(point, inverting, false);
                auto waves = bus::wire_waves(window, pattern, edge);
                for (size_t k = 0; k < window.signals.size(); ++k) {
                    INFO(bus::pattern_name(pattern) << " " << bus::wave_name(edge) << " signal " << k);
                    Wave input = stimulus_wave(deck.text, bus::signal_name(window.signals[k]), 0.7);
                    REQUIRE(input == (inverting ? bus::opposite(waves[k]) : waves[k]));
                }
                if (pattern != bus::Pattern::b) {
                    // the delay starts on the input's own edge
                    std::string trig = std::string(edge == Wave::rise ? (inverting ? "fall" : "rise")
                                                                      : (inverting ? "rise" : "fall")) + "=1";
                    REQUIRE(deck.text.find(".meas tran delay trig v(in_" +
                                           bus::signal_name(window.signals[window.victim])) != std::string::npos);
                    auto line = deck.text.substr(deck.text.find(".meas tran delay"));
                    REQUIRE(line.substr(0, line.find('\n')).find(trig) != std::string::npos);
                }
            }
}

TEST_CASE("an RLC deck joins every pair of conductors at each inner position by a zero capacitor and an RC deck has none")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    size_t pairs = window.conductors.size() * (window.conductors.size() - 1) / 2;
    for (bool inductance : {false, true}) {
        bus::BusPoint point;
        point.pattern = bus::Pattern::b;
        point.length = 3000;
        point.inductance = inductance;
        auto deck = fake_deck(point);
        std::istringstream lines(deck.text);
        size_t zeros = 0, valued = 0;
        std::set<std::string> positions;
        for (std::string line; std::getline(lines, line);) {
            if (line.rfind("CZ", 0) != 0)
                continue;
            ++zeros;
            valued += line.substr(line.rfind(' ') + 1) != "0";
            positions.insert(line.substr(2, line.find('_') - 2));
        }
        // twelve sections at 3000 um, so eleven inner positions
        CHECK(zeros == (inductance ? 11 * pairs : 0));
        CHECK(positions.size() == (inductance ? 11u : 0u));
        CHECK(valued == 0);
    }
    CHECK(pairs == 1540);
}

TEST_CASE("stop time is the ramp and five Elmore delays of a long wire")
{
    bus::BusPoint point;
    point.length = 3000;
    point.driver_resistance = 50;
    point.load = 2;
    point.ramp = 80;

    // 20 + 80 + 5 x (50 x (1140 + 2) + 750 x 1140 / 2 + 750 x 2) x 1e-3 = 100 + 5 x 486.1 ps
    REQUIRE(bus::stop_time(bus::Geometry{}, point) == Catch::Approx(2530.5).epsilon(1e-9));
}

TEST_CASE("the path measure ends where the receiver's output crosses half of the supply")
{
    for (bool inverting : {false, true})
        for (auto pattern : {bus::Pattern::a, bus::Pattern::c})
            for (Wave edge : {Wave::rise, Wave::fall}) {
                bus::BusPoint point;
                point.pattern = pattern;
                point.edge = edge;
                point.length = 500;
                auto deck = fake_deck(point, false, inverting);
                auto at = deck.text.find(".meas tran path ");
                REQUIRE(at != std::string::npos);
                auto line = deck.text.substr(at, deck.text.find('\n', at) - at);
                INFO(line);
                auto target = line.find(" targ v(out_");
                REQUIRE(target != std::string::npos);
                auto value = line.find(" val=", target);
                REQUIRE(value != std::string::npos);
                REQUIRE(std::stod(line.substr(value + 5)) == Catch::Approx(0.35).epsilon(1e-12));
                auto output = (edge == Wave::rise) != inverting ? " rise=LAST" : " fall=LAST";
                REQUIRE(line.substr(line.find(' ', value + 1)) == output);
            }
}

TEST_CASE("a bus deck's .tran line leaves the largest step to ngspice, as the reports say")
{
    for (double step : {5.0, 1.0}) {
        bus::BusPoint point;
        point.length = 100;
        point.step = step;
        point.driver_resistance = 1000;
        auto deck = fake_deck(point);
        auto at = deck.text.find("\n.tran ");
        REQUIRE(at != std::string::npos);
        auto line = deck.text.substr(at + 1, deck.text.find('\n', at + 1) - at - 1);
        std::istringstream fields(line);
        std::vector<std::string> words{std::istream_iterator<std::string>(fields), {}};
        REQUIRE(words.size() == 3);
        CHECK(words[1] == fmt::format("{:g}p", step));
    }
    CHECK(bus::step_limit_sentence(5) == "ngspice steps by at most the smaller of the 5 ps step and a fiftieth of a "
                                         "run's window, so a run whose window is shorter than 250 ps steps more "
                                         "finely.");
}
