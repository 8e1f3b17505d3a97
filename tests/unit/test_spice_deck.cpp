#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cases.hpp"
#include "error.hpp"
#include "spice/deck.hpp"

using namespace haloop::spice;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("spice number gives the same text for equal input")
{
    CHECK(number(1.5e-12) == "1.5e-12");
    CHECK(number(0.1 + 0.2) == number(0.3));
    CHECK(number(3 * 0.1) == number(0.3));
    CHECK(number(1000.0) == "1000");
    CHECK(number(-0.0) == "0");
    CHECK(number(2.0 / 3.0, 3) == "0.667");
    CHECK_THROWS_AS(number(1.0 / 0.0), haloop::Error);
}

TEST_CASE("spice fill replaces every field")
{
    CHECK(fill("r1 a b {{r}}\nc1 b 0 {{ c }}\n", {{"r", "100"}, {"c", "1e-15"}}) == "r1 a b 100\nc1 b 0 1e-15\n");
}

TEST_CASE("spice fill refuses an unfilled field")
{
    CHECK_THROWS_WITH(fill("r1 a b {{r}}\nc1 b 0 {{c}}\n", {{"r", "100"}}), ContainsSubstring("c"));
    CHECK_THROWS_AS(fill("r1 a b {{r}}\n", {}), haloop::Error);
}

TEST_CASE("spice fill refuses an unused value")
{
    CHECK_THROWS_WITH(fill("r1 a b {{r}}\n", {{"r", "100"}, {"length", "5"}}), ContainsSubstring("length"));
}

TEST_CASE("spice template checks its title line and control block")
{
    CHECK_NOTHROW(check_template(read_case("spice/good.sp"), "good.sp"));
    CHECK_THROWS_WITH(check_template(read_case("spice/title_card.sp"), "title_card.sp"), ContainsSubstring("title"));
    CHECK_THROWS_WITH(check_template(read_case("spice/control_block.sp"), "control_block.sp"),
                      ContainsSubstring(".control"));
    CHECK_THROWS_AS(check_template("\nr1 a 0 1\n", "empty"), haloop::Error);
    CHECK_THROWS_AS(read_template("no_such_template.sp"), haloop::Error);
}
