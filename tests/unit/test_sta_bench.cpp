#include <filesystem>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "bench/bench.hpp"
#include "study/source.hpp"
#include "bench/sta.hpp"
#include "study/study.hpp"
#include "study/plan.hpp"
#include "study/runs.hpp"

using namespace haloop;
using Catch::Approx;

namespace {

std::filesystem::path scratch(const std::string& name, const std::string& text)
{
    return scratch_file("haloop-test-sta-bench", name, text);
}

const char* sample_text = R"(name = "s"
corners = ["tt"]

[[sta]]
pair = ["BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
layer = "m6"
edges = ["rise", "fall"]
plain_lengths_um = [500, 900]
train_lengths_um = [400, 575]
check_lengths_um = [550]
)";

std::string with(const std::string& from, const std::string& to)
{
    std::string text = sample_text;
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST_CASE("an sta sample reads its pair, edges and three kinds of length")
{
    auto study = study::read_study(scratch("good.toml", sample_text));
    REQUIRE(study.sta.size() == 1);
    const auto& sample = study.sta.front();
    REQUIRE(sample.pair.driver == "BUFx10_ASAP7_75t_R");
    REQUIRE(sample.edges.size() == 2);
    REQUIRE(sample.train_lengths == std::vector<double>{400, 575});
    REQUIRE(sample.ramp_2080 == 48);
    REQUIRE(sample.load == 2);

    auto points = study::sta_points(sample);
    REQUIRE(points.size() == (2 + 2 + 1) * 2);
    REQUIRE(points.front().name() == "r_m6_500_c_rc_rise");
    REQUIRE(points.back().name() == "r_m6_550_a_rc_fall");
    for (const auto& point : points) {
        REQUIRE_FALSE(point.inductance);
        REQUIRE(point.ramp == Approx(80));
    }
}

TEST_CASE("an sta sample refuses a check length that trained, a bad pair and an unknown key")
{
    REQUIRE_THROWS_AS(study::read_study(scratch("check.toml", with("check_lengths_um = [550]",
                                                                   "check_lengths_um = [575]"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("twice.toml", with("[400, 575]", "[400, 400]"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("plain_twice.toml", with("[500, 900]", "[900, 900]"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("edge_twice.toml", with("[\"rise\", \"fall\"]", "[\"rise\", \"rise\"]"))),
                      Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("pair.toml", with("\"NAND2xp5_ASAP7_75t_R\"]", "]"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("key.toml", with("layer = \"m6\"", "layers = \"m6\""))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("layer.toml", with("layer = \"m6\"", "layer = \"m5\""))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("long.toml", with("[500, 900]", "[500, 5001]"))), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("empty.toml", with("[500, 900]", "[]"))), Error);

    REQUIRE_THROWS_AS(study::read_study(scratch("plain.toml", with("layer = \"m6\"",
                                                                   "layer = \"m6\"\nplain_edges = [\"fall\"]"))),
                      Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("reason.toml", with("layer = \"m6\"",
                                                                    "layer = \"m6\"\nplain_reason = \"why\""))),
                      Error);
    auto single = with("edges = [\"rise\", \"fall\"]", "edges = [\"fall\"]\nplain_edges = [\"rise\"]\nplain_reason = \"why\"");
    REQUIRE_THROWS_AS(study::read_study(scratch("foreign.toml", single)), Error);
    REQUIRE_THROWS_AS(study::read_study(scratch("plain_twice_edge.toml",
                                                with("layer = \"m6\"", "layer = \"m6\"\nplain_edges = [\"fall\", "
                                                                         "\"fall\"]\nplain_reason = \"why\""))),
                      Error);

    std::string twice = sample_text;
    twice += twice.substr(twice.find("[[sta]]"));
    REQUIRE_THROWS_AS(study::read_study(scratch("tag.toml", twice)), Error);
}

TEST_CASE("pattern c may run fewer edges than pattern a, with a reason")
{
    auto study = study::read_study(scratch("fewer.toml", with("layer = \"m6\"", "layer = \"m6\"\nplain_edges = "
                                                                                "[\"fall\"]\nplain_reason = \"why\"")));
    const auto& sample = study.sta.front();
    REQUIRE(sample.plain_edges == std::vector<bus::Wave>{bus::Wave::fall});
    REQUIRE(sample.plain_reason == "why");
    auto points = study::sta_points(sample);
    REQUIRE(points.size() == 2 + (2 + 1) * 2);
    REQUIRE(points.front().name() == "r_m6_500_c_rc_fall");
    REQUIRE(points[1].name() == "r_m6_900_c_rc_fall");
}

TEST_CASE("the R pair's tables end at 368.64 fF and 320 ps, and the ramp gives 64 ps", "[pdk]")
{
    auto source = study::kit_source("tt", std::nullopt);
    auto limits = study::table_limits(source, study::LibertyFrom::kit, {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"});
    REQUIRE(limits.max_capacitance == Approx(368.64));
    REQUIRE(limits.last_slew == Approx(320));
    const auto& header = study::liberty(source, "BUFx10_ASAP7_75t_R").header;
    REQUIRE(study::input_slew(header, 80) == Approx(64));
    auto halved = header;
    halved.slew_derate = 0.5;
    REQUIRE(study::input_slew(halved, 80) == Approx(128));
    halved.slew_derate = 0;
    REQUIRE_THROWS_AS(study::input_slew(halved, 80), Error);
}

TEST_CASE("the last slew index is the least over the arc's tables, in either order")
{
    auto cell_with = [](double first, double second) {
        kit::Cell cell;
        kit::TimingArc arc;
        arc.related_pin = "A";
        arc.cell_rise.index_1 = {5, 80, first};
        arc.cell_fall.index_1 = {5, 80, second};
        arc.rise_transition.index_1 = {5, 80, 640};
        kit::TimingArc other;
        other.related_pin = "B";
        other.cell_rise.index_1 = {5, 10};
        cell.pins["Y"].timing = {other, arc};
        return cell;
    };
    REQUIRE(study::last_slew_index(cell_with(320, 160), "A", "Y") == 160);
    REQUIRE(study::last_slew_index(cell_with(160, 320), "A", "Y") == 160);
    REQUIRE(study::last_slew_index(cell_with(160, 320), "B", "Y") == 10);
    REQUIRE(study::last_slew_index(cell_with(160, 320), "C", "Y") == 0);
}

TEST_CASE("the sta figures take the worst error over every sample, in either order")
{
    study::StaOutcome first, second;
    first.stages = {{"a", 103, 100}};
    first.paths = {{"a", 96, 100}};
    first.warnings = 1;
    first.beyond = 2;
    first.headroom = 30;
    first.figures = {{"r_opposite_factor_rise", 2.6}};
    second.stages = {{"b", 92, 100}};
    second.paths = {{"b", 102, 100}};
    second.headroom = 12;

    for (const auto& outcomes : {std::vector<study::StaOutcome>{first, second},
                                 std::vector<study::StaOutcome>{second, first}}) {
        std::ostringstream out;
        auto figures = study::sta_figures(outcomes, out);
        REQUIRE(study::figure(figures, "worst_stage_error_pct") == Approx(8));
        REQUIRE(study::figure(figures, "worst_path_error_pct") == Approx(4));
        REQUIRE(study::figure(figures, "opensta_warnings") == 1);
        REQUIRE(study::figure(figures, "paths_compared") == 2);
        REQUIRE(study::figure(figures, "paths_beyond_table") == 2);
        REQUIRE(study::figure(figures, "least_table_headroom_pct") == Approx(12));
        REQUIRE(study::figure(figures, "r_opposite_factor_rise") == Approx(2.6));
    }

    // with nothing judged there is no worst error to print, and the bench fails on its own account
    std::ostringstream out;
    auto figures = study::sta_figures({study::StaOutcome{}}, out);
    REQUIRE_THROWS_AS(study::figure(figures, "worst_path_error_pct"), Error);
}

TEST_CASE("the sta goals record every path figure and the fitted factors", "[pdk]")
{
    auto study = study::read_study(scratch("goals.toml", sample_text));
    std::ostringstream out;
    REQUIRE(study::write_goals(study, "sta", out) == 0);
    auto text = out.str();
    REQUIRE(text.find("name = \"sta_r_opposite_factor_fall\"\nfigure = \"sta.r_opposite_factor_fall\"\nstretch = "
                      "true\n\n") != std::string::npos);
    REQUIRE(text.find("name = \"sta_least_table_headroom\"\nfigure = \"sta.least_table_headroom_pct\"\nstretch = "
                      "true\nunit = \"%\"\n") != std::string::npos);
    REQUIRE(text.find("figure = \"sta.r_m6_550_a_rc_fall_spice_slew_ps\"") != std::string::npos);
    REQUIRE(text.find("worst_path_error") == std::string::npos);
}

TEST_CASE("the sta bench fails a sample in which a pattern has no path inside the tables")
{
    auto timed = [](bus::Pattern pattern, double length, study::TimedPath::Role role, bool inside) {
        study::TimedPath entry;
        entry.point.pair = "r";
        entry.point.layer = "m6";
        entry.point.length = length;
        entry.point.pattern = pattern;
        entry.point.edge = bus::Wave::rise;
        entry.spice_stage = 100;
        entry.spice_path = 150;
        entry.timed = true;
        entry.path.stage = 103;
        entry.path.path = 148;
        entry.range.inside = inside;
        entry.range.headroom = inside ? 40 : 0;
        if (!inside)
            entry.range.reasons = {"load 400 fF beyond max_capacitance 368.64 fF"};
        entry.role = role;
        return entry;
    };
    auto any_pin = [](const std::string&) { return true; };
    std::vector<study::TimedPath> sample = {timed(bus::Pattern::c, 500, study::TimedPath::plain, true),
                                            timed(bus::Pattern::a, 400, study::TimedPath::train, true),
                                            timed(bus::Pattern::a, 550, study::TimedPath::check, true)};

    study::StaOutcome whole;
    std::ostringstream out;
    REQUIRE(study::judge_paths(sample, any_pin, whole, out));
    REQUIRE(whole.stages.size() == 2);
    REQUIRE(whole.beyond == 0);

    // pattern a's one unseen length beyond the tables, its training length judged by no one
    sample.back() = timed(bus::Pattern::a, 550, study::TimedPath::check, false);
    study::StaOutcome beyond;
    REQUIRE_FALSE(study::judge_paths(sample, any_pin, beyond, out));
    REQUIRE(beyond.stages.size() == 1);
    REQUIRE(beyond.beyond == 1);
    REQUIRE(out.str().find("# beyond the table: r_m6_550_a_rc_rise: load 400 fF") != std::string::npos);

    // pattern c never timed
    sample.back() = timed(bus::Pattern::a, 550, study::TimedPath::check, true);
    sample.front().timed = false;
    study::StaOutcome untimed;
    REQUIRE_FALSE(study::judge_paths(sample, any_pin, untimed, out));
    REQUIRE(untimed.stages.size() == 1);
}
