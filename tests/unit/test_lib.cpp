#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cases.hpp"
#include "error.hpp"
#include "scratch.hpp"
#include "lib/characterise.hpp"
#include "lib/grid.hpp"
#include "lib/window.hpp"
#include "lib/writer.hpp"
#include "study/files.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace haloop;

namespace {

const std::filesystem::path kit_cell = std::filesystem::path(HALOOP_TEST_CASES) / "liberty" / "kit_cell.lib";

// four corners that all differ: 10 and 20 at 5 ps, 30 and 70 at 25 ps, over loads of 1 and 3 fF
kit::Table corners_table()
{
    return {{5, 25}, {1, 3}, {{10, 20}, {30, 70}}};
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

std::filesystem::path written(const std::string& name, const std::string& text)
{
    auto path = std::filesystem::temp_directory_path() / ("haloop_test_lib_" + name);
    std::ofstream(path) << text;
    return path;
}

spice::Result settled_result(double vdd, bool inverting)
{
    spice::Result result;
    result.ok = true;
    double first = inverting ? 0 : vdd, second = inverting ? vdd : 0;
    result.measures = {{"d1", 20e-12},  {"s1", 30e-12}, {"v1", first},  {"i1", -1e-9},  {"j1", -2e-9},
                       {"hi1", 1e-6},   {"lo1", -4e-4}, {"q1", 1e-15},  {"d2", 25e-12}, {"s2", 35e-12},
                       {"v2", second},  {"i2", 1e-9},   {"j2", 1.5e-9}, {"hi2", 2e-4},  {"lo2", -1e-6},
                       {"q2", -0.9e-15}};
    return result;
}

}  // namespace

TEST_CASE("lib bilinear interpolation off the grid and in the last interval, against hand values", "[lib]")
{
    auto table = corners_table();
    // 10 ps is a quarter of the slew axis, 1.5 fF a quarter of the load axis:
    // 10 + 0.25 (20 - 10) + 0.25 (30 - 10) + 0.0625 (70 - 30 - 20 + 10) = 10 + 2.5 + 5 + 1.875
    CHECK(table.at(10, 1.5) == Approx(19.375));
    // with more points the last interval is the one that is read: 40 and 5 fF lie past the third entries
    kit::Table wide{{5, 25, 45}, {1, 3, 7}, {{10, 20, 25}, {30, 70, 80}, {40, 90, 130}}};
    // slew 35 is half of 25 to 45 and load 5 half of 3 to 7: the mean of 70, 80, 90 and 130
    CHECK(wide.at(35, 5) == Approx(92.5));
    // the last interval of the slew axis alone, at the first load
    CHECK(wide.at(40, 1) == Approx(37.5));
    // the last interval of the load axis alone, at the first slew
    CHECK(wide.at(5, 6) == Approx(23.75));
}

TEST_CASE("lib the midpoint rule allows 5 per cent or 2 ps", "[lib]")
{
    CHECK(lib::agrees(104.99, 100));
    CHECK_FALSE(lib::agrees(105.01, 100));
    CHECK(lib::agrees(95.01, 100));
    CHECK_FALSE(lib::agrees(94.99, 100));
    CHECK(lib::agrees(21.99, 20));
    CHECK_FALSE(lib::agrees(22.01, 20));
    CHECK(lib::agrees(18.01, 20));
    CHECK_FALSE(lib::agrees(17.99, 20));
}

TEST_CASE("lib misses name the probe and the table, and the points they add", "[lib]")
{
    auto table = corners_table();
    auto points = lib::probes(table.index_1, table.index_2);
    REQUIRE(points.size() == 5);
    std::vector<double> measured;
    for (const auto& probe : points)
        measured.push_back(table.at(probe.slew, probe.load));

    SECTION("values on the bilinear surface miss nowhere")
    {
        CHECK(lib::misses(table, "cell_rise", points, measured).empty());
        CHECK(lib::added_points({}).slews.empty());
    }
    SECTION("a centre whose edges pass adds both axes")
    {
        size_t centre = 0;
        while (points[centre].kind != lib::ProbeKind::centre)
            ++centre;
        measured[centre] *= 1.08;
        auto found = lib::misses(table, "cell_rise", points, measured);
        REQUIRE(found.size() == 1);
        CHECK(found[0].error_percent() == Approx(100 * (1 / 1.08 - 1)));
        auto added = lib::added_points(found);
        CHECK(added.slews == std::vector<double>{15});
        CHECK(added.loads == std::vector<double>{2});
    }
    SECTION("a load edge adds its load only, and then the centre beside it adds nothing")
    {
        for (size_t k = 0; k < points.size(); ++k)
            if (points[k].kind != lib::ProbeKind::slew_edge)
                measured[k] += 3;
        auto found = lib::misses(table, "cell_rise", points, measured);
        REQUIRE(found.size() == 3);
        auto added = lib::added_points(found);
        CHECK(added.slews.empty());
        CHECK(added.loads == std::vector<double>{2});
    }
    SECTION("a value that is not a number is refused")
    {
        measured[0] = std::nan("");
        CHECK_THROWS_WITH(lib::misses(table, "cell_rise", points, measured), ContainsSubstring("not a number"));
    }
}

TEST_CASE("lib the kit's estimate leaves out an edge whose extrapolated slew is not above zero", "[lib]")
{
    // over slews of 5 and 25 ps and loads of 1 and 3 fF; the bent table extrapolates to -90 ps at 105 ps and 11 fF,
    // the flat one to 110 ps
    const kit::Table bent = {{5, 25}, {1, 3}, {{10, 20}, {30, 30}}};
    const kit::Table flat = {{5, 25}, {1, 3}, {{10, 20}, {20, 30}}};
    const kit::Table delay = {{5, 25}, {1, 3}, {{1, 1}, {1, 1}}};
    auto arc = [&](const kit::Table& rise, const kit::Table& fall) {
        kit::TimingArc out;
        out.related_pin = "A";
        out.cell_rise = delay;
        out.cell_fall = delay;
        out.rise_transition = rise;
        out.fall_transition = fall;
        return out;
    };

    // inside the table the faster edge, in either order
    CHECK(lib::kit_estimate(arc(bent, flat), 25, 1).slew == Approx(20));
    CHECK(lib::kit_estimate(arc(flat, bent), 25, 1).slew == Approx(20));
    CHECK(lib::kit_estimate(arc(bent, flat), 25, 1).time == Approx(31));

    // far past it the edge below zero is left out, in either order
    CHECK(bent.at(105, 11) == Approx(-90));
    CHECK(lib::kit_estimate(arc(bent, flat), 105, 11).slew == Approx(110));
    CHECK(lib::kit_estimate(arc(flat, bent), 105, 11).slew == Approx(110));
    CHECK(lib::kit_estimate(arc(bent, flat), 105, 11).time == Approx(111));

    // an edge at zero is left out, and one just above it is kept
    const kit::Table touching = {{5, 25}, {1, 3}, {{0, 20}, {0, 30}}};
    const kit::Table above = {{5, 25}, {1, 3}, {{0.01, 20}, {0.01, 30}}};
    CHECK(lib::kit_estimate(arc(touching, flat), 5, 1).slew == Approx(10));
    CHECK(lib::kit_estimate(arc(above, flat), 5, 1).slew == Approx(0.01));
    CHECK_THROWS_WITH(lib::kit_estimate(arc(bent, bent), 105, 11),
                      "the kit's tables extrapolated to 105 ps and 11 fF give no output slew above zero, so they set "
                      "no time step");
    CHECK_THROWS_WITH(lib::kit_estimate(arc(touching, touching), 5, 1), ContainsSubstring("no output slew above zero"));
}

TEST_CASE("lib index extension and added points", "[lib]")
{
    CHECK(lib::extend({5, 10, 20, 40, 80, 160, 320}, 1280) ==
          std::vector<double>{5, 10, 20, 40, 80, 160, 320, 640, 1280});
    CHECK(lib::extend({5.76, 368.64}, 1500) == std::vector<double>{5.76, 368.64, 737.28, 1474.56});
    CHECK(lib::extend({5.76, 368.64}, 1474) == std::vector<double>{5.76, 368.64, 737.28});
    const std::string where = "x.toml [liberty] [[cell]] INVx1_TEST: added_slew_ps";
    CHECK(lib::merge({5, 10, 20}, {15, 7.5}, where) == std::vector<double>{5, 7.5, 10, 15, 20});
    CHECK(lib::merge({5, 10, 20}, {7.5, 15}, where) == std::vector<double>{5, 7.5, 10, 15, 20});
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {7.5, 7.5}, where), ContainsSubstring("already in the index"));
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {10}, where), ContainsSubstring("already in the index"));
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {25}, where), ContainsSubstring("outside"));

    // just inside and just past each end, on each end, and a value that is no number: the refusal names the file,
    // the cell and the key
    CHECK(lib::merge({5, 10, 20}, {5.01, 19.99}, where) == std::vector<double>{5, 5.01, 10, 19.99, 20});
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {20.01}, where),
                      "x.toml [liberty] [[cell]] INVx1_TEST: added_slew_ps holds 20.01, which lies outside the index, "
                      "5 to 20");
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {4.99}, where),
                      "x.toml [liberty] [[cell]] INVx1_TEST: added_slew_ps holds 4.99, which lies outside the index, "
                      "5 to 20");
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {20}, where),
                      "x.toml [liberty] [[cell]] INVx1_TEST: added_slew_ps holds 20, which is already in the index");
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {5}, where), ContainsSubstring("added_slew_ps holds 5, which is already"));
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {std::numeric_limits<double>::infinity()}, where),
                      "x.toml [liberty] [[cell]] INVx1_TEST: added_slew_ps holds inf, and an added index point must be "
                      "a positive number");
    CHECK_THROWS_WITH(lib::merge({5, 10, 20}, {std::nan("")}, where),
                      ContainsSubstring("INVx1_TEST: added_slew_ps holds nan, and an added index point must be"));
}

