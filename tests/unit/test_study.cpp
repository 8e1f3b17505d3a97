#include <filesystem>
#include <fstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "study/cells.hpp"
#include "study/reference.hpp"
#include "study/setup.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

using namespace haloop;
using Catch::Approx;

namespace {

std::filesystem::path scratch(const std::string& name, const std::string& text)
{
    return scratch_file("haloop-test-study", name, text);
}

spice::Result result(std::map<std::string, double> measures, bool ok = true)
{
    spice::Result out;
    out.ok = ok;
    out.reason = ok ? "" : "ngspice exited with status 1";
    out.measures = std::move(measures);
    return out;
}

study::CellPoint cell_point(const std::string& cell, bool rise, int i, double delay, double slew)
{
    study::CellPoint point;
    point.cell = cell;
    point.pin = "A";
    point.output = "Y";
    point.rise = rise;
    point.slew_index = i;
    point.table_delay = delay;
    point.table_slew = slew;
    return point;
}

}  // namespace

TEST_CASE("study files refuse unknown keys and values out of range")
{
    const std::string bus = "[bus]\npairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]]\nlayers = [\"m6\"]\n"
                            "patterns = [\"a\"]\nmodels = [\"rc\"]\nedges = [\"rise\"]\n";
    auto good = study::read_study(scratch("good.toml", "corners = [\"tt\"]\n" + bus + "lengths_um = [1000]\n"));
    REQUIRE(good.bus->lengths == std::vector<double>{1000});
    REQUIRE(good.bus->ramp_2080 == 48);

    REQUIRE_THROWS_AS(study::read_study(scratch("key.toml", "corners = [\"tt\"]\ncolour = 1\n" + bus +
                                                              "lengths_um = [1000]\n")),
                      Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("long.toml", "corners = [\"tt\"]\n" + bus + "lengths_um = [5001]\n")),
                      Error);
    REQUIRE_NOTHROW(study::read_study(scratch("edge.toml", "corners = [\"tt\"]\n" + bus + "lengths_um = [5000]\n")));
    REQUIRE_THROWS_AS(study::read_study(scratch("layer.toml", "corners = [\"tt\"]\n" + bus +
                                                                "lengths_um = [1000]\nramp_2080_ps = 0\n")),
                      Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("garbled.toml", "corners = [\"tt\"\n")), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("empty.toml", "corners = [\"tt\"]\n")), Error);
}

TEST_CASE("signoff's header gives model card, temperature and supply")
{
    auto supply = study::read_header("* tt\n.include /kit/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n");
    REQUIRE(supply.vdd == Approx(0.7));
    REQUIRE(supply.loads.size() == 1);
    REQUIRE(supply.loads[0] == "/kit/7nm_TT.pm");
    REQUIRE(supply.header.find(".option seed=1") != std::string::npos);
    REQUIRE_THROWS_AS(study::read_header(".include /kit/7nm_TT.pm\n.temp 25\n"), Error);
    REQUIRE_THROWS_AS(study::read_header(".include /kit/7nm_TT.pm\n.param vdd=0.7\n"), Error);
    REQUIRE_THROWS_AS(study::read_header(".temp 25\n.param vdd=0.7\n"), Error);
    REQUIRE_THROWS_AS(study::read_header(".include /kit/7nm_TT.pm\n.temp 25\n.param vdd=zero\n"), Error);
}

TEST_CASE("glitch is the larger excursion from the held rail, in both directions")
{
    bus::BusPoint point;
    point.pattern = bus::Pattern::b;
    point.edge = bus::Wave::rise;  // victim held high, output of an inverting receiver low

    auto down = study::point_figures(point, result({{"far_min", 0.5}, {"far_max", 0.72}, {"out_min", -0.01},
                                                    {"out_max", 0.002}}), 0.7, true);
    REQUIRE(down[0].second == Approx(200));
    REQUIRE(down[1].second == Approx(10));

    auto up = study::point_figures(point, result({{"far_min", 0.68}, {"far_max", 0.75}, {"out_min", -0.002},
                                                  {"out_max", 0.03}}), 0.7, true);
    REQUIRE(up[0].second == Approx(50));
    REQUIRE(up[1].second == Approx(30));

    point.edge = bus::Wave::fall;  // victim held low, output high
    auto low = study::point_figures(point, result({{"far_min", -0.01}, {"far_max", 0.12}, {"out_min", 0.69},
                                                   {"out_max", 0.7}}), 0.7, true);
    REQUIRE(low[0].second == Approx(120));
    REQUIRE(low[1].second == Approx(10));

    REQUIRE_THROWS(study::point_figures(point, result({{"far_min", 0.1}}), 0.7, true));
}

