#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "kit/corner.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using haloop::kit::corner;

TEST_CASE("kit corner table", "[kit]") {
    auto tt = corner("tt");
    CHECK(tt.process == "TT");
    CHECK(tt.vdd == 0.70);
    CHECK(tt.temp == 25);

    auto ff = corner("ff");
    CHECK(ff.process == "FF");
    CHECK(ff.vdd == 0.77);
    CHECK(ff.temp == 0);

    auto ss = corner("ss");
    CHECK(ss.process == "SS");
    CHECK(ss.vdd == 0.63);
    CHECK(ss.temp == 100);

    CHECK(corner("tt", 0.70).vdd == 0.70);
}

TEST_CASE("kit lowv takes the TT header and the study's supply", "[kit]") {
    auto lowv = corner("lowv", 0.50);
    CHECK(lowv.name == "lowv");
    CHECK(lowv.process == "TT");
    CHECK(lowv.vdd == 0.50);
    CHECK(lowv.temp == 25);

    REQUIRE_THROWS_MATCHES(corner("lowv"), haloop::Error, MessageMatches(ContainsSubstring("supply")));
    REQUIRE_THROWS_AS(corner("lowv", -0.5), haloop::Error);
}

TEST_CASE("kit a corner refuses an unknown name and a foreign supply", "[kit]") {
    REQUIRE_THROWS_MATCHES(corner("nokit"), haloop::Error, MessageMatches(ContainsSubstring("nokit")));
    REQUIRE_THROWS_AS(corner("TT"), haloop::Error);
    REQUIRE_THROWS_MATCHES(corner("ss", 0.70), haloop::Error, MessageMatches(ContainsSubstring("ss")));
}
