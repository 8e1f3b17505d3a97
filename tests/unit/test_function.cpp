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

TEST_CASE("a timing group's when condition picks its side values")
{
    kit::Function aoi("(!A1 * !B) + (!A2 * !B)");
    kit::Function only_a1("(A1 * !A2)");
    auto conditioned = kit::sensitise(aoi, "B", &only_a1);
    REQUIRE(conditioned.side == std::map<std::string, bool>{{"A1", true}, {"A2", false}});
    REQUIRE(conditioned.inverting);

    // with no condition every state that lets B through, in counting order
    auto every = kit::sensitisations(aoi, "B");
    REQUIRE(every.size() == 3);
    REQUIRE(every[0].side == std::map<std::string, bool>{{"A1", false}, {"A2", false}});
    REQUIRE(every[1].side == std::map<std::string, bool>{{"A1", false}, {"A2", true}});
    REQUIRE(every[2].side == std::map<std::string, bool>{{"A1", true}, {"A2", false}});

    kit::Function xor2("(A * !B) + (!A * B)");
    kit::Function high("B"), low("!B");
    REQUIRE(kit::sensitise(xor2, "A", &high).inverting);
    REQUIRE_FALSE(kit::sensitise(xor2, "A", &low).inverting);
    REQUIRE(kit::sensitisations(xor2, "A").size() == 2);
}

TEST_CASE("a when condition that can't hold, or names a pin it shouldn't, is refused")
{
    kit::Function nand("!(A * B)");
    kit::Function blocking("!B"), switching("A"), foreign("C");
    REQUIRE_THROWS_AS(kit::sensitise(nand, "A", &blocking), Error);
    REQUIRE_THROWS_AS(kit::sensitise(nand, "A", &switching), Error);
    REQUIRE_THROWS_AS(kit::sensitise(nand, "A", &foreign), Error);
}