TEST_CASE("pushout and noise ratio take RLC against RC")
{
    study::BusPlan plan;
    plan.vdd = 0.7;
    for (bool inductance : {false, true})
        for (auto pattern : {bus::Pattern::a, bus::Pattern::b}) {
            bus::BusPoint point;
            point.pattern = pattern;
            point.inductance = inductance;
            plan.points.push_back(point);
            plan.receiver_inverting.push_back(true);
        }
    auto a = [](double delay) {
        return result({{"delay", delay}, {"path", 2 * delay}, {"slew2080", 1e-10}, {"slew1090", 1.5e-10}});
    };
    auto b = [](double least) { return result({{"far_min", least}, {"far_max", 0.7}, {"out_min", 0}, {"out_max", 0.001}}); };

    auto outcome = study::bus_outcome(plan, {a(250e-12), b(0.55), a(252e-12), b(0.5)});
    REQUIRE(outcome.failures.empty());
    REQUIRE(study::figure(outcome.figures, "m6_1000_rise_pushout_ps") == Approx(2));
    REQUIRE(study::figure(outcome.figures, "m6_1000_rise_noise_ratio") == Approx(200.0 / 150));

    // a faster RLC run gives a negative pushout, not its magnitude
    auto faster = study::bus_outcome(plan, {a(252e-12), b(0.5), a(250e-12), b(0.55)});
    REQUIRE(study::figure(faster.figures, "m6_1000_rise_pushout_ps") == Approx(-2));
    REQUIRE(study::figure(faster.figures, "m6_1000_rise_noise_ratio") == Approx(150.0 / 200));

    auto failed = study::bus_outcome(plan, {a(250e-12), b(0.55), result({}, false), b(0.5)});
    REQUIRE(failed.failures.size() == 1);
    REQUIRE_THROWS_AS(study::figure(failed.figures, "m6_1000_rise_pushout_ps"), Error);

    REQUIRE_THROWS_AS(study::bus_outcome(plan, {a(250e-12), b(0.7), a(252e-12), b(0.5)}), Error);
}

TEST_CASE("cell summary takes the greatest group median and the worst point")
{
    study::CellPlan plan;
    // group A rise: errors 10, 20, 30 % on delay; group A fall: 1, 2, 40 %
    std::vector<std::pair<bool, double>> rows = {{true, 110}, {true, 120}, {true, 130}, {false, 101}, {false, 102},
                                                 {false, 140}};
    std::vector<spice::Result> results;
    int index = 0;
    for (auto [rise, delay] : rows) {
        plan.points.push_back(cell_point("INV", rise, index++, 100, 50));
        results.push_back(result({{"delay", delay * 1e-12}, {"slew", 50e-12}}));
    }
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.worst_median.median == Approx(20));
    REQUIRE(summary.worst_median.group == "INV_A_Y_rise");
    REQUIRE(summary.worst_point.delay_error == Approx(40));
    REQUIRE(summary.worst_quantity == "delay");

    // the same rows with the groups exchanged
    study::CellPlan swapped = plan;
    for (auto& point : swapped.points)
        point.rise = !point.rise;
    auto other = study::summarise_cells(swapped, results);
    REQUIRE(other.worst_median.group == "INV_A_Y_fall");
    REQUIRE(other.worst_median.median == Approx(20));

    // a slow slew beats every delay
    results[0].measures["slew"] = 10e-12;
    REQUIRE(study::summarise_cells(plan, results).worst_quantity == "slew");

    results[1] = result({}, false);
    REQUIRE_THROWS_AS(study::summarise_cells(plan, results), Error);
}

TEST_CASE("cell errors are signed per cent of the kit's table and group medians take their magnitude")
{
    // table delay and slew, then ngspice delay and slew, in ps
    struct Row {
        double table_delay, table_slew, delay, slew;
    };
    const Row rows[] = {
        {50, 40, 55, 36},  // delay +10 %, slew -10 %
        {80, 20, 76, 23},  // delay -5 %, slew +15 %
        {40, 25, 48, 22},  // delay +20 %, slew -12 %
    };
    study::CellPlan plan;
    std::vector<spice::Result> results;
    int index = 0;
    for (const auto& row : rows) {
        plan.points.push_back(cell_point("NAND2", false, index++, row.table_delay, row.table_slew));
        results.push_back(result({{"delay", row.delay * 1e-12}, {"slew", row.slew * 1e-12}}));
    }
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.errors.size() == 3);
    REQUIRE(summary.errors[0].delay == Approx(55));
    REQUIRE(summary.errors[0].slew == Approx(36));
    REQUIRE(summary.errors[0].delay_error == Approx(10));
    REQUIRE(summary.errors[0].slew_error == Approx(-10));
    REQUIRE(summary.errors[1].delay_error == Approx(-5));
    REQUIRE(summary.errors[1].slew_error == Approx(15));
    REQUIRE(summary.errors[2].delay_error == Approx(20));
    REQUIRE(summary.errors[2].slew_error == Approx(-12));

    // medians of 10, 5, 20 and of 10, 15, 12
    REQUIRE(summary.medians.size() == 2);
    for (const auto& group : summary.medians) {
        REQUIRE(group.group == "NAND2_A_Y_fall");
        REQUIRE(group.points == 3);
        REQUIRE(group.median == Approx(group.quantity == "delay" ? 10 : 12));
    }
    REQUIRE(summary.worst_median.quantity == "slew");
    REQUIRE(summary.worst_median.median == Approx(12));
    REQUIRE(summary.worst_quantity == "delay");
    REQUIRE(summary.worst_point.delay_error == Approx(20));
}

