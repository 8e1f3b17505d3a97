#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "kit/function.hpp"

using namespace haloop;

TEST_CASE("side values of NAND2, AOI21 and XOR2")
{
    auto nand = kit::sensitise(kit::Function("!(A * B)"), "A");
    REQUIRE(nand.side == std::map<std::string, bool>{{"B", true}});
    REQUIRE(nand.inverting);

    auto aoi = kit::sensitise(kit::Function("(!((A1 * A2) + B))"), "A1");
    REQUIRE(aoi.side == std::map<std::string, bool>{{"A2", true}, {"B", false}});
    REQUIRE(aoi.inverting);

    auto xor2 = kit::sensitise(kit::Function("(A ^ B)"), "A");
    REQUIRE(xor2.side == std::map<std::string, bool>{{"B", false}});
    REQUIRE_FALSE(xor2.inverting);

    auto buffer = kit::sensitise(kit::Function("A"), "A");
    REQUIRE(buffer.side.empty());
    REQUIRE_FALSE(buffer.inverting);
}

TEST_CASE("Liberty's other spellings: juxtaposition, | and postfix '")
{
    kit::Function function("A B' | C");
    REQUIRE(function.evaluate({{"A", true}, {"B", false}, {"C", false}}));
    REQUIRE_FALSE(function.evaluate({{"A", true}, {"B", true}, {"C", false}}));
    REQUIRE(function.evaluate({{"A", false}, {"B", true}, {"C", true}}));
}

TEST_CASE("a function that can't be read is refused")
{
    REQUIRE_THROWS_AS(kit::Function("!(A * B"), Error);
    REQUIRE_THROWS_AS(kit::Function("A * * B"), Error);
    REQUIRE_THROWS_AS(kit::Function(""), Error);
    REQUIRE_THROWS_AS(kit::sensitise(kit::Function("A * B"), "C"), Error);
    // B alone never lets A through
    REQUIRE_THROWS_AS(kit::sensitise(kit::Function("A * 0"), "A"), Error);
}
