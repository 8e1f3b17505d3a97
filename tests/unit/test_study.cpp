#include <array>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include "error.hpp"
#include "scratch.hpp"
#include "kit/function.hpp"
#include "kit/liberty.hpp"
#include "bench/bench.hpp"
#include "bench/cells.hpp"
#include "bench/reference.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"
#include "study/plan.hpp"
#include "analysis/median.hpp"
#include "bench/bus.hpp"
#include "study/runs.hpp"

using namespace haloop;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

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
    point.runs = {static_cast<size_t>(i)};
    point.states = {""};
    return point;
}

// one deck for each point's run, so that results line up with decks
void add_decks(study::CellPlan& plan)
{
    size_t runs = 0;
    for (const auto& point : plan.points)
        runs += point.runs.size();
    plan.decks.resize(runs);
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

TEST_CASE("a study name is a plain file name")
{
    auto named = [](const std::string& name) {
        return study::read_study(scratch("named.toml", "name = \"" + name + "\"\ncorners = [\"tt\"]\n[cells]\n"
                                                       "cells = [\"INVx8_ASAP7_75t_L\"]\ngrid = [0]\n"));
    };
    REQUIRE(named("ci-bus_2.x").name == "ci-bus_2.x");
    for (const std::string name : {"../../x", "reports/x", ".x", "..", "", "two words"})
        REQUIRE_THROWS_WITH(named(name), ContainsSubstring("name '" + name + "' must be a plain file name"));
}

TEST_CASE("a report the study writes lies inside the checkout")
{
    auto reported = [](const std::string& path) {
        return study::read_study(scratch("reported.toml", "name = \"reported\"\ncorners = [\"tt\"]\nreport = \"" +
                                                              path + "\"\n[cells]\ncells = [\"INVx8_ASAP7_75t_L\"]\n"
                                                              "grid = [0]\n"));
    };
    REQUIRE(reported("reports/cells.md").report->string() == "reports/cells.md");
    for (const std::string path : {"../cells.md", "reports/../../cells.md", "/cells.md"})
        REQUIRE_THROWS_WITH(reported(path), ContainsSubstring("report '" + path + "' must be a path inside"));
}

TEST_CASE("a value listed twice is refused naming its list, and two values are taken in either order")
{
    const std::string r = "[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]";
    const std::string l = "[\"INVx8_ASAP7_75t_L\", \"XOR2xp5_ASAP7_75t_L\"]";
    const std::vector<std::array<std::string, 3>> lists = {
        {"corners", "\"tt\"", "\"ss\""},   {"pairs", r, l},
        {"layers", "\"m6\"", "\"m4\""},    {"lengths_um", "1000", "500"},
        {"patterns", "\"a\"", "\"b\""},    {"models", "\"rc\"", "\"rlc\""},
        {"edges", "\"rise\"", "\"fall\""},
    };
    auto with = [&](const std::string& key, const std::string& values) {
        std::string text = "corners = [" + (key == "corners" ? values : "\"tt\"") + "]\n[bus]\n";
        for (const auto& list : lists)
            if (list[0] != "corners")
                text += list[0] + " = [" + (list[0] == key ? values : list[1]) + "]\n";
        return scratch("listed.toml", text);
    };
    for (const auto& [key, first, second] : lists) {
        REQUIRE_NOTHROW(study::read_study(with(key, first + ", " + second)));
        REQUIRE_NOTHROW(study::read_study(with(key, second + ", " + first)));
        REQUIRE_THROWS_WITH(study::read_study(with(key, first + ", " + first)),
                            ContainsSubstring(": " + key + " holds ") && ContainsSubstring(" twice"));
    }

    // lengths compare as numbers, and a pair repeats only with both its cells
    REQUIRE_THROWS_WITH(study::read_study(with("lengths_um", "1000, 1000.0")),
                        ContainsSubstring("[bus]: lengths_um holds 1000 twice"));
    REQUIRE(study::read_study(with("pairs", r + ", [\"BUFx10_ASAP7_75t_R\", \"AOI21xp5_ASAP7_75t_SL\"]"))
                .bus->pairs.size() == 2);
}

TEST_CASE("one run left out twice, or refined twice by two entries, is refused")
{
    std::string base = "corners = [\"tt\", \"ss\"]\n[bus]\n"
                       "pairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]]\nlayers = [\"m6\"]\n"
                       "lengths_um = [100, 1000]\npatterns = [\"a\", \"c\"]\nmodels = [\"rc\"]\n"
                       "edges = [\"rise\", \"fall\"]\n";
    std::string left = "[[bus.leave_out]]\npair = \"r\"\npattern = \"c\"\nedge = \"rise\"\nreason = \"x\"\n";
    REQUIRE_THROWS_WITH(study::read_study(scratch("left-twice.toml", base + left + left)),
                        ContainsSubstring("leave_out holds r c rise twice"));

    auto refine = [](const std::string& lengths, const std::string& more) {
        return "[[convergence.refine]]\nsections = 2\nlengths_um = [" + lengths + "]\n" + more;
    };
    std::string convergence = base + "[convergence]\nreport = \"refined.md\"\n";
    REQUIRE(study::read_study(scratch("refined-apart.toml", convergence + refine("100", "") + refine("1000", "")))
                .convergence->refinements.size() == 2);
    REQUIRE(study::read_study(scratch("refined-edges.toml", convergence + refine("1000", "edges = [\"rise\"]\n") +
                                                                refine("1000", "edges = [\"fall\"]\n")))
                .convergence->refinements.size() == 2);
    REQUIRE_THROWS_WITH(study::read_study(scratch("refined-twice.toml", convergence + refine("100, 1000", "") +
                                                                            refine("1000", "corners = [\"ss\"]\n"))),
                        ContainsSubstring("refine holds 2N at 1000 um rise ss twice"));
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

TEST_CASE("signoff's header supply may differ from the corner's by 1e-9 V and no more")
{
    // lowv takes any positive supply, so the two values can sit exactly 1e-9 V apart: 2e-9 is twice 1e-9 in binary
    struct Environment {
        Environment(const std::string& header, const std::string& vdd)
        {
            setenv("SIGNOFF_CORNER", "lowv", 1);
            setenv("SIGNOFF_VDD", vdd.c_str(), 1);
            setenv("SIGNOFF_HEADER", header.c_str(), 1);
            setenv("SIGNOFF_NETLIST", "cells.sp", 1);
        }
        ~Environment()
        {
            for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"})
                unsetenv(name);
        }
    };
    auto header = [](const std::string& vdd) {
        return scratch("header-" + vdd + ".sp", ".include 7nm_TT.pm\n.temp 25\n.param vdd=" + vdd + "\n").string();
    };
    REQUIRE(2e-9 - 1e-9 == 1e-9);
    {
        Environment at_limit(header("2e-9"), "1e-9");
        CHECK(study::signoff_source(1e-9).supply.vdd == 2e-9);
    }
    {
        Environment past_limit(header("2.5e-9"), "1e-9");
        CHECK_THROWS_WITH(study::signoff_source(1e-9), ContainsSubstring("signoff's header sets vdd = 2.5e-09 V"));
    }
    {
        Environment below(header("0.4999"), "0.5");
        CHECK_THROWS_WITH(study::signoff_source(0.5), ContainsSubstring("and corner lowv is 0.5 V"));
    }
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
    add_decks(plan);
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.worst_median.median == Approx(20));
    REQUIRE(summary.worst_median.group == "INV_A_Y_rise");
    REQUIRE(summary.cell_worst.at("INV").group == "INV_A_Y_rise");
    REQUIRE(summary.worst_point.delay_error == Approx(40));
    REQUIRE(summary.worst_quantity == "delay");

    // the same rows with the groups exchanged
    study::CellPlan swapped = plan;
    for (auto& point : swapped.points)
        point.rise = !point.rise;
    auto other = study::summarise_cells(swapped, results);
    REQUIRE(other.worst_median.group == "INV_A_Y_fall");
    REQUIRE(other.worst_median.median == Approx(20));
    REQUIRE(other.cell_worst.at("INV").group == "INV_A_Y_fall");
    REQUIRE(other.cell_worst.size() == 1);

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
    add_decks(plan);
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
            plan.points.push_back(cell_point(cells[group], true, group * 9 + k, 100, 100));
            double error = group == 5 ? 100 : 5 + k;
            results.push_back(result({{"delay", (100 + error) * 1e-12}, {"slew", (100 - error / 2) * 1e-12}}));
        }
    add_decks(plan);
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.worst_median.group == "XOR2X_A_Y_rise");
    REQUIRE(summary.worst_median.quantity == "delay");
    REQUIRE(summary.worst_median.median == Approx(100));

    std::vector<double> all;
    for (const auto& error : summary.errors)
        all.push_back(std::abs(error.delay_error));
    REQUIRE(study::median(all) < 15);
}

