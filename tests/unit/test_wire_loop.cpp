#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include "error.hpp"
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