TEST_CASE("median of an even and an odd count")
{
    REQUIRE(study::median({3, 1, 2}) == Approx(2));
    REQUIRE(study::median({4, 1, 3, 2}) == Approx(2.5));
    REQUIRE_THROWS_AS(study::median({}), Error);
}

TEST_CASE("reference shifts take the largest move of each class")
{
    study::Figures reference = {{"m6_1000_a_rc_rise_delay_ps", 100},
                                {"m6_1000_a_rc_fall_delay_ps", 200},
                                {"m6_1000_a_rc_rise_path_ps", 150},
                                {"m6_1000_b_rc_rise_glitch_mv", 50}};
    study::Figures fresh = {{"m6_1000_a_rc_rise_delay_ps", 101},
                            {"m6_1000_a_rc_fall_delay_ps", 204},
                            {"m6_1000_a_rc_rise_path_ps", 300},
                            {"m6_1000_b_rc_rise_glitch_mv", 49},
                            {"m6_1000_rise_pushout_ps", 1}};
    auto shifts = study::reference_shifts(reference, fresh);
    REQUIRE(study::figure(shifts, "m6_1000_rc_delay_shift_pct") == Approx(2));
    REQUIRE(study::figure(shifts, "m6_1000_rc_glitch_shift_pct") == Approx(2));

    std::swap(fresh[0].second, fresh[1].second);
    fresh[0].second = 104;
    fresh[1].second = 202;
    REQUIRE(study::figure(study::reference_shifts(reference, fresh), "m6_1000_rc_delay_shift_pct") == Approx(4));

    auto missing = fresh;
    missing.erase(missing.begin());
    REQUIRE_THROWS_AS(study::reference_shifts(reference, missing), Error);
    auto extra = fresh;
    extra.push_back({"m6_1500_a_rc_rise_delay_ps", 1});
    REQUIRE_THROWS_AS(study::reference_shifts(reference, extra), Error);
    REQUIRE_THROWS_AS(study::reference_shifts({{"delay", 1}}, fresh), Error);
}

TEST_CASE("a garbled or empty reference file fails")
{
    auto good = scratch("ref.toml", "# written by haloop\n[figures]\nm6_1000_a_rc_rise_delay_ps = 252.5\n");
    REQUIRE(study::read_reference(good).size() == 1);
    REQUIRE_THROWS_AS(study::read_reference(scratch("bad.toml", "[figures]\nm6_1000_a_rc_rise_delay_ps = \"x\"\n")),
                      Error);
    REQUIRE_THROWS_AS(study::read_reference(scratch("none.toml", "# nothing\n")), Error);
    REQUIRE_THROWS_AS(study::read_reference(scratch("broken.toml", "[figures\n")), Error);
    REQUIRE_THROWS_AS(study::read_reference("no-such-reference.toml"), Error);
}

TEST_CASE("one wholly wrong arc is not hidden by the right ones")
{
    // five groups within 15 %, and every point of a sixth wrong by 100 %
    study::CellPlan plan;
    std::vector<spice::Result> results;
    const char* cells[] = {"BUF", "NAND2", "AOI21", "XOR2", "INV", "XOR2X"};
    for (int group = 0; group < 6; ++group)
        for (int k = 0; k < 9; ++k) {
            plan.points.push_back(cell_point(cells[group], true, k, 100, 100));
            double error = group == 5 ? 100 : 5 + k;
            results.push_back(result({{"delay", (100 + error) * 1e-12}, {"slew", (100 - error / 2) * 1e-12}}));
        }
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.worst_median.group == "XOR2X_A_Y_rise");
    REQUIRE(summary.worst_median.quantity == "delay");
    REQUIRE(summary.worst_median.median == Approx(100));

    std::vector<double> all;
    for (const auto& error : summary.errors)
        all.push_back(std::abs(error.delay_error));
    REQUIRE(study::median(all) < 15);
}