TEST_CASE("lib the slowest side state gives the entry, in either order", "[lib]")
{
    lib::ArcFigures fast, slow;
    fast.first = {20, 30, 0, {}};
    fast.second = {26, 33, 0, {}};
    slow.first = {24, 28, 0, {}};
    slow.second = {25, 40, 0, {}};
    // non-inverting: the rising output is the first half
    auto rise = lib::slowest({fast, slow}, true, false);
    CHECK(rise.delay == 24);
    CHECK(rise.slew == 28);
    CHECK(rise.state == 1);
    CHECK(lib::slowest({slow, fast}, true, false).state == 0);
    // the falling output is the second half, where the other state is the slower
    auto fall = lib::slowest({fast, slow}, false, false);
    CHECK(fall.delay == 26);
    CHECK(fall.slew == 33);
    CHECK(lib::slowest({slow, fast}, false, false).delay == 26);
    // inverting: the rising output follows the falling input
    CHECK(lib::slowest({fast, slow}, true, true).delay == 26);
    CHECK_THROWS(lib::slowest({}, true, false));
}

TEST_CASE("lib a run is settled only within 1 per cent of the rail and of the peak current", "[lib]")
{
    double vdd = 0.7;
    CHECK(lib::settled({0.694, 0.7, 2e-6, 1.1e-6, 1e-4}, vdd));
    CHECK_FALSE(lib::settled({0.692, 0.7, 2e-6, 2e-6, 1e-4}, vdd));
    // the current may settle on a leakage above 1 % of the peak, but not still be moving by more than that
    CHECK(lib::settled({0.7, 0.7, -5e-6, -5.9e-6, 1e-4}, vdd));
    CHECK_FALSE(lib::settled({0.7, 0.7, -5e-6, -6.1e-6, 1e-4}, vdd));
    CHECK_FALSE(lib::settled({0.7, 0.7, -6.1e-6, -5e-6, 1e-4}, vdd));
    CHECK(lib::settled({0.006, 0, 0, 0, 1e-4}, vdd));
    CHECK_FALSE(lib::settled({0.008, 0, 0, 0, 1e-4}, vdd));
    CHECK_THROWS(lib::settled({std::nan(""), 0, 1e-6, 1e-6, 1e-4}, vdd));

    SECTION("a result that settles in both halves")
    {
        lib::ArcFigures figures;
        auto attempt = lib::judge(settled_result(vdd, false), false, vdd, &figures);
        CHECK(attempt.outcome == lib::Outcome::settled);
        CHECK(figures.first.delay == Approx(20));
        CHECK(figures.second.slew == Approx(35));
        CHECK(figures.second.charge == Approx(0.9));
        CHECK(figures.first.end.peak == Approx(4e-4));
    }
    SECTION("an output past 90 but short of 99 per cent is not settled")
    {
        auto result = settled_result(vdd, false);
        result.measures["v1"] = 0.95 * vdd;
        auto attempt = lib::judge(result, false, vdd);
        CHECK(attempt.outcome == lib::Outcome::unsettled);
        CHECK_THAT(attempt.reason, ContainsSubstring("half 1"));
    }
    SECTION("a supply current still falling in the last tenth of the window is not settled")
    {
        auto result = settled_result(vdd, false);
        result.measures["j1"] = -5e-6;
        auto attempt = lib::judge(result, false, vdd);
        CHECK(attempt.outcome == lib::Outcome::unsettled);
        CHECK_THAT(attempt.reason, ContainsSubstring("moving by 0.0125 of its peak"));
    }
    SECTION("the rails follow the sense: an inverting arc ends its first half low")
    {
        CHECK(lib::judge(settled_result(vdd, true), true, vdd).outcome == lib::Outcome::settled);
        CHECK(lib::judge(settled_result(vdd, true), false, vdd).outcome == lib::Outcome::unsettled);
    }
    SECTION("a threshold never crossed is unsettled, and an ngspice error is a failure")
    {
        spice::Result result;
        result.reason = "measure d2 failed: Error: measure  d2  trig : out of interval";
        CHECK(lib::judge(result, false, vdd).outcome == lib::Outcome::unsettled);
        result.reason = "ngspice printed an error (doAnalyses: TRAN:  Timestep too small)";
        CHECK(lib::judge(result, false, vdd).outcome == lib::Outcome::failed);
    }
}

