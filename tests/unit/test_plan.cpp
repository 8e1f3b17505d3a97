#include <sstream>

#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "study/bench.hpp"
#include "study/study.hpp"

using namespace haloop;

namespace {

std::string plan(const std::string& file)
{
    auto study = study::read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/" + file);
    std::ostringstream out;
    REQUIRE(study::plan_study(study, study::BenchOptions{}, out) == 0);
    return out.str();
}

}  // namespace

TEST_CASE("plan counts the runs of the default study and of the cells bench")
{
    auto text = plan("default.toml");
    REQUIRE(text.find("runs = 12\n") != std::string::npos);
    REQUIRE(text.find("cached = ") != std::string::npos);
    REQUIRE(text.find("estimate_minutes = ") != std::string::npos);

    // one arc of BUFx10 and two of NAND2xp5, each rising and falling at nine grid points
    REQUIRE(plan("ci-cells.toml").find("runs = 54\n") != std::string::npos);
}

TEST_CASE("plan refuses a corner of the made-up kit")
{
    auto study = study::read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    study.corners = {"nokit"};
    std::ostringstream out;
    REQUIRE_THROWS_AS(study::plan_study(study, study::BenchOptions{}, out), Error);
}
