#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cases.hpp"
#include "error.hpp"
#include "spice/measure.hpp"

using namespace haloop::spice;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string good =
    "  Measurements for Transient Analysis\n\n"
    "delay               =  5.822985e-11 targ=  1.182298e-10 trig=  6.000000e-11\n"
    "vmax                =  7.000000e-01 at=  1.200000e-10\n"
    "slew = 3.4e-01 from= 1.0e-10 to= 4.4e-10\n";

}  // namespace

TEST_CASE("spice parse_measures reads result lines")
{
    const auto values = parse_measures(good, {"DELAY", "vmax", "slew"});
    CHECK(values.at("DELAY") == 5.822985e-11);
    CHECK(values.at("vmax") == 7e-1);
    CHECK(values.at("slew") == 3.4e-1);

    std::vector<std::string> lines;
    parse_measures(good, {"delay"}, lines);
    REQUIRE(lines.size() == 1);
    CHECK_THAT(lines.front(), ContainsSubstring("5.822985e-11"));
}

TEST_CASE("spice parse_measures refuses a missing measure")
{
    CHECK_THROWS_WITH(parse_measures(good, {"delay", "glitch"}), ContainsSubstring("glitch"));
}

TEST_CASE("spice parse_measures refuses a garbled value")
{
    CHECK_THROWS_WITH(parse_measures("delay = 5.8x-11\n", {"delay"}), ContainsSubstring("delay"));
    CHECK_THROWS_AS(parse_measures("delay = nan\n", {"delay"}), haloop::Error);
    CHECK_THROWS_AS(parse_measures("delay = inf\n", {"delay"}), haloop::Error);
    CHECK_THROWS_AS(parse_measures("delay =\n", {"delay"}), haloop::Error);
}

TEST_CASE("spice parse_measures refuses a measure printed twice with different values")
{
    CHECK_THROWS_WITH(parse_measures(good + "delay = 5.9e-11\n", {"delay"}), ContainsSubstring("twice"));
    CHECK(parse_measures(good + "delay = 5.822985e-11\n", {"delay"}).at("delay") == 5.822985e-11);
}

TEST_CASE("spice parse_measures refuses a failed measure")
{
    const auto log = read_case("spice/failed_measure.log");
    CHECK(parse_measures(log, {"delay", "vmax"}).at("delay") == 6.931439e-10);
    CHECK_THROWS_WITH(parse_measures(log, {"delay", "bad"}), ContainsSubstring("bad"));
    CHECK_THROWS_WITH(parse_measures(log, {"S"}), ContainsSubstring("S failed"));
    CHECK_THROWS_WITH(parse_measures("meas tran rise trig v(a) val=0.1 rise=1 targ v(a) val=0.9 rise=1 failed!\n",
                                     {"rise"}),
                      ContainsSubstring("rise failed"));
}

TEST_CASE("spice error_lines catches a timestep too small")
{
    const auto errors = error_lines(read_case("spice/timestep.log"));
    bool timestep = false;
    for (const auto& line : errors) {
        timestep = timestep || line.find("Timestep too small") != std::string::npos;
    }
    CHECK(timestep);
    CHECK(error_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n").size() == 1);
}

TEST_CASE("spice error_lines leaves failed measures to parse_measures")
{
    CHECK(error_lines(read_case("spice/failed_measure.log")).empty());
    CHECK(error_lines(good).empty());
    CHECK(error_lines("Error: Could not find include file /x/model.pm\n").size() == 1);
    CHECK(error_lines("Too few parameters for subcircuit type \"buf\"\n").size() == 1);
}

TEST_CASE("spice parse_measures reads a value with a leading plus and refuses a bare sign")
{
    CHECK(parse_measures("delay = +1.5e-10\n", {"delay"}).at("delay") == 1.5e-10);
    CHECK(parse_measures("delay = +5.822985e-11 targ= 1.182298e-10\n", {"delay"}).at("delay") == 5.822985e-11);
    CHECK_THROWS_WITH(parse_measures("delay = +\n", {"delay"}), ContainsSubstring("no valid value"));
    CHECK_THROWS_AS(parse_measures("delay = ++1.5e-10\n", {"delay"}), haloop::Error);
    CHECK_THROWS_AS(parse_measures("delay = +-1.5e-10\n", {"delay"}), haloop::Error);
}