TEST_CASE("lib the window doubles until the run settles, three times at most", "[lib]")
{
    // point k settles once its window reaches need[k]
    auto rounds = [](std::vector<double> need, std::vector<std::vector<size_t>>& seen) {
        return [need, &seen](const std::vector<size_t>& open, const std::vector<double>& windows) {
            seen.push_back(open);
            std::vector<lib::Attempt> out;
            for (size_t at = 0; at < open.size(); ++at)
                out.push_back({windows[at] >= need[open[at]] ? lib::Outcome::settled : lib::Outcome::unsettled,
                               "short"});
            return out;
        };
    };
    std::vector<std::vector<size_t>> seen;

    SECTION("one point settles in its first window, another only in its second")
    {
        auto windows = lib::settle({"a", "b"}, {100, 100}, rounds({100, 150}, seen));
        CHECK(windows.windows == std::vector<double>{100, 200});
        CHECK(windows.runs == std::vector<int>{1, 2});
        CHECK(seen == std::vector<std::vector<size_t>>{{0, 1}, {1}});
    }
    SECTION("the third doubling is the last that can settle")
    {
        auto windows = lib::settle({"a"}, {100}, rounds({800}, seen));
        CHECK(windows.windows == std::vector<double>{800});
        CHECK(windows.runs == std::vector<int>{4});
    }
    SECTION("a run that never settles fails after the third doubling, naming its point")
    {
        CHECK_THROWS_WITH(lib::settle({"a", "NAND2_A_Y_s5_l1"}, {100, 100}, rounds({100, 801}, seen)),
                          ContainsSubstring("NAND2_A_Y_s5_l1: not settled in a window of 800 ps"));
        CHECK(seen.size() == 4);
    }
    SECTION("a failed run is an error at once")
    {
        auto failing = [](const std::vector<size_t>& open, const std::vector<double>&) {
            return std::vector<lib::Attempt>(open.size(), {lib::Outcome::failed, "Timestep too small"});
        };
        CHECK_THROWS_WITH(lib::settle({"a"}, {100}, failing), ContainsSubstring("a: the run failed: Timestep too small"));
    }
    SECTION("an estimate that is not a positive time is refused")
    {
        CHECK_THROWS(lib::settle({"a"}, {0}, rounds({1}, seen)));
    }
}

