#include <filesystem>
#include <sstream>

#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "bench/bench.hpp"
#include "study/study.hpp"
#include "study/plan.hpp"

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

    // at each of three corners, 17 runs of nine grid points, rising and falling: one arc of each driver, two
    // of NAND2xp5, four conditional groups of XOR2xp5, and of AOI21xp5 one group from A1, one from A2, three
    // conditional ones from B and B's default group in its three side states
    REQUIRE(plan("ci-cells.toml").find("runs = 918\n") != std::string::npos);
}

TEST_CASE("plan refuses a corner of the made-up kit")
{
    auto study = study::read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    study.corners = {"nokit"};
    std::ostringstream out;
    REQUIRE_THROWS_AS(study::plan_study(study, study::BenchOptions{}, out), Error);
}

TEST_CASE("plan charges the noise sweep's bisection runs and prints its cost law")
{
    // the study names its convergence report from the project's root, as haloop runs there
    auto before = std::filesystem::current_path();
    std::filesystem::current_path(HALOOP_SOURCE_DIR);
    std::string text;
    try {
        text = plan("noise.toml");
    } catch (...) {
        std::filesystem::current_path(before);
        throw;
    }
    std::filesystem::current_path(before);
    REQUIRE(text.find("runs = 160\n") != std::string::npos);
    REQUIRE(text.find("bisection_runs_assumed = ") != std::string::npos);
    REQUIRE(text.find("empty_cache_estimate_minutes = ") != std::string::npos);
    REQUIRE(text.find("# RLC run: ") != std::string::npos);
}
