#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>

#include "bus/window.hpp"
#include "error.hpp"
#include "scratch.hpp"
#include "wire/inductance.hpp"
#include "wire/loop.hpp"

using namespace haloop;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double length = 1000;
constexpr double omega = 2 * M_PI * wire::loop_frequency;

wire::Conductor bar(const std::string& name, double x, double resistance, const std::string& supply = "")
{
    wire::Conductor conductor;
    conductor.name = name;
    conductor.role = supply.empty() ? wire::Role::signal : wire::Role::ground;
    conductor.x = x;
    conductor.width = 0.3;
    conductor.thickness = 0.33;
    conductor.resistance = resistance;
    conductor.supply = supply;
    return conductor;
}

std::complex<double> self(const wire::Conductor& conductor)
{
    return {conductor.resistance * length, omega * wire::self_inductance(length, 0.3, 0.33)};
}

std::complex<double> mutual(double distance)
{
    return {0, omega * wire::mutual_inductance(length, distance)};
}

struct Bus {
    bus::Window window = bus::make_window(bus::Geometry{}, "m6");
    int victim = window.signals[window.victim].conductor;
    wire::Ladder ladder =
        wire::build_ladder(window.conductors, window.couplings, length, wire::letter_sections(length), true);

    std::vector<wire::LoopResult> compare(const wire::Ladder& written, const spice::PoolSettings& settings) const
    {
        return wire::compare_loop(window.conductors, written, length, victim, settings);
    }
};

}  // namespace

TEST_CASE("loop reduction matches the closed form of two and three conductors")
{
    auto signal = bar("s", 0, 0.25), other = bar("t", 0.6, 0.25), back = bar("g", 1.2, 0.02, "0");

    std::vector<wire::Conductor> pair = {signal, back};
    auto expected = self(signal) - mutual(1.2) * mutual(1.2) / self(back);
    auto alone = wire::loop_impedance(pair, length, 0, wire::Drive::victim_alone, wire::loop_frequency);
    CHECK(std::abs(alone - expected) <= 1e-12 * std::abs(expected));

    std::vector<wire::Conductor> three = {signal, other, back};
    expected = self(signal) + mutual(0.6) - mutual(1.2) * (mutual(1.2) + mutual(0.6)) / self(back);
    auto both = wire::loop_impedance(three, length, 0, wire::Drive::all_in_phase, wire::loop_frequency);
    CHECK(std::abs(both - expected) <= 1e-12 * std::abs(expected));
}

TEST_CASE("loop reduction refuses a case it cannot form")
{
    std::vector<wire::Conductor> pair = {bar("s", 0, 0.25), bar("g", 1.2, 0.02, "0")};
    auto alone = wire::Drive::victim_alone;
    CHECK_NOTHROW(wire::loop_impedance(pair, length, 0, alone, 1));
    CHECK_THROWS_AS(wire::loop_impedance(pair, length, 0, alone, 0), Error);
    CHECK_THROWS_AS(wire::loop_impedance(pair, length, 0, alone, NAN), Error);
    CHECK_THROWS_AS(wire::loop_impedance(pair, 0, 0, alone, 1), Error);
    CHECK_THROWS_AS(wire::loop_impedance(pair, length, 2, alone, 1), Error);
    CHECK_THROWS_AS(wire::loop_impedance(pair, length, -1, alone, 1), Error);
    CHECK_THROWS_WITH(wire::loop_impedance(pair, length, 1, alone, 1), ContainsSubstring("return"));
    CHECK_THROWS_WITH(wire::loop_impedance({pair[0]}, length, 0, alone, 1), ContainsSubstring("return"));
}

TEST_CASE("loop check holds at its tolerance and fails just past it")
{
    auto result = [](double error) { return wire::LoopResult{wire::Drive::all_in_phase, 1, 1, error}; };
    CHECK_NOTHROW(wire::check_loop({result(1.999), result(-1.999)}));
    CHECK_THROWS_WITH(wire::check_loop({result(0), result(2.001)}), ContainsSubstring("all_in_phase"));
    CHECK_THROWS_AS(wire::check_loop({result(-2.001)}), Error);
    CHECK_THROWS_AS(wire::check_loop({result(NAN)}), Error);
    CHECK_THROWS_AS(wire::check_loop({}), Error);
}