TEST_CASE("lib the kit's attributes of a cell, and one missing", "[lib]")
{
    auto library = kit::read_liberty(kit_cell, {"NAND2x1_TEST"});
    auto shape = lib::kit_shape(library.cells.at("NAND2x1_TEST"), "NAND2x1_TEST");
    CHECK(shape.inputs == std::vector<std::string>{"A", "B"});
    REQUIRE(shape.arcs.size() == 2);
    CHECK(shape.arcs[0].kit.related_pin == "A");
    CHECK(shape.arcs[0].inverting);
    CHECK(shape.arcs[0].states.size() == 1);
    CHECK(shape.index.index_2 == std::vector<double>{1, 2});

    auto text = study::read_file(kit_cell);
    auto shape_of = [](const std::string& name, const std::string& changed) {
        auto other = kit::read_liberty(written(name, changed), {"NAND2x1_TEST"});
        return lib::kit_shape(other.cells.at("NAND2x1_TEST"), "NAND2x1_TEST");
    };
    const std::string vdd = "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n";
    const std::string vss = "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n";
    const std::string fall = "        fall_transition (delay_template_2x2) {\n";

    CHECK_THROWS_WITH(shape_of("noarea.lib", replaced(text, "    area : 0.08748;\n", "")),
                      ContainsSubstring("NAND2x1_TEST: the cell gives no area"));
    CHECK_THROWS_WITH(shape_of("nopg.lib", replaced(replaced(text, vdd, ""), vss, "")),
                      ContainsSubstring("the cell gives no pg_pin"));
    CHECK_THROWS_WITH(shape_of("grids.lib", replaced(text, fall, fall + "          index_2 (\"1, 3\");\n")),
                      ContainsSubstring("the tables of Y do not share one grid"));
    CHECK_THROWS_WITH(shape_of("nosense.lib", replaced(text, "        timing_sense : negative_unate;\n", "")),
                      ContainsSubstring("gives no related_pin or timing_sense"));
    auto garbled = written("garbled.lib", replaced(text, "\"10, 11\"", "\"10, 1.1.1\""));
    CHECK_THROWS_WITH(kit::read_liberty(garbled, {"NAND2x1_TEST"}), ContainsSubstring("'1.1.1' in values is not a number"));
}

