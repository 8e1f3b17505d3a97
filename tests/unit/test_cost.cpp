#include <cmath>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "spice/pool.hpp"
#include "study/cost.hpp"

using namespace haloop;
using namespace haloop::study;
using Catch::Approx;

namespace {

// runs that follow t = 20 (stop / 1 ns)^1.5 sections^0.5 (5 / step)^0.8 for RLC and t = 4 (stop / 1 ns)^0.7 for RC
std::string lawful_times(int workers = 3)
{
    std::string text = std::string(spice::run_time_header) + "\n";
    int index = 0;
    for (double stop : {500.0, 1200.0, 3000.0})
        for (int sections : {2, 4, 12})
            for (double step : {5.0, 1.0})
                for (int rlc : {0, 1}) {
                    double seconds = rlc ? 20 * std::pow(stop / 1000, 1.5) * std::pow(sections, 0.5) *
                                               std::pow(5 / step, 0.8)
                                         : 4 * std::pow(stop / 1000, 0.7);
                    text += "run" + std::to_string(index++) + "," + spice::number(seconds) + "," +
                            std::to_string(workers) + ",length_um=1000 sections=" + std::to_string(sections) +
                            " step_ps=" + spice::number(step) + " stop_ps=" + spice::number(stop) +
                            " rlc=" + std::to_string(rlc) + "\n";
                }
    return text;
}

}  // namespace

TEST_CASE("the pool's run time line reads back", "[cost]")
{
    spice::Deck deck;
    deck.name = "r_m6_1000_b_rlc_rise";
    deck.facts = {{"length_um", 1000}, {"sections", 4}, {"step_ps", 5}, {"stop_ps", 1234.5}, {"rlc", 1}};
    auto line = spice::run_time_line(deck, 22.123456, 3);
    CHECK(line == "r_m6_1000_b_rlc_rise,22.12,3,length_um=1000 sections=4 step_ps=5 stop_ps=1234.5 rlc=1");
    auto runs = read_run_times(std::string(spice::run_time_header) + "\n" + line + "\ncell,1.5,3,\n", "t");
    REQUIRE(runs.size() == 2);
    CHECK(runs[0].seconds == Approx(22.12));
    CHECK(runs[0].workers == 3);
    CHECK(runs[0].facts.at("stop_ps") == 1234.5);
    CHECK(runs[1].facts.empty());

    auto commented = read_run_times("# written by the pool\n" + std::string(spice::run_time_header) + "\n" + line +
                                    "\n", "t");
    CHECK(commented.size() == 1);
}

TEST_CASE("a garbled times file is refused", "[cost]")
{
    std::string header = std::string(spice::run_time_header) + "\n";
    CHECK_THROWS_AS(read_run_times("", "t"), Error);
    CHECK_THROWS_AS(read_run_times("# comment only\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times("a,1,2,\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,fast,2,\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,1.5s,2,\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,0,2,\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,1,0,\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,1,2\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,1,2,stop_ps\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + "a,1,2,stop_ps=x\n", "t"), Error);
    CHECK_THROWS_AS(read_run_times(header + ",1,2,\n", "t"), Error);
}

TEST_CASE("the cost law recovers the powers of lawful runs", "[cost]")
{
    auto law = fit_cost(read_run_times(lawful_times(), "t"));
    CHECK(law.workers == 3);
    CHECK(law.rlc.scale == Approx(20).epsilon(1e-4));
    CHECK(law.rlc.stop_power == Approx(1.5).epsilon(1e-4));
    CHECK(law.rlc.section_power == Approx(0.5).epsilon(1e-4));
    CHECK(law.rlc.step_power == Approx(0.8).epsilon(1e-4));
    CHECK(law.rlc.spread == Approx(1).epsilon(1e-4));
    CHECK(law.rc.stop_power == Approx(0.7).epsilon(1e-4));
    CHECK(std::abs(law.rc.section_power) < 1e-4);
    CHECK(law.rlc.runs == 18);
    // off the fitted points: 2000 ps, 8 sections and a 2 ps step
    CHECK(law.rlc.seconds(2000, 8, 2) == Approx(20 * std::pow(2, 1.5) * std::pow(8, 0.5) * std::pow(2.5, 0.8)));
}

TEST_CASE("a cost law that can't be fitted is refused", "[cost]")
{
    auto runs = read_run_times(lawful_times(), "t");
    std::vector<RunTime> few(runs.begin(), runs.begin() + 12);
    CHECK_THROWS_AS(fit_cost(few), Error);

    std::vector<RunTime> one_step;
    for (const auto& run : runs)
        if (run.facts.at("step_ps") == 5)
            one_step.push_back(run);
    CHECK_THROWS_AS(fit_cost(one_step), Error);

    // eight runs of each model fit, seven don't; every term varies in both sets
    std::vector<RunTime> eight, seven;
    for (const auto& model : {0.0, 1.0}) {
        int taken = 0;
        for (const auto& run : runs)
            if (run.facts.at("rlc") == model && taken < 8 &&
                (taken < 6 || run.facts.at("stop_ps") != 500)) {
                eight.push_back(run);
                if (taken < 7)
                    seven.push_back(run);
                ++taken;
            }
    }
    CHECK_NOTHROW(fit_cost(eight));
    CHECK_THROWS_AS(fit_cost(seven), Error);

    auto no_stop = runs;
    no_stop.back().facts["stop_ps"] = 0;
    CHECK_THROWS_AS(fit_cost(no_stop), Error);

    auto mixed = runs;
    mixed.back().workers = 6;
    CHECK_THROWS_AS(fit_cost(mixed), Error);
}

TEST_CASE("the makespan takes runs in order on the first free worker", "[cost]")
{
    CHECK(makespan({10, 1, 1, 1}, 2) == 10);
    CHECK(makespan({1, 1, 1, 10}, 2) == 11);
    CHECK(makespan({3, 3, 3}, 1) == 9);
    CHECK(makespan({}, 4) == 0);
    CHECK_THROWS_AS(makespan({1}, 0), Error);
}
