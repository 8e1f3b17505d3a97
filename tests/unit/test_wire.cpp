#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "bus/window.hpp"
#include "error.hpp"
#include "wire/inductance.hpp"
#include "wire/ladder.hpp"

using namespace haloop;

TEST_CASE("self inductance matches the letter's example")
{
    // 1000 um bar, 1 um by 1 um: about 1.5 nH in the letter, 1.48 nH by the formula
    double value = wire::self_inductance(1000, 1, 1);
    REQUIRE(value == Catch::Approx(1.48e-9).epsilon(0.005));
}

TEST_CASE("mutual inductance is positive only below its length limit")
{
    double d = 10;
    double limit = wire::shortest_length(d);
    REQUIRE(wire::mutual_inductance(limit * 1.001, d) > 0);
    REQUIRE(wire::mutual_inductance(limit * 0.999, d) < 0);
}

TEST_CASE("letter section count")
{
    REQUIRE(wire::letter_sections(100) == 2);
    REQUIRE(wire::letter_sections(500) == 2);
    REQUIRE(wire::letter_sections(501) == 3);
    REQUIRE(wire::letter_sections(1500) == 6);
}

TEST_CASE("window lengths are refused outside the legal range")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    double limit = wire::shortest_length(window.conductors);
    REQUIRE(limit > 15);
    REQUIRE(limit < 30);
    REQUIRE_THROWS_AS(wire::build_ladder(window.conductors, window.couplings, limit * 0.999, 2, true), Error);
    REQUIRE_NOTHROW(wire::build_ladder(window.conductors, window.couplings, limit * 1.001, 2, true));
    REQUIRE_NOTHROW(wire::build_ladder(window.conductors, window.couplings, wire::longest_length, 20, false));
    REQUIRE_THROWS_AS(wire::build_ladder(window.conductors, window.couplings, wire::longest_length + 1, 20, false),
                      Error);
    try {
        wire::build_ladder(window.conductors, window.couplings, 10, 2, true);
        FAIL("a 10 um ladder was accepted");
    } catch (const Error& error) {
        REQUIRE(std::string(error.what()).find("shortest legal length") != std::string::npos);
    }
}

TEST_CASE("the shortest legal length takes the widest pair when that pair holds the first conductor")
{
    auto bar = [](const char* name, double x, double y) {
        wire::Conductor conductor;
        conductor.name = name;
        conductor.x = x;
        conductor.y = y;
        conductor.width = 0.3;
        conductor.thickness = 0.33;
        conductor.resistance = 0.25;
        return conductor;
    };

    // pairs 3 um, 10 um and 8.54 um apart, the widest being the first and the third
    std::vector<wire::Conductor> conductors = {bar("a", 0, 0), bar("b", 3, 0), bar("c", 6, 8)};

    // hand value e d / 2 with d = 10 um: 2.718281828459045 x 10 / 2
    double limit = wire::shortest_length(conductors);
    REQUIRE(limit == Catch::Approx(13.591409142295225).epsilon(1e-9));

    REQUIRE_THROWS_AS(wire::build_ladder(conductors, {}, 13.591409142295225 * 0.999, 2, false), Error);
    REQUIRE_NOTHROW(wire::build_ladder(conductors, {}, 13.591409142295225 * 1.001, 2, true));
}

namespace {

wire::Ladder window_ladder(double length = 1000, int sections = 4)
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    return wire::build_ladder(window.conductors, window.couplings, length, sections, true);
}

}  // namespace

TEST_CASE("the written section matrix is positive definite")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto ladder = window_ladder();
    auto matrix = wire::section_matrix(ladder, static_cast<int>(window.conductors.size()), 0);
    REQUIRE(matrix.rows() == 56);
    REQUIRE(matrix(0, 1) > 0);
    REQUIRE(matrix(0, 1) == Catch::Approx(matrix(1, 0)));
    REQUIRE_NOTHROW(wire::check_matrix(matrix, window.conductors));
}

TEST_CASE("every mutual negated is refused, one conductor's row and column negated is accepted")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    int count = static_cast<int>(window.conductors.size());

    auto all = window_ladder();
    for (auto& element : all.elements)
        if (element.kind == wire::Element::mutual)
            element.value = -element.value;
    auto refused = wire::section_matrix(all, count, 0);
    REQUIRE_THROWS_AS(wire::check_matrix(refused, window.conductors), Error);
    try {
        wire::check_matrix(refused, window.conductors);
    } catch (const Error& error) {
        REQUIRE(std::string(error.what()).find("least eigenvalue") != std::string::npos);
    }

    auto one = window_ladder();
    int victim = window.signals[window.victim].conductor;
    for (auto& element : one.elements)
        if (element.kind == wire::Element::mutual && (element.conductor == victim || element.other == victim))
            element.value = -element.value;
    auto accepted = wire::section_matrix(one, count, 0);
    REQUIRE(accepted(victim, victim + 1) < 0);
    REQUIRE_NOTHROW(wire::check_matrix(accepted, window.conductors));
}

TEST_CASE("inductance is split evenly over the sections")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    int count = static_cast<int>(window.conductors.size());
    auto four = wire::section_matrix(window_ladder(1000, 4), count, 0);
    auto eight = wire::section_matrix(window_ladder(1000, 8), count, 3);
    REQUIRE(four(10, 10) == Catch::Approx(2 * eight(10, 10)).epsilon(1e-5));
    REQUIRE(four(10, 11) == Catch::Approx(2 * eight(10, 11)).epsilon(1e-5));
    double whole = wire::self_inductance(1000, 0.3, 0.33);
    REQUIRE(four(10, 10) * 4 == Catch::Approx(whole).epsilon(1e-5));
}

TEST_CASE("capacitance of a ladder sums to the wire's")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto ladder = wire::build_ladder(window.conductors, window.couplings, 1000, 4, false);
    int victim = window.signals[window.victim].conductor;
    double ground = 0, coupling = 0;
    for (const auto& element : ladder.elements) {
        if (element.kind != wire::Element::capacitor)
            continue;
        if (element.name.rfind("CG", 0) == 0 && element.conductor == victim)
            ground += element.value;
        if (element.name.rfind("CC", 0) == 0 && (element.conductor == victim || element.other == victim))
            coupling += element.value;
    }
    REQUIRE(ground == Catch::Approx(100e-15).epsilon(1e-5));
    REQUIRE(coupling == Catch::Approx(140e-15).epsilon(1e-5));
}