namespace {

lib::Library small_library()
{
    lib::Library library;
    library.name = "haloop_asap7_test";
    library.generator = "written by lib::write_liberty from small_library() of tests/unit/test_lib.cpp, as the expected text of its unit test";
    library.vdd = 0.5;
    library.temperature = 25;
    library.thresholds.input_threshold_rise = library.thresholds.input_threshold_fall = 50;
    library.thresholds.output_threshold_rise = library.thresholds.output_threshold_fall = 50;
    library.thresholds.slew_lower_rise = library.thresholds.slew_lower_fall = 10;
    library.thresholds.slew_upper_rise = library.thresholds.slew_upper_fall = 90;
    lib::Cell cell;
    cell.name = "INVx1_TEST";
    cell.area = 0.04374;
    cell.pg_pins = {{"VDD", "primary_power", "VDD"}, {"VSS", "primary_ground", "VSS"}};
    cell.leakage = {{"!A", 0.5}, {"A", 0.25}};
    lib::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "(!A)";
    lib::Arc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.cell_rise = {{5, 10}, {1, 2}, {{10, 11}, {12, 14.5}}};
    arc.rise_transition = {{5, 10}, {1, 2}, {{5, 6}, {7, 8}}};
    arc.cell_fall = {{5, 10}, {1, 2}, {{9, 10}, {11, 13}}};
    arc.fall_transition = {{5, 10}, {1, 2}, {{4, 5}, {6, 7}}};
    output.timing.push_back(arc);
    lib::Pin input;
    input.name = "A";
    input.direction = "input";
    input.rise_capacitance = 0.5;
    input.fall_capacitance = 0.25;
    input.max_transition = 10;
    cell.pins = {output, input};
    library.cells.push_back(cell);
    return library;
}

}  // namespace

TEST_CASE("lib the Liberty writer on a small table, against the committed text", "[lib]")
{
    auto library = small_library();
    CHECK(lib::write_liberty(library) == read_case("liberty/expected.lib"));
    CHECK(lib::mean_leakage(library.cells[0]) == Approx(0.375));

    SECTION("a value that is not a number")
    {
        library.cells[0].pins[0].timing[0].cell_rise.values[1][0] = std::nan("");
        CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("INVx1_TEST pin Y from A cell_rise"));
    }
    SECTION("a slew that is not positive")
    {
        library.cells[0].pins[0].timing[0].fall_transition.values[0][0] = 0;
        CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("fall_transition: the table holds a slew of 0"));
    }
    SECTION("a row short of the load index")
    {
        library.cells[0].pins[0].timing[0].cell_fall.values[0].pop_back();
        CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("a row holds 1 values for 2 loads"));
    }
    SECTION("an input without capacitance")
    {
        library.cells[0].pins[1].fall_capacitance = 0;
        CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("INVx1_TEST pin A: capacitance 0 fF"));
    }
    SECTION("a cell without area")
    {
        library.cells[0].area = 0;
        CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("INVx1_TEST has no area"));
    }
}

namespace {

// two arcs of one output over slews of 10 and 40 ps and loads of 1, 3 and 7 fF, every entry different
lib::Pin reaching_pin()
{
    lib::Pin pin;
    pin.name = "Y";
    pin.direction = "output";
    lib::Arc from_a, from_b;
    from_a.related_pin = "A";
    from_a.rise_transition = {{10, 40}, {1, 3, 7}, {{12, 31, 57}, {18, 36, 66}}};
    from_a.fall_transition = {{10, 40}, {1, 3, 7}, {{11, 29, 53}, {16, 34, 61}}};
    from_b.related_pin = "B";
    from_b.rise_transition = {{10, 40}, {1, 3, 7}, {{13, 27, 49}, {17, 33, 47}}};
    from_b.fall_transition = {{10, 40}, {1, 3, 7}, {{14, 32, 55}, {19, 35, 70}}};
    pin.timing = {from_a, from_b};
    return pin;
}

}  // namespace