TEST_CASE("loop deck holds the ladder's series elements and no capacitor")
{
    Bus bus;
    auto deck = wire::loop_deck(bus.window.conductors, bus.ladder, bus.victim, wire::Drive::victim_alone,
                                wire::loop_frequency);
    CHECK_THAT(deck.text, ContainsSubstring("\nR" + std::to_string(bus.victim) + "_0 m6_7_0 m6_7_0m "));
    CHECK_THAT(deck.text, ContainsSubstring("\nK0_0_1 L0_0 L1_0 "));
    CHECK_THAT(deck.text, ContainsSubstring("\nIdrive" + std::to_string(bus.victim) + " 0 m6_7_0 dc 0 ac 1\n"));
    CHECK(deck.text.find("\nC") == std::string::npos);
    CHECK(deck.text.find("Idrive" + std::to_string(bus.victim + 1)) == std::string::npos);
    CHECK_THROWS_AS(wire::loop_deck(bus.window.conductors,
                                    wire::build_ladder(bus.window.conductors, bus.window.couplings, length, 4, false),
                                    bus.victim, wire::Drive::victim_alone, wire::loop_frequency),
                    Error);
}

TEST_CASE("loop inductance of the ngspice AC run matches the reduction at 1000 um")
{
    ScratchPool folder("haloop_loop");
    Bus bus;
    auto results = bus.compare(bus.ladder, folder.settings);
    REQUIRE(results.size() == 2);
    for (const auto& result : results) {
        INFO(wire::drive_name(result.drive) << ": " << result.ac << " H against " << result.reference << " H");
        CHECK(std::abs(result.error) <= wire::loop_tolerance);
        CHECK(result.reference > 0);
    }
    CHECK_NOTHROW(wire::check_loop(results));
}

TEST_CASE("loop check fails on a negated victim row and on doubled inductors")
{
    ScratchPool folder("haloop_loop");
    Bus bus;

    // the victim alone is unchanged, the sign enters its loop impedance twice
    auto negated = bus.ladder;
    for (auto& element : negated.elements)
        if (element.kind == wire::Element::mutual && (element.conductor == bus.victim || element.other == bus.victim))
            element.value = -element.value;
    auto results = bus.compare(negated, folder.settings);
    CHECK(std::abs(results[0].error) <= wire::loop_tolerance);
    CHECK(std::abs(results[1].error) > wire::loop_tolerance);
    CHECK_THROWS_WITH(wire::check_loop(results), ContainsSubstring("all_in_phase"));

    auto doubled = bus.ladder;
    for (auto& element : doubled.elements)
        if (element.kind == wire::Element::inductor)
            element.value *= 2;
    results = bus.compare(doubled, folder.settings);
    CHECK(std::abs(results[0].error) > wire::loop_tolerance);
    CHECK(std::abs(results[1].error) > wire::loop_tolerance);
    CHECK_THROWS_AS(wire::check_loop(results), Error);
}

TEST_CASE("loop run without its measure or its frequency fails")
{
    ScratchPool folder("haloop_loop");
    Bus bus;
    auto deck = wire::loop_deck(bus.window.conductors, bus.ladder, bus.victim, wire::Drive::victim_alone,
                                wire::loop_frequency);

    auto unmeasured = deck;
    auto line = unmeasured.text.find(".meas ac reactance");
    REQUIRE(line != std::string::npos);
    unmeasured.text.erase(line, unmeasured.text.find('\n', line) + 1 - line);

    auto elsewhere = deck;
    auto sweep = elsewhere.text.find(".ac lin 3 ");
    REQUIRE(sweep != std::string::npos);
    elsewhere.text.replace(sweep, elsewhere.text.find('\n', sweep) - sweep, ".ac lin 3 1e+10 2e+10");

    auto runs = spice::run_all({unmeasured, elsewhere}, folder.settings);
    CHECK_THROWS_WITH(wire::loop_inductance(runs[0], wire::loop_frequency), ContainsSubstring("reactance"));
    CHECK_THROWS_WITH(wire::loop_inductance(runs[1], wire::loop_frequency), ContainsSubstring("measure resistance failed"));

    spice::Result empty;
    empty.ok = true;
    CHECK_THROWS_AS(wire::loop_inductance(empty, wire::loop_frequency), Error);
}
