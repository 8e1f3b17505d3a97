#include <map>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "study/source.hpp"
#include "study/sweep.hpp"

using namespace haloop;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const study::Pair r_pair{"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"};

bus::BusPoint point(double length, bool inductance, bus::Wave edge)
{
    bus::BusPoint out;
    out.pair = "r";
    out.length = length;
    out.pattern = bus::Pattern::a;
    out.inductance = inductance;
    out.edge = edge;
    return out;
}

double stop_ps(const spice::Deck& deck)
{
    for (const auto& [name, value] : deck.facts)
        if (name == "stop_ps")
            return value;
    FAIL("the deck states no stop_ps");
    return 0;
}

// the part of the stop time that the driver's resistance sets: five times its share of the Elmore delay
double driver_share(double stop, double length)
{
    double capacitance = 0.38 * length + 2;
    double resistance = 0.25 * length;
    double wire = resistance * (capacitance - 2) / 2 + resistance * 2;
    return stop - bus::ramp_start - 80 - 5 * wire * 1e-3;
}

}  // namespace

TEST_CASE("the lowv window is sized from the drive at 0.50 V and tt's stays as it was", "[pdk]")
{
    auto tt = study::kit_source("tt", std::nullopt);
    auto lowv = study::kit_source("lowv", 0.50);
    for (double length : {100.0, 200.0}) {
        double at_tt = stop_ps(study::plan_pair(tt, r_pair, {point(length, false, bus::Wave::rise)}).decks.front());
        double at_lowv = stop_ps(study::plan_pair(lowv, r_pair, {point(length, false, bus::Wave::rise)}).decks.front());
        INFO(length);
        CHECK(at_lowv > at_tt);
        CHECK(driver_share(at_lowv, length) / driver_share(at_tt, length) == Approx(study::lowv_drive_ratio));
    }

    // the tt windows of the earlier decks, to the printed digit
    CHECK(stop_ps(study::plan_pair(tt, r_pair, {point(100, false, bus::Wave::rise)}).decks.front()) ==
          Approx(184.977).margin(5e-4));
    CHECK(stop_ps(study::plan_pair(tt, r_pair, {point(200, false, bus::Wave::rise)}).decks.front()) ==
          Approx(270.586).margin(5e-4));
}

TEST_CASE("the drive ratio is 1 at the kit's own supplies, the measured one at lowv, and refused below 0.50 V", "[pdk]")
{
    for (const char* name : {"tt", "ff", "ss"})
        CHECK(study::supply_drive_ratio(kit::corner(name)) == 1);
    CHECK(study::supply_drive_ratio(kit::corner("lowv", 0.50)) == Approx(1.788));
    CHECK(study::supply_drive_ratio(kit::corner("lowv", 0.60)) == Approx(1.788));
    CHECK_THROWS_WITH(study::supply_drive_ratio(kit::corner("lowv", 0.499)),
                      ContainsSubstring("sized from the drive measured at 0.50 V and above, and 0.499 V is lower"));

    auto low = study::kit_source("lowv", 0.45);
    CHECK_THROWS_AS(study::plan_pair(low, r_pair, {point(100, false, bus::Wave::rise)}), Error);
}

TEST_CASE("the lowv R pair at 100 and 200 um gives every measure of pattern a, both edges, RC and RLC", "[pdk]")
{
    auto lowv = study::kit_source("lowv", 0.50);
    std::vector<bus::BusPoint> points;
    for (double length : {100.0, 200.0})
        for (bool inductance : {false, true})
            for (auto edge : {bus::Wave::rise, bus::Wave::fall})
                points.push_back(point(length, inductance, edge));
    auto plan = study::plan_pair(lowv, r_pair, points);

    ScratchPool scratch("haloop_lowv_window");
    scratch.settings.osdi = study::osdi_library();
    auto results = spice::run_all(plan.decks, scratch.settings);
    REQUIRE(results.size() == points.size());
    for (size_t k = 0; k < results.size(); ++k) {
        INFO(points[k].name() << ": " << results[k].reason);
        REQUIRE(results[k].ok);
        for (const auto& name : bus::bus_measures(bus::Pattern::a))
            CHECK(results[k].measures.count(name) == 1);
        // the receiver's output crosses half the supply before the window ends
        double crossing = (bus::ramp_start + 40) + results[k].measures.at("path") * 1e12;
        CHECK(crossing < stop_ps(plan.decks[k]));
    }
}