TEST_CASE("lib max_capacitance is the load where the first transition entry passes max_transition", "[lib]")
{
    auto pin = reaching_pin();

    SECTION("off the grid in the last interval: B's falling edge at 40 ps, 35 to 70 ps over 3 to 7 fF")
    {
        // 3 + 4 (50 - 35) / (70 - 35) = 33/7; A's rising edge at 40 ps would give 3 + 4 (14 / 30) = 73/15
        CHECK(lib::transition_reach("INVx1_TEST", pin, 50) == Approx(33.0 / 7));
        std::swap(pin.timing[0], pin.timing[1]);
        CHECK(lib::transition_reach("INVx1_TEST", pin, 50) == Approx(33.0 / 7));
    }
    SECTION("the worst from the other arc, rising or falling")
    {
        pin.timing[1].fall_transition.values[1] = {19, 35, 60};
        // B's falling edge now reaches 3 + 4 (15 / 25) = 5.4, so A's rising edge at 40 ps binds
        CHECK(lib::transition_reach("INVx1_TEST", pin, 50) == Approx(73.0 / 15));
        std::swap(pin.timing[0].rise_transition, pin.timing[0].fall_transition);
        CHECK(lib::transition_reach("INVx1_TEST", pin, 50) == Approx(73.0 / 15));
        std::swap(pin.timing[0], pin.timing[1]);
        CHECK(lib::transition_reach("INVx1_TEST", pin, 50) == Approx(73.0 / 15));
    }
    SECTION("off the grid in the first interval: A's rising edge at 40 ps, 18 to 36 ps over 1 to 3 fF")
    {
        // 1 + 2 (30 - 18) / (36 - 18) = 7/3, before B's falling edge at 40 ps, 1 + 2 (11 / 16) = 2.375
        CHECK(lib::transition_reach("INVx1_TEST", pin, 30) == Approx(7.0 / 3));
    }
    SECTION("no entry passes: the last load, and just below the largest entry the last interval")
    {
        CHECK(lib::transition_reach("INVx1_TEST", pin, 70) == 7);
        CHECK(lib::transition_reach("INVx1_TEST", pin, 69.9) == Approx(3 + 4 * 34.9 / 35));
    }
    SECTION("an entry at the first load past max_transition leaves no legal load")
    {
        // B's falling edge at 40 ps is exactly 19 ps at 1 fF, which is at most max_transition
        CHECK(lib::transition_reach("INVx1_TEST", pin, 19) == 1);
        CHECK_THROWS_WITH(lib::transition_reach("INVx1_TEST", pin, 18.9),
                          "INVx1_TEST pin Y from B fall_transition: 19 ps at the first load, 1 fF, and input slew "
                          "40 ps passes max_transition 18.9 ps, so the pin has no legal load");
    }
    SECTION("a garbled or missing table, and no max_transition")
    {
        pin.timing[1].rise_transition.values[0][2] = std::nan("");
        CHECK_THROWS_WITH(lib::transition_reach("INVx1_TEST", pin, 50),
                          ContainsSubstring("INVx1_TEST pin Y from B rise_transition: the table holds a value that is "
                                            "not a number"));
        pin.timing[1].rise_transition.values[0].pop_back();
        CHECK_THROWS_WITH(lib::transition_reach("INVx1_TEST", pin, 50), ContainsSubstring("a row holds 2 values for 3"));
        pin.timing.clear();
        CHECK_THROWS_WITH(lib::transition_reach("INVx1_TEST", pin, 50),
                          ContainsSubstring("INVx1_TEST pin Y: an output without a timing group"));
        CHECK_THROWS(lib::transition_reach("INVx1_TEST", reaching_pin(), 0));
    }
}

TEST_CASE("lib the writer states the transition reach as max_capacitance", "[lib]")
{
    auto library = small_library();
    auto& rise = library.cells[0].pins[0].timing[0].rise_transition;
    // the last slew index, 10 ps, is max_transition: 7 ps at 1 fF and 16 ps at 2 fF cross it at 1 + 3/9 fF
    rise.values[1][1] = 16;
    CHECK_THAT(lib::write_liberty(library), ContainsSubstring("      max_capacitance : 1.33333;\n"));
    rise.values[1][0] = 10.5;
    CHECK_THROWS_WITH(lib::write_liberty(library), ContainsSubstring("so the pin has no legal load"));
}

namespace {

const std::string sample_cells = "[liberty]\n[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n"
                                 "[[liberty.cell]]\nname = \"NAND2xp5_ASAP7_75t_R\"\n";

study::Study sample_study(const std::string& name, const std::string& cells = sample_cells)
{
    return study::read_study(written(name, "corners = [\"tt\", \"lowv\"]\nsupply_v = {lowv = 0.50}\n" + cells));
}

// characterise in an empty folder of its own with no ngspice on the path
std::string characterise_refusal(const study::Study& study, const lib::CharacteriseOptions& options)
{
    return refused_before_any_run("haloop_test_lib_refused",
                                    [&](std::ostream& out) { lib::characterise(study, options, out); });
}

}  // namespace

