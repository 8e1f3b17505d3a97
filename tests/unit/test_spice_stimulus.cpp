#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <limits>

#include "error.hpp"
#include "spice/stimulus.hpp"

using namespace haloop;
using Catch::Matchers::ContainsSubstring;

namespace {

// every threshold differs, so a swapped edge or sense picks a wrong value
kit::Header thresholds()
{
    kit::Header header;
    header.input_threshold_rise = 50;
    header.input_threshold_fall = 40;
    header.output_threshold_rise = 60;
    header.output_threshold_fall = 45;
    header.slew_lower_rise = 10;
    header.slew_upper_rise = 90;
    header.slew_lower_fall = 20;
    header.slew_upper_fall = 80;
    return header;
}

const spice::CellEdge rise{20, 30, true, false, "delay", "slew", std::nullopt};
const spice::CellEdge fall{100, 40, false, true, "delay_fall", "slew_fall", 90.0};

}  // namespace

TEST_CASE("a cell stimulus rests on the rail that its first ramp leaves and takes each ramp in turn")
{
    CHECK(spice::cell_source({rise}, 0.7) == "Vin in 0 PWL(0 0 2e-11 0 5e-11 0.7)");
    CHECK(spice::cell_source({fall}, 0.7) == "Vin in 0 PWL(0 0.7 1e-10 0.7 1.4e-10 0)");
    CHECK(spice::cell_source({rise, fall}, 0.7) == "Vin in 0 PWL(0 0 2e-11 0 5e-11 0.7 1e-10 0.7 1.4e-10 0)");
}

TEST_CASE("a cell stimulus refuses no ramp, two ramps of one direction, and a ramp that starts before the last ends")
{
    CHECK_THROWS_WITH(spice::cell_source({}, 0.7), ContainsSubstring("at least one input ramp"));
    CHECK_THROWS_WITH(spice::cell_source({rise, rise}, 0.7),
                      "input ramp 2 of a cell stimulus must reverse the one before it and start after that one ends");

    auto touching = fall;
    touching.start = rise.start + rise.ramp;
    CHECK(spice::cell_source({rise, touching}, 0.7) == "Vin in 0 PWL(0 0 2e-11 0 5e-11 0.7 5e-11 0.7 9e-11 0)");
    auto overlapping = touching;
    overlapping.start -= 0.001;
    CHECK_THROWS_WITH(spice::cell_source({rise, overlapping}, 0.7), ContainsSubstring("input ramp 2"));

    auto garbled = rise;
    garbled.ramp = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_AS(spice::cell_source({garbled}, 0.7), Error);
}

TEST_CASE("edge measures take the thresholds of their own edges and the crossing they are given")
{
    // 50 % of 0.7 V on the rising input, 45 % on the falling output, and its slew from 80 % down to 20 %
    CHECK(spice::edge_measures(rise, spice::Crossing::last, thresholds(), 0.7) ==
          ".meas tran delay trig v(in) val=0.35 rise=1 targ v(out) val=0.315 fall=LAST\n"
          ".meas tran slew trig v(out) val=0.56 fall=LAST targ v(out) val=0.14 fall=LAST\n");

    // 40 % on the falling input, 60 % on the rising output, its slew from 10 % up to 90 %, each crossing after td
    CHECK(spice::edge_measures(fall, spice::Crossing::first, thresholds(), 0.7) ==
          ".meas tran delay_fall trig v(in) val=0.28 fall=1 td=9e-11 targ v(out) val=0.42 rise=1 td=9e-11\n"
          ".meas tran slew_fall trig v(out) val=0.07 rise=1 td=9e-11 targ v(out) val=0.63 rise=1 td=9e-11\n");
}

TEST_CASE("an input ramp is the table slew over the library's slew span, scaled by its slew derate")
{
    // 80 ps between 10 % and 90 % with a slew derate of 0.5: 80 * 0.5 / 0.8 = 50 ps rail to rail
    auto header = thresholds();
    header.slew_derate = 0.5;
    CHECK(spice::input_ramp(header, 80) == Catch::Approx(50).epsilon(1e-12));
}