TEST_CASE("a group that several side states share takes the slowest, in either order")
{
    // the kit's default group of AOI21 from B: two states, the second slower, then the first
    for (bool slow_first : {false, true}) {
        study::CellPlan plan;
        auto point = cell_point("AOI21", true, 0, 100, 50);
        point.pin = "B";
        point.runs = {0, 1};
        point.states = {"when_nA1_nA2", "when_A1_nA2"};
        plan.points.push_back(point);
        add_decks(plan);
        std::vector<spice::Result> results = {result({{"delay", 90e-12}, {"slew", 40e-12}}),
                                              result({{"delay", 104e-12}, {"slew", 55e-12}})};
        if (slow_first) {
            std::swap(results[0], results[1]);
            std::swap(plan.points[0].states[0], plan.points[0].states[1]);
        }
        auto summary = study::summarise_cells(plan, results);
        REQUIRE(summary.errors.size() == 1);
        REQUIRE(summary.errors[0].delay == Approx(104));
        REQUIRE(summary.errors[0].slew == Approx(55));
        REQUIRE(summary.errors[0].state == "when_A1_nA2");
        REQUIRE(summary.errors[0].delay_error == Approx(4));
        REQUIRE(summary.cell_worst.at("AOI21").median == Approx(10));

        // a failed state fails the point, whichever it is
        results[slow_first ? 1 : 0] = result({}, false);
        REQUIRE_THROWS_AS(study::summarise_cells(plan, results), Error);
    }

    study::CellPlan broken;
    broken.points.push_back(cell_point("AOI21", true, 3, 100, 50));
    add_decks(broken);
    REQUIRE_THROWS_AS(study::summarise_cells(broken, {result({{"delay", 1e-10}, {"slew", 5e-11}})}), Error);
}