TEST_CASE("lib characterise refuses a bad corner or added point before its first run", "[lib][pdk]")
{
    auto study = sample_study("corners.toml");
    auto file = study.file.string();
    lib::CharacteriseOptions options;

    SECTION("a --corner that the kit lacks, with or without --refine, and a kit corner that the study does not run")
    {
        options.corner = "nokit";
        CHECK(characterise_refusal(study, options) == file + ": --corner nokit is not one of the study's corners (tt, lowv)");
        options.refine = true;
        CHECK(characterise_refusal(study, options) == file + ": --corner nokit is not one of the study's corners (tt, lowv)");
        options.corner = "ff";
        CHECK(characterise_refusal(study, options) == file + ": --corner ff is not one of the study's corners (tt, lowv)");
    }
    SECTION("a later corner that the reader would refuse, given to characterise directly")
    {
        study.corners = {"tt", "nokit"};
        CHECK(characterise_refusal(study, options) == "unknown corner 'nokit' (known: tt, ff, ss, lowv)");
        study.corners = {"tt", "lowv"};
        study.corner_supply.clear();
        CHECK(characterise_refusal(study, options) == "corner lowv needs a supply from the study");
        study.corners = {"lowv", "tt"};
        study.corner_supply = {{"lowv", 0.50}, {"tt", 0.5}};
        CHECK(characterise_refusal(study, options) == "corner tt has a fixed supply of 0.70 V, not 0.5 V");
    }
    SECTION("an added point past the extended index or on it, named by file, cell and key")
    {
        const std::string driver = "[liberty]\n[[liberty.cell]]\nname = \"NAND2xp5_ASAP7_75t_R\"\n"
                                   "[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n";
        auto past = sample_study("past.toml", driver + "added_load_ff = [100, 1474.6]\n");
        CHECK(characterise_refusal(past, options) ==
              past.file.string() + " [liberty] [[cell]] BUFx10_ASAP7_75t_R: added_load_ff holds 1474.6, which lies "
                                   "outside the index, 5.76 to 1474.56");
        auto on = sample_study("on.toml", driver + "added_slew_ps = [1280]\n");
        CHECK(characterise_refusal(on, options) ==
              on.file.string() + " [liberty] [[cell]] BUFx10_ASAP7_75t_R: added_slew_ps holds 1280, which is already "
                                 "in the index");
        auto below = sample_study("below.toml", driver + "added_slew_ps = [4.9]\n");
        CHECK_THAT(characterise_refusal(below, options), ContainsSubstring("added_slew_ps holds 4.9, which lies outside"));
    }
    SECTION("a later cell that the kit lacks")
    {
        auto stranger = sample_study("stranger.toml", sample_cells + "[[liberty.cell]]\nname = \"NAND2xp5_nokit_R\"\n");
        CHECK_THAT(characterise_refusal(stranger, options), ContainsSubstring("NAND2xp5_nokit_R"));
    }
}

TEST_CASE("lib each corner's grid extends the kit's indices by doublings up to its own limits", "[lib][pdk]")
{
    auto study = sample_study("reach.toml", "[liberty]\nslew_to_ps = {tt = 2560, lowv = 5120}\n"
                                            "driver_load_to_ff = {tt = 1500, lowv = 3000}\n"
                                            "[[liberty.cell]]\nname = \"BUFx10_ASAP7_75t_R\"\ndriver = true\n"
                                            "[[liberty.cell]]\nname = \"NAND2xp5_ASAP7_75t_R\"\n");
    auto setups = lib::corner_setups(study, {});
    REQUIRE(setups.size() == 2);
    const std::vector<double> kit_slews = {5, 10, 20, 40, 80, 160, 320};
    const std::vector<double> kit_loads = {5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64};
    const std::vector<double> small_loads = {0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04};
    auto with = [](std::vector<double> index, const std::vector<double>& more) {
        index.insert(index.end(), more.begin(), more.end());
        return index;
    };

    const auto& tt = setups[0];
    REQUIRE(tt.corner == "tt");
    REQUIRE(tt.cells.size() == 2);
    for (const auto& cell : tt.cells)
        CHECK(cell.slews == with(kit_slews, {640, 1280, 2560}));
    CHECK(tt.cells[0].loads == with(kit_loads, {737.28, 1474.56}));
    CHECK(tt.cells[1].loads == small_loads);

    const auto& lowv = setups[1];
    REQUIRE(lowv.corner == "lowv");
    REQUIRE(lowv.cells.size() == 2);
    for (const auto& cell : lowv.cells)
        CHECK(cell.slews == with(kit_slews, {640, 1280, 2560, 5120}));
    CHECK(lowv.cells[0].loads == with(kit_loads, {737.28, 1474.56, 2949.12}));
    CHECK(lowv.cells[1].loads == small_loads);

    // --corner keeps only that corner's grid
    lib::CharacteriseOptions options;
    options.corner = "lowv";
    auto alone = lib::corner_setups(study, options);
    REQUIRE(alone.size() == 1);
    CHECK(alone[0].cells[0].slews.back() == 5120);
}

