#include <cmath>
#include <filesystem>
#include <regex>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "bench/checks.hpp"

using namespace haloop;
using Catch::Approx;

namespace {

constexpr double vdd = 0.7;

spice::Result run(ScratchPool& pool, const spice::Deck& deck)
{
    auto results = spice::run_all({deck}, pool.settings);
    REQUIRE(results.size() == 1);
    INFO(results.front().reason);
    REQUIRE(results.front().ok);
    return results.front();
}

double error_pct(double value, double reference)
{
    return (value - reference) / reference * 100;
}

}  // namespace

TEST_CASE("the RC delay formula from its three terms")
{
    // 200 ohm driver, 250 ohm and 240 fF of wire, 20 fF load
    REQUIRE(study::rc_delay_formula(200, 250, 240, 20) == Approx(0.69 * 200 * 260e-3 + 0.38 * 250 * 240e-3 +
                                                                  0.69 * 250 * 20e-3));
    REQUIRE(study::rc_delay_formula(0, 250, 240, 0) == Approx(22.8));
}

TEST_CASE("the victim's wire and its charge-sharing glitch")
{
    study::CheckCase check;
    auto wire = study::victim_wire(bus::Geometry{}, check);
    REQUIRE(wire.resistance == Approx(250));
    REQUIRE(wire.ground == Approx(100));
    REQUIRE(wire.coupling == Approx(140));
    REQUIRE(study::charge_sharing_glitch(wire, 1, 0.7) == Approx(700 * 140.0 / 241));
}

TEST_CASE("each check holds at its bound and misses just past it, or when its figure is missing")
{
    study::Figures inside{{"loop_alone_error_pct", 2}, {"loop_in_phase_error_pct", 2}, {"rc_delay_error_pct", 5},
                          {"rc_glitch_error_pct", 10}};
    REQUIRE(study::check_misses(inside).empty());
    for (size_t k = 0; k < inside.size(); ++k) {
        auto past = inside;
        past[k].second *= 1.001;
        auto misses = study::check_misses(past);
        REQUIRE(misses.size() == 1);
        REQUIRE(misses.front().find(inside[k].first) == 0);

        auto missing = inside;
        missing.erase(missing.begin() + k);
        REQUIRE(study::check_misses(missing).size() == 1);

        auto garbled = inside;
        garbled[k].second = std::nan("");
        REQUIRE(study::check_misses(garbled).size() == 1);
    }
}

TEST_CASE("the RC ladder driven by a resistor meets the formula, and a factor of 2 in R or C misses it")
{
    ScratchPool pool("haloop_checks");
    study::CheckCase check;
    bus::Geometry geometry;
    auto wire = study::victim_wire(geometry, check);
    double formula = study::rc_delay_formula(check.driver, wire.resistance, wire.ground + wire.coupling, check.load);

    double delay = run(pool, study::rc_delay_deck(geometry, check, vdd)).measures.at("delay") * 1e12;
    INFO("RC delay " << delay << " ps against " << formula << " ps, " << error_pct(delay, formula) << " %");
    REQUIRE(std::abs(error_pct(delay, formula)) <= study::rc_delay_tolerance);

    auto doubled = geometry;
    doubled.resistance *= 2;
    delay = run(pool, study::rc_delay_deck(doubled, check, vdd)).measures.at("delay") * 1e12;
    INFO("with R doubled " << error_pct(delay, formula) << " %");
    REQUIRE(std::abs(error_pct(delay, formula)) > study::rc_delay_tolerance);

    doubled = geometry;
    doubled.ground_capacitance *= 2;
    doubled.coupling_capacitance *= 2;
    delay = run(pool, study::rc_delay_deck(doubled, check, vdd)).measures.at("delay") * 1e12;
    INFO("with C doubled " << error_pct(delay, formula) << " %");
    REQUIRE(std::abs(error_pct(delay, formula)) > study::rc_delay_tolerance);
}

TEST_CASE("the pattern b glitch of linear drivers meets charge sharing, and a factor of 2 or a swapped aggressor misses it")
{
    ScratchPool pool("haloop_checks");
    study::CheckCase check;
    bus::Geometry geometry;
    double estimate = study::charge_sharing_glitch(study::victim_wire(geometry, check), check.pin, vdd);

    auto deck = study::rc_glitch_deck(geometry, check, vdd);
    double glitch = study::falling_glitch(run(pool, deck), vdd);
    INFO("RC glitch " << glitch << " mV against " << estimate << " mV, " << error_pct(glitch, estimate) << " %");
    REQUIRE(std::abs(error_pct(glitch, estimate)) <= study::rc_glitch_tolerance);

    auto doubled = geometry;
    doubled.coupling_capacitance *= 2;
    glitch = study::falling_glitch(run(pool, study::rc_glitch_deck(doubled, check, vdd)), vdd);
    INFO("with coupling doubled " << error_pct(glitch, estimate) << " %");
    REQUIRE(std::abs(error_pct(glitch, estimate)) > study::rc_glitch_tolerance);

    // both adjacent aggressors rise with the victim held high, as a swapped edge would write them
    auto swapped = deck;
    std::regex falling(R"((Vm6_(6|8) in_m6_\2 0) PWL\(0 ([0-9.e+-]+) ([0-9.e+-]+) \3 ([0-9.e+-]+) 0\))");
    swapped.text = std::regex_replace(deck.text, falling, "$1 PWL(0 0 $4 0 $5 $3)");
    REQUIRE(swapped.text != deck.text);
    glitch = study::falling_glitch(run(pool, swapped), vdd);
    INFO("with the aggressors swapped " << error_pct(glitch, estimate) << " %");
    REQUIRE(std::abs(error_pct(glitch, estimate)) > study::rc_glitch_tolerance);
}