TEST_CASE("a negative table delay keeps the error's sense, and a zero one is refused")
{
    // the kit's AOI21xp5 A2 fall at 320 ps and 0.36 fF is -1.147 ps
    study::CellPlan plan;
    plan.points.push_back(cell_point("AOI21", false, 0, -2, 80));
    plan.points.push_back(cell_point("AOI21", false, 1, -2, 80));
    add_decks(plan);
    std::vector<spice::Result> results = {result({{"delay", 1e-12}, {"slew", 80e-12}}),
                                          result({{"delay", -3e-12}, {"slew", 80e-12}})};
    auto summary = study::summarise_cells(plan, results);
    REQUIRE(summary.errors[0].delay_error == Approx(150));
    REQUIRE(summary.errors[1].delay_error == Approx(-50));

    plan.points[1].table_delay = 0;
    REQUIRE_THROWS_AS(study::summarise_cells(plan, results), Error);
}

TEST_CASE("a timing group's side states must agree with its timing_sense")
{
    kit::TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "positive_unate";
    REQUIRE_THROWS_AS(kit::arc_sides("NAND2", kit::Function("!(A * B)"), arc), Error);
    arc.timing_sense = "negative_unate";
    REQUIRE(kit::arc_sides("NAND2", kit::Function("!(A * B)"), arc).size() == 1);

    // XOR2 from A: each conditional group has one sense, and a group with no condition has both
    kit::Function xor2("(A * !B) + (!A * B)");
    arc.when = "B";
    REQUIRE(kit::arc_sides("XOR2", xor2, arc).front().inverting);
    arc.timing_sense = "positive_unate";
    REQUIRE_THROWS_AS(kit::arc_sides("XOR2", xor2, arc), Error);
    arc.when = "!B";
    REQUIRE_FALSE(kit::arc_sides("XOR2", xor2, arc).front().inverting);
    arc.when = "";
    arc.timing_sense = "non_unate";
    REQUIRE_THROWS_AS(kit::arc_sides("XOR2", xor2, arc), Error);

    REQUIRE(kit::when_tag({{"A1", true}, {"A2", false}}) == "when_A1_nA2");
    REQUIRE(kit::when_tag({}) == "when");
}