TEST_CASE("lib the committed samples give max_capacitance as the transition reach and max_transition as the last slew", "[lib]")
{
    // hand values from the samples' own tables: in each the rising transition at the 1280 ps input slew is the
    // first to pass 1280 ps, between the two loads around it
    auto crossing = [](double low_load, double low, double high_load, double high) {
        return low_load + (high_load - low_load) * (1280 - low) / (high - low);
    };
    const std::map<std::string, std::map<std::string, double>> reach = {
        {"tt", {{"BUFx10_ASAP7_75t_R", crossing(737.28, 729.477, 1474.56, 1452.43)},    // 1298.71
                {"INVx8_ASAP7_75t_L", crossing(737.28, 936.403, 1474.56, 1617.24)},     // 1109.36
                {"NAND2xp5_ASAP7_75t_R", 23.04}}},                                      // no entry passes
        {"lowv", {{"BUFx10_ASAP7_75t_R", crossing(368.64, 671.22, 737.28, 1329.15)},    // 709.74
                  {"INVx8_ASAP7_75t_L", crossing(737.28, 1252.19, 1474.56, 2325.33)},   // 756.39
                  {"NAND2xp5_ASAP7_75t_R", 23.04}}},
    };
    for (const auto& [corner, cells] : reach) {
        auto path = std::filesystem::path(HALOOP_SOURCE_DIR) / "lib" / "samples" /
                    ("haloop_asap7_" + corner + "_sample.lib");
        auto library = kit::read_liberty(path, {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_L"});
        REQUIRE(library.cells.size() == cells.size());
        for (const auto& [name, cell] : library.cells) {
            INFO(corner << " " << name);
            const auto& output = cell.pins.at("Y");
            REQUIRE_FALSE(output.timing.empty());
            CHECK(output.max_capacitance == Approx(cells.at(name)));
            CHECK(output.max_capacitance <= output.timing.front().rise_transition.index_2.back());

            // at max_capacitance no transition of any arc and input slew passes 1280 ps, and 0.1 fF past it one does,
            // unless max_capacitance is the last load index
            double worst = 0, past = 0;
            for (const auto& arc : output.timing) {
                CHECK(arc.cell_rise.index_1.back() == 1280);
                for (const auto* table : {&arc.rise_transition, &arc.fall_transition})
                    for (double slew : table->index_1) {
                        worst = std::max(worst, table->at(slew, output.max_capacitance));
                        past = std::max(past, table->at(slew, output.max_capacitance + 0.1));
                    }
            }
            CHECK(worst <= 1280 * (1 + 1e-6));
            if (output.max_capacitance < output.timing.front().rise_transition.index_2.back())
                CHECK(past > 1280);
        }

        // every input pin states the last slew index
        auto text = study::read_file(path);
        size_t inputs = 0, limits = 0;
        for (size_t at = text.find("direction : input;"); at != std::string::npos; at = text.find("direction : input;", at + 1))
            ++inputs;
        for (size_t at = text.find("  max_transition : 1280;"); at != std::string::npos;
             at = text.find("  max_transition : 1280;", at + 1))
            ++limits;
        CHECK(inputs == 4);
        CHECK(limits == inputs);
    }
}

TEST_CASE("lib the lowv ratio run must still give the drive ratio of the bus window, to its printed digit", "[lib]")
{
    const std::string cell = lib::lowv_ratio_cell;
    CHECK_NOTHROW(lib::check_bus_ratio(cell, 0.50, 80, 92.16, 1.7876));
    CHECK_NOTHROW(lib::check_bus_ratio(cell, 0.50, 80, 92.16, 1.7884));
    CHECK_THROWS_WITH(lib::check_bus_ratio(cell, 0.50, 80, 92.16, 1.7886),
                      ContainsSubstring("slows by 1.7886 at 0.50 V, while the bus window at lowv is sized with 1.788"));
    CHECK_THROWS_WITH(lib::check_bus_ratio(cell, 0.50, 80, 92.16, 1.7874), ContainsSubstring("slows by 1.7874"));

    // another cell, supply or point measures another ratio
    CHECK_NOTHROW(lib::check_bus_ratio("INVx8_ASAP7_75t_L", 0.50, 80, 92.16, 1.5));
    CHECK_NOTHROW(lib::check_bus_ratio(cell, 0.45, 80, 92.16, 2.5));
    CHECK_NOTHROW(lib::check_bus_ratio(cell, 0.50, 40, 92.16, 1.7));
    CHECK_NOTHROW(lib::check_bus_ratio(cell, 0.50, 80, 46.08, 1.7));
}