TEST_CASE("pairs are tagged by flavour, and two pairs of one tag are refused")
{
    REQUIRE(study::pair_tag({"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}) == "r");
    REQUIRE(study::pair_tag({"INVx8_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L"}) == "l");
    REQUIRE(study::pair_tag({"BUFx4f_ASAP7_75t_SL", "AOI21xp5_ASAP7_75t_SL"}) == "sl");
    REQUIRE(study::pair_tag({"BUFx10_ASAP7_75t_R", "AOI21xp5_ASAP7_75t_SL"}) == "rsl");
    REQUIRE_THROWS_AS(study::pair_tag({"BUFx10_nokit", "NAND2xp5_ASAP7_75t_R"}), Error);

    bus::BusPoint point;
    point.pair = "sl";
    REQUIRE(point.name() == "sl_m6_1000_a_rc_rise");
    REQUIRE(study::summary_name(point) == "sl_m6_1000_rise_pushout_ps");

    std::string base = "name = \"pairs\"\ncorners = [\"tt\"]\n[bus]\nlayers = [\"m6\"]\nlengths_um = [1000]\n"
                       "patterns = [\"a\"]\nmodels = [\"rc\"]\nedges = [\"rise\"]\n";
    auto two = scratch("two.toml", base + "pairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"], "
                                          "[\"INVx8_ASAP7_75t_L\", \"XOR2xp5_ASAP7_75t_L\"]]\n");
    REQUIRE(study::read_study(two).bus->pairs.size() == 2);
    auto same = scratch("same.toml", base + "pairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"], "
                                           "[\"INVx4_ASAP7_75t_R\", \"NOR2xp33_ASAP7_75t_R\"]]\n");
    REQUIRE_THROWS_AS(study::read_study(same), Error);
}

TEST_CASE("reference rows of a tagged pair keep the class's shift name")
{
    study::Figures reference = {{"r_m6_1000_a_rc_rise_delay_ps", 100}, {"r_m6_1000_b_rc_rise_glitch_mv", 50}};
    study::Figures fresh = {{"r_m6_1000_a_rc_rise_delay_ps", 103}, {"r_m6_1000_b_rc_rise_glitch_mv", 50.5}};
    auto shifts = study::reference_shifts(reference, fresh);
    REQUIRE(study::figure(shifts, "m6_1000_rc_delay_shift_pct") == Approx(3));
    REQUIRE(study::figure(shifts, "m6_1000_rc_glitch_shift_pct") == Approx(1));
}

TEST_CASE("lowv takes the TT card and Liberty header and the study's supply", "[pdk]")
{
    auto source = study::kit_source("lowv", 0.50);
    REQUIRE(source.corner.process == "TT");
    REQUIRE(source.supply.vdd == Approx(0.50));
    REQUIRE(source.supply.header.find("7nm_TT.pm") != std::string::npos);
    REQUIRE(source.supply.header.find("\n.param vdd=0.5") != std::string::npos);
    REQUIRE(source.supply.header.find("\n.temp 25\n") != std::string::npos);

    const auto& header = study::liberty(source, "NAND2xp5_ASAP7_75t_R").header;
    REQUIRE(study::liberty_note(source, "NAND2xp5_ASAP7_75t_R").find("_TT_") != std::string::npos);
    REQUIRE(header.nom_voltage == Approx(0.70));
    REQUIRE(study::thresholds(header).input_rise == Approx(50));

    REQUIRE_THROWS_AS(study::kit_source("lowv", std::nullopt), Error);
    REQUIRE_THROWS_AS(study::kit_source("nokit", 0.50), Error);
}

TEST_CASE("a pair's runs are left out only with a reason, and only where the sweep has them", "[pdk]")
{
    std::string base = "name = \"left\"\ncorners = [\"tt\"]\n[bus]\nlayers = [\"m6\"]\nlengths_um = [1000]\n"
                       "patterns = [\"a\", \"c\"]\nmodels = [\"rc\"]\nedges = [\"rise\"]\n"
                       "pairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"], "
                       "[\"BUFx4f_ASAP7_75t_SL\", \"AOI21xp5_ASAP7_75t_SL\"]]\n";
    auto entry = [](const std::string& pair, const std::string& pattern, const std::string& reason) {
        return "[[bus.leave_out]]\npair = \"" + pair + "\"\npattern = \"" + pattern + "\"\nedge = \"rise\"\n" +
               (reason.empty() ? "" : "reason = \"" + reason + "\"\n");
    };
    auto study = study::read_study(scratch("left.toml", base + entry("sl", "c", "no convergence")));
    REQUIRE(study.bus->leave_out.size() == 1);
    auto plan = study::plan_bus(study::kit_source("tt", std::nullopt), *study.bus);
    std::vector<std::string> names;
    for (const auto& point : plan.points)
        names.push_back(point.name());
    REQUIRE(names == std::vector<std::string>{"r_m6_1000_a_rc_rise", "r_m6_1000_c_rc_rise", "sl_m6_1000_a_rc_rise"});

    REQUIRE_THROWS_AS(study::read_study(scratch("noreason.toml", base + entry("sl", "c", ""))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("nopair.toml", base + entry("l", "c", "x"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("nopattern.toml", base + entry("sl", "b", "x"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("badpattern.toml", base + entry("sl", "e", "x"))), Error);
}

TEST_CASE("a supply is given by corner, and a scalar one serves a study of one corner")
{
    const std::string liberty = "[liberty]\n[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n";
    auto both = study::read_study(scratch("both.toml", "corners = [\"tt\", \"lowv\"]\nsupply_v = {lowv = 0.5}\n" + liberty));
    CHECK(both.supply_for("lowv") == 0.5);
    CHECK_FALSE(both.supply_for("tt"));
    auto one = study::read_study(scratch("one.toml", "corners = [\"lowv\"]\nsupply_v = 0.45\n" + liberty));
    CHECK(one.supply_for("lowv") == 0.45);

    CHECK_THROWS_WITH(study::read_study(scratch("scalar.toml", "corners = [\"tt\", \"lowv\"]\nsupply_v = 0.5\n" + liberty)),
                      ContainsSubstring("gives supply_v by corner"));
    CHECK_THROWS_WITH(study::read_study(scratch("stranger.toml", "corners = [\"tt\"]\nsupply_v = {lowv = 0.5}\n" + liberty)),
                      ContainsSubstring("supply_v names corner lowv, which the study does not run"));
    CHECK_THROWS_WITH(study::read_study(scratch("low.toml", "corners = [\"lowv\"]\nsupply_v = {lowv = 0.2}\n" + liberty)),
                      ContainsSubstring("out of range"));
}

TEST_CASE("a study refuses a corner that the kit lacks and a missing or foreign supply, naming the file")
{
    const std::string liberty = "[liberty]\n[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n";
    auto refused = [&](const std::string& name, const std::string& head) {
        auto path = scratch(name, head + liberty);
        try {
            study::read_study(path);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no refusal");
    };
    auto file = [](const std::string& name) { return (std::filesystem::temp_directory_path() / "haloop-test-study" / name).string(); };

    CHECK(refused("nokit.toml", "corners = [\"tt\", \"nokit\"]\n") ==
          file("nokit.toml") + ": unknown corner 'nokit' (known: tt, ff, ss, lowv)");
    CHECK(refused("nosupply.toml", "corners = [\"tt\", \"lowv\"]\n") ==
          file("nosupply.toml") + ": corner lowv needs a supply from the study");
    CHECK(refused("fixed.toml", "corners = [\"lowv\", \"tt\"]\nsupply_v = {lowv = 0.50, tt = 0.5}\n") ==
          file("fixed.toml") + ": corner tt has a fixed supply of 0.70 V, not 0.5 V");
    CHECK(refused("scalar_tt.toml", "corners = [\"tt\"]\nsupply_v = 0.69\n") ==
          file("scalar_tt.toml") + ": corner tt has a fixed supply of 0.70 V, not 0.69 V");
    CHECK(refused("fixed_ss.toml", "corners = [\"ss\", \"lowv\"]\nsupply_v = {lowv = 0.50, ss = 0.64}\n") ==
          file("fixed_ss.toml") + ": corner ss has a fixed supply of 0.63 V, not 0.64 V");

    // a corner's own supply is taken, given or not
    CHECK(refused("own.toml", "corners = [\"tt\", \"ff\", \"lowv\"]\nsupply_v = {tt = 0.70, ff = 0.77, lowv = 0.50}\n") ==
          "no refusal");
    CHECK(refused("none.toml", "corners = [\"ss\", \"tt\"]\n") == "no refusal");
}

TEST_CASE("added index points rise, each once, and are finite")
{
    auto refused = [](const std::string& name, const std::string& key, const std::string& values) {
        auto path = scratch(name, "corners = [\"tt\"]\n[liberty]\n[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\n"
                                  "driver = true\n" + key + " = " + values + "\n");
        try {
            study::read_study(path);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no refusal");
    };
    auto where = [](const std::string& name) {
        return (std::filesystem::temp_directory_path() / "haloop-test-study" / name).string() +
               " [liberty] [[cell]] BUFx10_ASAP7_75t_R: ";
    };

    CHECK(refused("slews.toml", "added_slew_ps", "[30, 15]") == where("slews.toml") + "added_slew_ps must rise, and 15 follows 30");
    CHECK(refused("loads.toml", "added_load_ff", "[4, 2]") == where("loads.toml") + "added_load_ff must rise, and 2 follows 4");
    CHECK(refused("late.toml", "added_load_ff", "[2, 4, 3.99]") ==
          where("late.toml") + "added_load_ff must rise, and 3.99 follows 4");
    CHECK(refused("twice.toml", "added_load_ff", "[2, 2]") == where("twice.toml") + "added_load_ff holds 2 twice");
    CHECK(refused("infinite.toml", "added_slew_ps", "[15, inf]") ==
          where("infinite.toml") + "added_slew_ps must hold positive numbers, not inf");
    CHECK(refused("nan.toml", "added_slew_ps", "[nan]") == where("nan.toml") + "added_slew_ps must hold positive numbers, not nan");
    CHECK(refused("zero.toml", "added_load_ff", "[0, 2]") == where("zero.toml") + "added_load_ff must hold positive numbers, not 0");
    CHECK(refused("text.toml", "added_load_ff", "[\"2\"]") == where("text.toml") + "added_load_ff must hold positive numbers");
    CHECK(refused("rising.toml", "added_load_ff", "[2, 4.01, 17.28]") == "no refusal");
}

TEST_CASE("the liberty section gives each cell, its role and its added points")
{
    auto read = [](const std::string& name, const std::string& cells) {
        return study::read_study(scratch(name, "corners = [\"tt\"]\n[liberty]\nslew_to_ps = 640\n" + cells));
    };
    auto good = read("lib.toml", "[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\nadded_load_ff = [17.28]\n"
                                 "[[liberty.cell]]\nname = \"NAND2xp5_ASAP7_75t_R\"\nadded_slew_ps = [15, 30]\n");
    REQUIRE(good.liberty->cells.size() == 2);
    CHECK(good.liberty->slew_to_for("tt") == 640);
    CHECK(good.liberty->driver_load_to_for("tt") == 1500);
    CHECK(good.liberty->cells[0].driver);
    CHECK(good.liberty->cells[0].added_loads == std::vector<double>{17.28});
    CHECK_FALSE(good.liberty->cells[1].driver);
    CHECK(good.liberty->cells[1].added_slews == std::vector<double>{15, 30});

    CHECK_THROWS_WITH(read("twice.toml", "[[liberty.cell]]\nname = \"A\"\n[[liberty.cell]]\nname = \"A\"\n"),
                      ContainsSubstring("A is listed twice"));
    CHECK_THROWS_WITH(read("point.toml", "[[liberty.cell]]\nname = \"A\"\nadded_slew_ps = [15, 15]\n"),
                      ContainsSubstring("holds 15 twice"));
    CHECK_THROWS_WITH(read("negative.toml", "[[liberty.cell]]\nname = \"A\"\nadded_load_ff = [-1]\n"),
                      ContainsSubstring("positive numbers"));
    CHECK_THROWS_WITH(read("key.toml", "[[liberty.cell]]\nname = \"A\"\nwhen = \"B\"\n"), ContainsSubstring("unknown key when"));
    CHECK_THROWS_WITH(read("role.toml", "[[liberty.cell]]\nname = \"A\"\ndriver = \"yes\"\n"),
                      ContainsSubstring("driver must be true or false"));
}

TEST_CASE("the liberty limits take one number for every corner or a table by corner")
{
    const std::string head = "corners = [\"tt\", \"lowv\"]\nsupply_v = {lowv = 0.50}\n[liberty]\n";
    const std::string cell = "[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n";
    auto read = [&](const std::string& name, const std::string& limits) {
        return study::read_study(scratch(name, head + limits + cell));
    };
    auto refused = [&](const std::string& name, const std::string& limits) {
        try {
            read(name, limits);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no refusal");
    };
    auto where = [](const std::string& name) {
        return (std::filesystem::temp_directory_path() / "haloop-test-study" / name).string() + " [liberty]";
    };
    using ByCorner = std::map<std::string, double>;

    // scalar form and defaults
    auto scalar = read("scalar.toml", "slew_to_ps = 640\ndriver_load_to_ff = 700\n");
    CHECK(scalar.liberty->slew_to == ByCorner{{"tt", 640}, {"lowv", 640}});
    CHECK(scalar.liberty->driver_load_to == ByCorner{{"tt", 700}, {"lowv", 700}});
    auto defaults = read("defaults.toml", "");
    CHECK(defaults.liberty->slew_to == ByCorner{{"tt", 1280}, {"lowv", 1280}});
    CHECK(defaults.liberty->driver_load_to == ByCorner{{"tt", 1500}, {"lowv", 1500}});

    // table form, each corner its own value
    auto table = read("table.toml", "slew_to_ps = {tt = 2560, lowv = 5120}\n"
                                    "driver_load_to_ff = {lowv = 3000, tt = 1500}\n");
    CHECK(table.liberty->slew_to_for("tt") == 2560);
    CHECK(table.liberty->slew_to_for("lowv") == 5120);
    CHECK(table.liberty->driver_load_to_for("tt") == 1500);
    CHECK(table.liberty->driver_load_to_for("lowv") == 3000);
    CHECK_THROWS_WITH(table.liberty->slew_to_for("ss"),
                      where("table.toml") + ": slew_to_ps gives no value for corner ss");
    CHECK_THROWS_WITH(table.liberty->driver_load_to_for("ss"),
                      where("table.toml") + ": driver_load_to_ff gives no value for corner ss");

    // a corner missing or foreign
    CHECK(refused("missing.toml", "slew_to_ps = {tt = 2560}\n") ==
          where("missing.toml") + ": slew_to_ps gives no value for corner lowv, which the study runs");
    CHECK(refused("empty.toml", "driver_load_to_ff = {}\n") ==
          where("empty.toml") + ": driver_load_to_ff gives no value for corner tt, which the study runs");
    CHECK(refused("foreign.toml", "slew_to_ps = {tt = 2560, lowv = 5120, ss = 5120}\n") ==
          where("foreign.toml") + ": slew_to_ps names corner ss, which the study does not run");
    CHECK(refused("stranger.toml", "driver_load_to_ff = {tt = 1500, lowv = 3000, nokit = 3000}\n") ==
          where("stranger.toml") + ": driver_load_to_ff names corner nokit, which the study does not run");

    // garbled values
    CHECK(refused("text.toml", "slew_to_ps = {tt = \"2560\", lowv = 5120}\n") ==
          where("text.toml") + " slew_to_ps: tt must be a number");
    CHECK(refused("list.toml", "slew_to_ps = [2560, 5120]\n") == where("list.toml") + ": slew_to_ps must be a number");

    // each limit holds, and a value just past it is refused, in both forms
    CHECK(refused("limits.toml", "slew_to_ps = {tt = 320, lowv = 20480}\n"
                                 "driver_load_to_ff = {tt = 10, lowv = 20000}\n") == "no refusal");
    CHECK(refused("limits_scalar.toml", "slew_to_ps = 20480\ndriver_load_to_ff = 10\n") == "no refusal");
    CHECK(refused("slew_low.toml", "slew_to_ps = {tt = 319.9, lowv = 5120}\n") ==
          where("slew_low.toml") + " slew_to_ps: tt = 319.9 is out of range [320, 20480]");
    CHECK(refused("slew_high.toml", "slew_to_ps = {tt = 2560, lowv = 20480.1}\n") ==
          where("slew_high.toml") + " slew_to_ps: lowv = 20480.1 is out of range [320, 20480]");
    CHECK(refused("load_low.toml", "driver_load_to_ff = {tt = 9.9, lowv = 3000}\n") ==
          where("load_low.toml") + " driver_load_to_ff: tt = 9.9 is out of range [10, 20000]");
    CHECK(refused("load_high.toml", "driver_load_to_ff = {tt = 1500, lowv = 20000.1}\n") ==
          where("load_high.toml") + " driver_load_to_ff: lowv = 20000.1 is out of range [10, 20000]");
    CHECK(refused("scalar_slew_low.toml", "slew_to_ps = 319.9\n") ==
          where("scalar_slew_low.toml") + ": slew_to_ps = 319.9 is out of range [320, 20480]");
    CHECK(refused("scalar_slew_high.toml", "slew_to_ps = 20480.1\n") ==
          where("scalar_slew_high.toml") + ": slew_to_ps = 20480.1 is out of range [320, 20480]");
    CHECK(refused("scalar_load_low.toml", "driver_load_to_ff = 9.9\n") ==
          where("scalar_load_low.toml") + ": driver_load_to_ff = 9.9 is out of range [10, 20000]");
    CHECK(refused("scalar_load_high.toml", "driver_load_to_ff = 20000.1\n") ==
          where("scalar_load_high.toml") + ": driver_load_to_ff = 20000.1 is out of range [10, 20000]");
}

TEST_CASE("plan and bench refuse a study of Haloop's own Liberty alone")
{
    auto only = study::read_study(scratch("only.toml", "corners = [\"tt\"]\n[liberty]\n[[liberty.cell]]\n"
                                                       "name = \"BUFx10_ASAP7_75t_R\"\n"));
    std::ostringstream out;
    CHECK_THROWS_WITH(study::plan_study(only, {}, out), ContainsSubstring("holds only [liberty], which `haloop characterise"));
    CHECK_THROWS_WITH(study::bench(only, {}, out), ContainsSubstring("holds only [liberty]"));
}

TEST_CASE("plan and bench refuse a --corner that is not one of the study's corners", "[pdk]")
{
    auto path = std::filesystem::path(HALOOP_SOURCE_DIR) / "studies" / "default.toml";
    auto study = study::read_study(path);

    // each command in an empty folder with no ngspice on the path, so that a check that let a run start fails at once
    std::vector<std::pair<std::string, std::string>> refusals;
    for (const char* corner : {"nokit", "ff", "lowv"}) {
        study::BenchOptions options;
        options.corner = corner;
        refusals.emplace_back(corner, refused_before_any_run("haloop-test-study-corner", [&](std::ostream& out) {
                                  study::plan_study(study, options, out);
                              }));
        refusals.emplace_back(corner, refused_before_any_run("haloop-test-study-corner", [&](std::ostream& out) {
                                  study::bench(study, options, out);
                              }));
    }

    REQUIRE(refusals.size() == 6);
    for (const auto& [corner, caught] : refusals)
        CHECK(caught == fmt::format("{}: --corner {} is not one of the study's corners (tt)", path.string(), corner));
}

TEST_CASE("plan counts the runs of the --corner it is given, and bench under signoff refuses another corner", "[pdk]")
{
    auto study = study::read_study(scratch("two-corners.toml",
        "name = \"two-corners\"\ncorners = [\"tt\", \"ss\"]\n[bus]\n"
        "pairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]]\nlayers = [\"m6\"]\nlengths_um = [1000]\n"
        "patterns = [\"c\"]\nmodels = [\"rc\"]\nedges = [\"rise\", \"fall\"]\n"));
    auto runs = [&](std::optional<std::string> corner) {
        study::BenchOptions options;
        options.corner = corner;
        std::ostringstream out;
        study::plan_study(study, options, out);
        return out.str().find("\nruns = " + std::to_string(corner ? 2 : 4) + "\n") != std::string::npos;
    };
    CHECK(runs(std::nullopt));
    CHECK(runs("ss"));

    setenv("SIGNOFF_CORNER", "tt", 1);
    setenv("SIGNOFF_HEADER", "header.sp", 1);
    study::BenchOptions options;
    options.corner = "ss";
    std::ostringstream out;
    CHECK_THROWS_WITH(study::bench(study, options, out), ContainsSubstring("--corner ss differs from signoff's corner tt"));
    unsetenv("SIGNOFF_CORNER");
    unsetenv("SIGNOFF_HEADER");
    CHECK(out.str().empty());
}

TEST_CASE("a section given as a plain value is refused, not left out")
{
    auto refused = [](const std::string& name, const std::string& text) {
        auto path = scratch(name, "corners = [\"tt\"]\n" + text);
        try {
            study::read_study(path);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no refusal");
    };
    auto where = [](const std::string& name) {
        return (std::filesystem::temp_directory_path() / "haloop-test-study" / name).string();
    };
    CHECK(refused("bus-value.toml", "bus = 3\n") == where("bus-value.toml") + ": bus must be a table, [bus]");
    CHECK(refused("convergence-value.toml", "convergence = \"x\"\n") ==
          where("convergence-value.toml") + ": convergence must be a table, [convergence]");
    CHECK(refused("liberty-list.toml", "liberty = [1]\n") == where("liberty-list.toml") + ": liberty must be a table, [liberty]");
}
