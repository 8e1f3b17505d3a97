#include <cmath>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "report/report.hpp"
#include "scratch.hpp"
#include "analysis/crossing.hpp"
#include "bench/noise.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/runs.hpp"

using namespace haloop;
using namespace haloop::study;
using Catch::Approx;

namespace {

// the crossing of one bracket found by bisection against a ratio law, as run_noise narrows it
Bracket bisect(const std::function<double(double)>& ratio, double level, double shortest, double longest)
{
    auto found = crossings({{shortest, ratio(shortest)}, {longest, ratio(longest)}}, level);
    REQUIRE(found.size() == 1);
    auto bracket = found.front();
    while (auto length = next_length(bracket))
        bracket = narrowed(bracket, *length, ratio(*length), level);
    return bracket;
}

std::string convergence_text(const std::string& line)
{
    return "# Convergence of the wire model\n\n## Noise ratio\n\n" + line + "\n\n| corner | length |\n";
}

// a report input of the default study at tt with the pattern a and b runs of each length, their RLC delay and
// glitch a share and a ratio above the RC ones
report::ReportInput report_input(const Study& study, const std::vector<std::tuple<double, double, double>>& points)
{
    report::ReportInput input;
    input.study = &study;
    input.commit = "commit 0123456789ab";
    input.ngspice = "** ngspice-45 : Circuit level simulation program";
    report::CornerRun run;
    run.corner = "tt";
    run.vdd = 0.7;
    for (const auto& [length, delay, glitch] : points) {
        bus::BusPoint a;
        a.pair = "r";
        a.length = length;
        auto a_rlc = a;
        a_rlc.inductance = true;
        auto b = a;
        b.pattern = bus::Pattern::b;
        auto b_rlc = b;
        b_rlc.inductance = true;
        run.bus_points.insert(run.bus_points.end(), {a, a_rlc, b, b_rlc});
        run.bus_figures.insert(run.bus_figures.end(), {{a.name() + "_delay_ps", delay},
                                                       {a_rlc.name() + "_delay_ps", delay + 1},
                                                       {b.name() + "_glitch_mv", glitch},
                                                       {b_rlc.name() + "_glitch_mv", glitch * 1.05}});
    }
    input.corners.push_back(run);
    return input;
}

// a report input of a study without bus runs, with a tt corner at 0.70 V
report::ReportInput bare_input(const Study& study)
{
    report::ReportInput input;
    input.study = &study;
    input.ngspice = "** ngspice-45 : Circuit level simulation program";
    report::CornerRun run;
    run.corner = "tt";
    run.vdd = 0.7;
    input.corners.push_back(run);
    return input;
}

// the default study with its noise sweep's levels and, where lowv is given, lowv at 0.50 V beside tt
Study supply_study(bool lowv)
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    study.noise = NoiseSweep{{1.05}, "reports/convergence.md", 0.00126};
    if (lowv) {
        study.corners = {"tt", "lowv"};
        study.corner_supply["lowv"] = 0.5;
    }
    return study;
}

// a noise curve of the R pair on m6, rising, above 1 and 1 + u at 1000 um and reaching 1.05 at 1500 um without
// passing it, the m6 window, and a derate sample
void add_noise_and_derate(report::CornerRun& run)
{
    NoiseOutcome noise;
    noise.ok = true;
    noise.u = 0.00126;
    noise.levels = {1, 1.00126, 1.05};
    NoiseCurve curve;
    curve.pair = "r";
    curve.layer = "m6";
    curve.sweep = {{1000, 1.04}, {1500, 1.05}};
    curve.points = curve.sweep;
    for (double level : noise.levels)
        curve.thresholds.push_back(threshold(curve.points, level, {}));
    noise.curves = {curve};
    LayerWindow window;
    window.layer = "m6";
    window.resistance = 0.25;
    window.inductance = 0.57e-12;
    window.capacitance = 0.24e-15;
    window.rise_time = 64e-12;
    window.window = inductance_window(window.resistance, window.inductance, window.capacitance, window.rise_time);
    noise.windows = {window};
    run.noise = noise;
    run.derate = {DerateOutcome{}};
}

// tt at 0.70 V and, for a study with lowv, lowv at 0.50 V with the larger pushout and noise ratio, so that the
// letter's table names lowv
report::ReportInput supply_input(const Study& study)
{
    auto input = report_input(study, {{1000, 250, 170}, {1500, 400, 180}});
    add_noise_and_derate(input.corners.front());
    if (study.corners.size() == 2) {
        auto lowv = report_input(study, {{1000, 100, 150}, {1500, 200, 160}}).corners.front();
        lowv.corner = "lowv";
        lowv.vdd = 0.5;
        for (auto& [name, value] : lowv.bus_figures)
            if (name.find("_b_rlc_") != std::string::npos)
                value *= 1.06 / 1.05;
        add_noise_and_derate(lowv);
        input.corners.push_back(lowv);
    }
    return input;
}

// the rows of each Markdown table under its header line
std::map<std::string, std::vector<std::string>> tables(const std::string& text)
{
    std::map<std::string, std::vector<std::string>> found;
    std::string header;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("|", 0) != 0)
            header.clear();
        else if (header.empty())
            header = line;
        else if (line.rfind("|---", 0) != 0)
            found[header].push_back(line);
    }
    return found;
}

// pattern b of the R pair on m6, RC and RLC, rising, at the given lengths
BusSweep rising_sweep(const std::vector<double>& lengths)
{
    BusSweep sweep;
    sweep.pairs = {{"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}};
    sweep.layers = {"m6"};
    sweep.lengths = lengths;
    // push_back, because gcc 12 warns falsely on a vector assigned from a one-element list of enums
    sweep.patterns.push_back(bus::Pattern::b);
    sweep.models = {false, true};
    sweep.edges.push_back(bus::Wave::rise);
    return sweep;
}

}  // namespace

TEST_CASE("crossings of a level between neighbouring lengths", "[noise]")
{
    std::vector<RatioPoint> once{{100, 1.0002}, {200, 1.004}, {500, 1.02}, {1000, 1.036}};
    auto found = crossings(once, 1.01);
    REQUIRE(found.size() == 1);
    CHECK(found[0].short_length == 200);
    CHECK(found[0].long_length == 500);
    CHECK(found[0].upward);

    // a ratio equal to the level does not exceed it
    auto equal = crossings({{100, 1.0}, {200, 1.01}, {300, 1.02}}, 1.01);
    REQUIRE(equal.size() == 1);
    CHECK(equal[0].short_length == 200);

    auto several = crossings({{100, 0.99}, {200, 1.02}, {300, 0.995}, {400, 1.03}}, 1.0);
    REQUIRE(several.size() == 3);
    CHECK(several[0].upward);
    CHECK_FALSE(several[1].upward);
    CHECK(several[2].upward);

    CHECK(crossings({{100, 1.02}, {200, 1.03}}, 1.0).empty());
    CHECK(crossings({{100, 0.98}, {200, 0.99}}, 1.0).empty());

    CHECK_THROWS_AS(crossings({{200, 1.0}, {100, 1.1}}, 1.05), Error);
    CHECK_THROWS_AS(crossings({{100, 1.0}, {100, 1.1}}, 1.05), Error);
    CHECK_THROWS_AS(crossings({{100, 1.0}, {200, std::nan("")}}, 1.05), Error);
}

TEST_CASE("bisection stops at 25 um or seven steps", "[noise]")
{
    Bracket bracket{250, 1.008, 500, 1.02, true, 0};
    REQUIRE(next_length(bracket).has_value());
    CHECK(*next_length(bracket) == 375);

    // just past the width it runs once more, and at the width it stops
    CHECK(next_length({100, 1.0, 126, 1.1, true, 0}).has_value());
    CHECK_FALSE(next_length({100, 1.0, 125, 1.1, true, 0}).has_value());

    // seven steps end it whatever the width
    CHECK(next_length({100, 1.0, 3000, 1.1, true, 6}).has_value());
    CHECK_FALSE(next_length({100, 1.0, 3000, 1.1, true, 7}).has_value());
}

TEST_CASE("narrowing replaces the end on the run's side of a rising and a falling crossing", "[noise]")
{
    Bracket up{250, 1.008, 500, 1.02, true, 0};
    auto above = narrowed(up, 375, 1.015, 1.01);
    CHECK(above.short_length == 250);
    CHECK(above.long_length == 375);
    auto below = narrowed(up, 375, 1.009, 1.01);
    CHECK(below.short_length == 375);
    CHECK(below.long_length == 500);
    CHECK(below.steps == 1);

    Bracket down{250, 1.02, 500, 1.008, false, 0};
    auto still_above = narrowed(down, 375, 1.015, 1.01);
    CHECK(still_above.short_length == 375);
    CHECK(still_above.long_length == 500);
    auto fallen = narrowed(down, 375, 1.005, 1.01);
    CHECK(fallen.short_length == 250);
    CHECK(fallen.long_length == 375);

    CHECK_THROWS_AS(narrowed(up, 250, 1.0, 1.01), Error);
    CHECK_THROWS_AS(narrowed(up, 600, 1.0, 1.01), Error);
    CHECK_THROWS_AS(narrowed(up, 300, std::nan(""), 1.01), Error);
}

TEST_CASE("bisection finds a known crossing within its bracket", "[noise]")
{
    // a law that is not linear, 1.008 at 250 um and 1.0141 at 500 um; its crossing of 1.01 is found by a fine scan
    auto law = [](double length) { return 1 + 0.008 * std::sqrt(length / 250) * (1 + (length - 250) / 1000); };
    double crossing = 0;
    for (double length = 250; length <= 500; length += 0.01)
        if (law(length) > 1.01) {
            crossing = length;
            break;
        }
    auto bracket = bisect(law, 1.01, 250, 500);
    CHECK(bracket.width() <= bisection_width);
    CHECK(bracket.steps == 4);
    CHECK(bracket.short_length < crossing);
    CHECK(bracket.long_length >= crossing);
    CHECK(bracket.interpolated(1.01) == Approx(crossing).margin(2));

    // the widest bracket of a sweep from 100 to 3000 um needs all seven steps
    auto wide = bisect([](double length) { return 1 + length * 1e-5; }, 1.02, 100, 3000);
    CHECK(wide.steps == 7);
    CHECK(wide.width() <= bisection_width);
    CHECK(wide.interpolated(1.02) == Approx(2000).margin(1e-6));
}

TEST_CASE("a bisection run joins the curve in order of length, and a length already there stands once", "[noise]")
{
    std::vector<RatioPoint> points{{250, 1.008}, {500, 1.020}};
    insert_point(points, {375, 1.013});
    insert_point(points, {100, 1.001});
    insert_point(points, {600, 1.025});
    insert_point(points, {250, 1.5});
    insert_point(points, {500, 1.5});
    std::vector<double> lengths, ratios;
    for (const auto& point : points) {
        lengths.push_back(point.length);
        ratios.push_back(point.ratio);
    }
    CHECK(lengths == std::vector<double>{100, 250, 375, 500, 600});
    CHECK(ratios == std::vector<double>{1.001, 1.008, 1.013, 1.020, 1.025});
}

TEST_CASE("the four curve shapes are named as the report gives them", "[noise]")
{
    std::vector<RatioPoint> once{{100, 1.0002}, {500, 1.02}, {1000, 1.036}};
    auto single = threshold(once, 1.01, {{250, 1.008, 275, 1.0104, true, 4}});
    CHECK(single.shape == Shape::once);
    CHECK(single.length().value() == Approx(250 + 0.002 / 0.0024 * 25));
    CHECK(single.words() == "271 um (250 to 275 um)");

    auto first = threshold(once, 1.0, {});
    CHECK(first.shape == Shape::above_at_first);
    CHECK(first.length().value() == 100);
    CHECK(first.words() == "at or below 100 um");

    auto none = threshold(once, 1.05, {});
    CHECK(none.shape == Shape::never_above);
    CHECK_FALSE(none.length().has_value());
    CHECK(none.words() == "none up to 1000 um");

    std::vector<RatioPoint> wavy{{100, 0.99}, {200, 1.02}, {300, 0.995}, {400, 1.03}};
    auto many = threshold(wavy, 1.0,
                          {{100, 0.99, 120, 1.002, true, 3}, {280, 1.001, 300, 0.995, false, 3},
                           {300, 0.995, 320, 1.001, true, 3}});
    CHECK(many.shape == Shape::several);
    CHECK(many.length().value() == Approx(100 + 0.01 / 0.012 * 20));
    CHECK(many.words() == "117 um (100 to 120 um), the first of 3 crossings; down at 283 um (280 to 300 um); "
                          "up at 317 um (300 to 320 um)");

    // a curve above at first that falls and rises again keeps every crossing
    std::vector<RatioPoint> dip{{100, 1.02}, {200, 0.99}, {300, 1.03}};
    auto dipped = threshold(dip, 1.0, {{100, 1.02, 200, 0.99, false, 0}, {200, 0.99, 300, 1.03, true, 0}});
    CHECK(dipped.shape == Shape::above_at_first);
    CHECK(dipped.length().value() == 100);
    CHECK(dipped.words() == "at or below 100 um; down at 167 um (100 to 200 um); up at 225 um (200 to 300 um)");

    CHECK_THROWS_AS(threshold(once, 1.01, {}), Error);
    CHECK_THROWS_AS(threshold({{100, 1.0}}, 1.01, {}), Error);
}

TEST_CASE("u is read from the convergence report's line", "[noise]")
{
    CHECK(read_uncertainty(convergence_text("u = 0.00126 is the largest change of the noise ratio."), "c.md") ==
          0.00126);
    CHECK_THROWS_AS(read_uncertainty(convergence_text("the noise ratio moved little"), "c.md"), Error);
    CHECK_THROWS_AS(read_uncertainty(convergence_text("u = is the largest change"), "c.md"), Error);
    CHECK_THROWS_AS(read_uncertainty(convergence_text("u = 0.0x1 is the largest change"), "c.md"), Error);
    CHECK_THROWS_AS(read_uncertainty(convergence_text("u = 1.5 is the largest change"), "c.md"), Error);
    CHECK_THROWS_AS(read_uncertainty(convergence_text("u = 0.001 is one\nu = 0.002 is another"), "c.md"), Error);
}

TEST_CASE("the inductance window against hand values", "[noise]")
{
    // sqrt(1e-12 x 0.25e-15) = 1.5811e-14 s/um, so 64 ps / (2 x 1.5811e-14) = 2023.9 um;
    // (2 / 0.25) sqrt(1e-12 / 0.25e-15) = 8 x 63.246 = 505.96 um
    auto inverted = inductance_window(0.25, 1e-12, 0.25e-15, 64e-12);
    CHECK(inverted.lower == Approx(2023.9).epsilon(1e-4));
    CHECK(inverted.upper == Approx(505.96).epsilon(1e-4));
    CHECK(inverted.empty());
    CHECK(inverted.words() == "empty (2024 um above 506 um)");

    // 10 ps / (2 x 1.5811e-14) = 316.23 um; (2 / 0.05) x 63.246 = 2529.8 um
    auto open = inductance_window(0.05, 1e-12, 0.25e-15, 10e-12);
    CHECK(open.lower == Approx(316.23).epsilon(1e-4));
    CHECK(open.upper == Approx(2529.8).epsilon(1e-4));
    CHECK_FALSE(open.empty());
    CHECK(open.words() == "316 to 2530 um");

    CHECK_THROWS_AS(inductance_window(0, 1e-12, 0.25e-15, 64e-12), Error);
    CHECK_THROWS_AS(inductance_window(0.25, -1e-12, 0.25e-15, 64e-12), Error);
    CHECK_THROWS_AS(inductance_window(0.25, 1e-12, std::nan(""), 64e-12), Error);
}

TEST_CASE("level tags name 1 + u apart from its value", "[noise]")
{
    CHECK(level_tag(0, 1) == "1");
    CHECK(level_tag(1, 1.00126) == "1_plus_u");
    CHECK(level_tag(2, 1.05) == "1_05");
    CHECK(level_tag(2, 1.01) == "1_01");
}

TEST_CASE("the noise sweep's study keys", "[noise]")
{
    auto report = scratch_file("haloop_noise_study", "convergence.md",
                               convergence_text("u = 0.00126 is the largest change"));
    auto study_text = [&](const std::string& bus, const std::string& noise) {
        return "name = \"n\"\ncorners = [\"tt\"]\n[bus]\npairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]]\n"
               "layers = [\"m6\"]\n" + bus + "\nmodels = [\"rc\", \"rlc\"]\nedges = [\"rise\"]\n[noise]\n" + noise;
    };
    std::string good_bus = "lengths_um = [250, 500]\npatterns = [\"b\"]";
    std::string source = "uncertainty_report = \"" + report.string() + "\"\n";

    auto study = read_study(scratch_file("haloop_noise_study", "good.toml",
                                         study_text(good_bus, source + "levels = [1.01]")));
    REQUIRE(study.noise.has_value());
    CHECK(study.noise->uncertainty == 0.00126);
    CHECK(study.noise->levels == std::vector<double>{1.01});

    auto refused = [&](const std::string& bus, const std::string& noise) {
        CHECK_THROWS_AS(read_study(scratch_file("haloop_noise_study", "bad.toml", study_text(bus, noise))), Error);
    };
    refused("lengths_um = [500]\npatterns = [\"b\"]", source);
    refused("lengths_um = [250, 500]\npatterns = [\"a\"]", source);
    refused("lengths_um = [250, 500, 250]\npatterns = [\"b\"]", source);
    refused(good_bus, source + "levels = [1.0]");
    refused(good_bus, source + "levels = [10.0]");
    CHECK_NOTHROW(read_study(scratch_file("haloop_noise_study", "edge.toml",
                                          study_text(good_bus, source + "levels = [1.0001, 9.99]"))));
    refused(good_bus, source + "levels = [1.05, 1.05]");
    refused(good_bus, source + "levels = [1.05]\nsteps = 3");
    refused(good_bus, "levels = [1.05]");
    refused(good_bus, "uncertainty_report = \"/nonexistent/convergence.md\"\n");
    auto garbled = scratch_file("haloop_noise_study", "garbled.md", convergence_text("u = much is the change"));
    refused(good_bus, "uncertainty_report = \"" + garbled.string() + "\"\n");
}

TEST_CASE("a histogram puts every value in one bin", "[noise]")
{
    auto bins = report::histogram({-0.4, 0.1, 0.15, 2.3, -0.4});
    int total = 0;
    for (const auto& bin : bins)
        total += bin.count;
    CHECK(total == 5);
    CHECK(bins.front().low <= -0.4);
    CHECK(bins.back().high > 2.3);
    CHECK(bins.front().high - bins.front().low == Approx(0.5));

    auto single = report::histogram({3.0, 3.0});
    REQUIRE(single.size() == 1);
    CHECK(single[0].count == 2);
    CHECK(report::histogram({}).empty());
    CHECK_THROWS_AS(report::histogram({1.0, std::nan("")}), Error);
}

TEST_CASE("the default study's report lists what it did not compute", "[noise]")
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{1500, 400, 180}});
    auto made = report::make_report(input, "report");
    const auto& text = made.markdown;
    CHECK(text.find("Generated by `haloop run") != std::string::npos);
    CHECK(text.find("at commit 0123456789ab with ngspice 45, corners tt (0.70 V). Do not edit.") != std::string::npos);
    CHECK(text.find("Circuit level simulation program") == std::string::npos);
    CHECK(text.find("| tt | r | m6 | rise | 1500 | 400.00 | 401.00 | +1.000 | +0.250 |") != std::string::npos);
    CHECK(text.find("| tt | r | m6 | rise | 1500 | 180.00 | 189.00 | 1.05000 |") != std::string::npos);
    CHECK(text.find("| pushout | 9.6 % | +0.250 % |") != std::string::npos);
    CHECK(text.find("| noise ratio | 2.1 | 1.05000 |") != std::string::npos);
    CHECK(text.find("## Not computed") != std::string::npos);
    for (const auto* stage : {"the noise sweep and the threshold length, which studies/noise.toml computes",
                              "the net derate and the late SPEF, which studies/ci-derate.toml computes for the "
                              "m6 wire class of BUFx10_ASAP7_75t_R at tt",
                              "Haloop's own Liberty, which `haloop characterise` writes (studies/ci-lib.toml",
                              "signoff/haloop-lib.toml judges at tt and lowv",
                              "OpenSTA's timing with Haloop's own Liberty at lowv and past the kit's tables, which "
                              "studies/ci-lib-sta.toml computes for the R pair at tt and lowv and studies/sta.toml "
                              "computes with the full library of studies/lib.toml up to 3000 um at tt",
                              "the noise sweep at lowv, which studies/noise.toml computes beside tt",
                              "the pushout, noise thresholds and derate of every wire class, length band and corner, "
                              "which no study computes yet (plan:study:classes in signoff/pending)",
                              "OpenSTA's stage and path delays against ngspice, which studies/ci-sta.toml",
                              "the inductance window of Ismail, Friedman and Neves, which studies/noise.toml"})
        CHECK(text.find(stage) != std::string::npos);
    CHECK(text.find("## Threshold length") == std::string::npos);
    CHECK(text.find("not built") == std::string::npos);
    // the RC errors of one point each: -0.249 % in delay and -4.76 % in glitch
    CHECK(text.find("RC against RLC in far-end delay, pattern a: 1 points, from -0.249 %") != std::string::npos);
    CHECK(text.find("RC against RLC in far-end glitch, pattern b: 1 points, from -4.762 %") != std::string::npos);
}

TEST_CASE("the report says what patterns a, b and c do to each signal", "[noise]")
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{1000, 250, 170}});
    auto& run = input.corners.front();
    bus::BusPoint c;
    c.pair = "r";
    c.length = 1000;
    c.pattern = bus::Pattern::c;
    auto c_rlc = c;
    c_rlc.inductance = true;
    run.bus_points.insert(run.bus_points.end(), {c, c_rlc});
    run.bus_figures.insert(run.bus_figures.end(), {{c.name() + "_delay_ps", 190}, {c_rlc.name() + "_delay_ps", 189}});
    const auto text = report::make_report(input, "report").markdown;

    CHECK(text.find("far-end delay of pattern a, the victim switching, its two adjacent signals switching against "
                    "the victim's edge and every other signal switching with it.") != std::string::npos);
    CHECK(text.find("far-end glitch of pattern b, the victim held at its final level, its two adjacent signals "
                    "switching against the victim's edge and every other signal switching with it.") !=
          std::string::npos);
    CHECK(text.find("Pattern c, the victim switching and every other signal held at its initial level, gives these "
                    "delays.") != std::string::npos);
    CHECK(text.find("| tt | r | m6 | rise | 1000 | 190.00 | 189.00 | -1.000 |") != std::string::npos);
    CHECK(text.find("both neighbours switching with the victim") == std::string::npos);
    CHECK(text.find(" fF load on each receiver. ngspice steps by at most the smaller of the 5 ps step") !=
          std::string::npos);
}

TEST_CASE("the report's figures are drawn by gnuplot beside their CSV", "[noise]")
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{500, 150, 120}, {1000, 250, 170}, {1500, 400, 180}});

    ScratchPool scratch("haloop_report");
    auto markdown = scratch.path / "study.md";
    report::write_report(input, markdown);
    CHECK(std::filesystem::exists(markdown));
    CHECK(std::filesystem::exists(scratch.path / "study" / "rc_delay_error.csv"));
    CHECK(std::filesystem::exists(scratch.path / "study" / "rc_delay_error.gp"));
    REQUIRE(std::filesystem::exists(scratch.path / "study" / "rc_delay_error.svg"));
    CHECK(std::filesystem::file_size(scratch.path / "study" / "rc_delay_error.svg") > 1000);
    CHECK_FALSE(std::filesystem::exists(scratch.path / "study" / "rc_delay_error.gp.log"));

    // the pushout CSV opens with its comment line and the column names, and gnuplot draws its three rows
    // and the key's sample, so that neither line is read as a point and no row is lost
    std::ifstream csv(scratch.path / "study" / "pushout_tt_r_m6_rise.csv");
    std::string first, second;
    std::getline(csv, first);
    std::getline(csv, second);
    CHECK(first.rfind("# generated by `haloop run ", 0) == 0);
    CHECK(second == "length_um,pushout_ps");
    std::ifstream svg(scratch.path / "study" / "pushout.svg");
    std::string drawn((std::istreambuf_iterator<char>(svg)), std::istreambuf_iterator<char>());
    size_t points = 0;
    for (auto at = drawn.find("#gpPt0'"); at != std::string::npos; at = drawn.find("#gpPt0'", at + 1))
        ++points;
    CHECK(points == 3 + 1);
}

TEST_CASE("every CSV and gnuplot script of a report names its run in its first line", "[noise]")
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{1000, 250, 170}, {1500, 400, 180}});
    auto made = report::make_report(input, "report");
    auto generated = "# generated by `haloop run " + study.file.generic_string() +
                     "` at commit 0123456789ab; do not edit\n";
    REQUIRE(made.files.size() >= 6);
    for (const auto& file : made.files) {
        INFO(file.name);
        CHECK(file.text.rfind(generated, 0) == 0);
        CHECK(file.text.find("skip") == std::string::npos);
    }
}

TEST_CASE("a report refuses an ngspice version line that it cannot read", "[noise]")
{
    CHECK(report::ngspice_name("** ngspice-45 : Circuit level simulation program") == "ngspice 45");
    CHECK(report::ngspice_name("ngspice-45 : Circuit level simulation program") == "ngspice 45");
    CHECK(report::ngspice_name("ngspice-45") == "ngspice 45");
    CHECK(report::ngspice_name("** ngspice-42+ : Circuit level simulation program") == "ngspice 42+");
    CHECK(report::ngspice_name("** ngspice-40.1 : Circuit level simulation program") == "ngspice 40.1");
    for (const auto* line : {"", "******", "** ngspice : Circuit level simulation program",
                             "** ngspice- : Circuit level simulation program",
                             "** ngspice-forty : Circuit level simulation program",
                             "** ngspice-45x : Circuit level simulation program",
                             "** ngspice-45: Circuit level simulation program", "** ngspice-45 Circuit",
                             "** Compiled with KLU Direct Linear Solver", "ngspice-45 : x\n** ngspice-46 : y"}) {
        INFO(line);
        CHECK_THROWS_AS(report::ngspice_name(line), Error);
    }

    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{1500, 400, 180}});
    input.ngspice = "** Compiled with KLU Direct Linear Solver";
    CHECK_THROWS_AS(report::make_report(input, "report"), Error);
    ScratchPool scratch("haloop_report_version");
    CHECK_THROWS_AS(report::write_report(input, scratch.path / "study.md"), Error);
    CHECK_FALSE(std::filesystem::exists(scratch.path / "study.md"));
    CHECK_FALSE(std::filesystem::exists(scratch.path / "study"));
}

TEST_CASE("every pending key and file that a report names exists", "[noise]")
{
    std::set<std::string> keys;
    std::ifstream pending(std::string(HALOOP_SOURCE_DIR) + "/signoff/pending");
    for (std::string line; std::getline(pending, line);)
        if (!line.empty() && line[0] != '#')
            keys.insert(line.substr(0, line.find_first_of(" \t")));
    REQUIRE(!keys.empty());

    auto check = [&](const std::string& text) {
        static const std::regex key(R"(plan:[A-Za-z0-9_:]+)");
        static const std::regex file(R"((studies|signoff|reports)/[A-Za-z0-9_.-]+\.(toml|md))");
        size_t cited = 0;
        for (auto it = std::sregex_iterator(text.begin(), text.end(), key); it != std::sregex_iterator(); ++it) {
            INFO(it->str());
            CHECK(keys.count(it->str()) == 1);
            ++cited;
        }
        CHECK(cited > 0);
        for (auto it = std::sregex_iterator(text.begin(), text.end(), file); it != std::sregex_iterator(); ++it) {
            INFO(it->str());
            CHECK(std::filesystem::exists(std::string(HALOOP_SOURCE_DIR) + "/" + it->str()));
        }
    };

    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    check(report::make_report(report_input(study, {{1500, 400, 180}}), "report").markdown);
    auto checks = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/checks.toml");
    check(report::make_report(bare_input(checks), "report").markdown);
}

TEST_CASE("the letter's table takes the study's largest pushout and noise ratio in either order", "[noise]")
{
    // the longer wire has the larger pushout (+1 ps on 50 ps, 2 %, against +1 ps on 100 ps) and the larger ratio,
    // 1.05 on a glitch of 200 mV against 1.05 on 100 mV with 1 mV less on the RLC side
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    for (const auto& order : {std::vector<std::tuple<double, double, double>>{{1000, 100, 100}, {1500, 50, 200}},
                              std::vector<std::tuple<double, double, double>>{{1500, 50, 200}, {1000, 100, 100}}}) {
        auto input = report_input(study, order);
        auto& figures = input.corners.front().bus_figures;
        for (auto& [name, value] : figures)
            if (name == "r_m6_1000_b_rlc_rise_glitch_mv")
                value -= 1;
        auto text = report::make_report(input, "report").markdown;
        CHECK(text.find("| pushout | 9.6 % | +2.000 % | tt r m6 1500 um rise |") != std::string::npos);
        CHECK(text.find("| noise ratio | 2.1 | 1.05000 | tt r m6 1500 um rise |") != std::string::npos);
    }
}

TEST_CASE("the report draws the cells' and OpenSTA's errors where the study has them", "[noise]")
{
    auto study = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/default.toml");
    auto input = report_input(study, {{1500, 400, 180}});
    auto& run = input.corners.front();
    CellSummary cells;
    CellError error;
    error.delay_error = 3.5;
    error.slew_error = -2.25;
    cells.errors = {error};
    run.cells = cells;
    StaOutcome sta;
    sta.stages = {{"r_m6_500_c_rc_rise", 110, 100}};
    sta.paths = {{"r_m6_500_c_rc_rise", 95, 100}};
    run.sta = {sta};

    auto made = report::make_report(input, "report");
    const auto& text = made.markdown;
    CHECK(text.find("Cell delay against the kit's tables: 1 points, from +3.500 %") != std::string::npos);
    CHECK(text.find("Cell slew against the kit's tables: 1 points, from -2.250 %") != std::string::npos);
    CHECK(text.find("OpenSTA stage delay against ngspice: 1 points, from +10.000 %") != std::string::npos);
    CHECK(text.find("OpenSTA path delay against ngspice: 1 points, from -5.000 %") != std::string::npos);
    CHECK(text.find("which studies/ci-cells.toml computes") == std::string::npos);
    CHECK(text.find("which studies/ci-sta.toml computes") == std::string::npos);
    size_t scripts = 0;
    for (const auto& file : made.files)
        scripts += file.name.size() > 3 && file.name.substr(file.name.size() - 3) == ".gp";
    CHECK(scripts == made.scripts.size());
    CHECK(made.scripts.size() == 6);

    auto checks = read_study(std::string(HALOOP_SOURCE_DIR) + "/studies/checks.toml");
    auto none = report::make_report(bare_input(checks), "report").markdown;
    CHECK(none.find("## Errors") == std::string::npos);
    CHECK(none.find("the bus runs, the pushout and the noise ratio, which studies/noise.toml computes") !=
          std::string::npos);
}

TEST_CASE("a report of tt and lowv names each supply in its title and in every table and figure", "[noise]")
{
    auto study = supply_study(true);
    auto made = report::make_report(supply_input(study), "report");
    const auto& text = made.markdown;
    CHECK(text.rfind("# Study default at 0.70 V (tt) and 0.50 V (lowv)\n", 0) == 0);
    CHECK(text.find("corners tt (0.70 V), lowv (0.50 V). Do not edit.") != std::string::npos);
    CHECK(text.find("| lowv (0.50 V) | r | m6 | rise | 1500 | 200.00 | 201.00 | +1.000 | +0.500 |") !=
          std::string::npos);
    CHECK(text.find("| tt (0.70 V) | r | m6 | rise | 1500 | 180.00 | 189.00 | 1.05000 |") != std::string::npos);
    CHECK(text.find("| lowv (0.50 V) | r | m6 | rise | 1.05 | none up to 1500 um | 0 | none |") !=
          std::string::npos);
    CHECK(text.find("| lowv (0.50 V) | classes_judged | 0 |") != std::string::npos);
    CHECK(text.find("| pushout | 9.6 % | +1.000 % | lowv (0.50 V) r m6 1000 um rise |") != std::string::npos);
    CHECK(text.find("| noise ratio | 2.1 | 1.06000 | lowv (0.50 V) r m6 1000 um rise |") != std::string::npos);

    // the pushout, noise ratio, threshold, derate and letter tables; the window holds no corner
    auto found = tables(text);
    size_t judged = 0;
    for (const auto& [header, rows] : found) {
        INFO(header);
        if (header.rfind("| layer |", 0) == 0)
            continue;
        ++judged;
        size_t lowv = 0;
        for (const auto& row : rows) {
            INFO(row);
            bool tt = row.find("tt (0.70 V)") != std::string::npos;
            bool low = row.find("lowv (0.50 V)") != std::string::npos;
            CHECK(tt != low);
            lowv += low;
        }
        CHECK(lowv > 0);
    }
    CHECK(judged == 5);
    CHECK(text.find("| tt |") == std::string::npos);
    CHECK(text.find("| lowv |") == std::string::npos);

    CHECK(text.find("![noise ratio against length, lowv (0.50 V) r m6](report/noise_ratio_lowv_r_m6.svg)") !=
          std::string::npos);
    std::map<std::string, std::string> scripts;
    for (const auto& file : made.files)
        scripts[file.name] = file.text;
    REQUIRE(scripts.count("pushout.gp") == 1);
    CHECK(scripts["pushout.gp"].find("title \"lowv (0.50 V) r m6 rise\"") != std::string::npos);
    CHECK(scripts["pushout.gp"].find("title \"tt (0.70 V) r m6 rise\"") != std::string::npos);
    REQUIRE(scripts.count("noise_ratio_lowv_r_m6.gp") == 1);
    CHECK(scripts["noise_ratio_lowv_r_m6.gp"].find("title \"lowv (0.50 V) r m6 rise\"") != std::string::npos);
    REQUIRE(scripts.count("noise_ratio_tt_r_m6.gp") == 1);
    CHECK(scripts["noise_ratio_tt_r_m6.gp"].find("title \"tt (0.70 V) r m6 rise\"") != std::string::npos);
    CHECK(scripts.count("pushout_lowv_r_m6_rise.csv") == 1);
}

TEST_CASE("a report of tt alone keeps its title and names the corner alone in its tables", "[noise]")
{
    auto study = supply_study(false);
    auto made = report::make_report(supply_input(study), "report");
    const auto& text = made.markdown;
    CHECK(text.rfind("# Study default\n", 0) == 0);
    CHECK(text.find("corners tt (0.70 V). Do not edit.") != std::string::npos);
    CHECK(text.find("(0.70 V)") == text.rfind("(0.70 V)"));
    CHECK(text.find("| tt | r | m6 | rise | 1500 | 400.00 | 401.00 | +1.000 | +0.250 |") != std::string::npos);
    CHECK(text.find("| tt | r | m6 | rise | 1500 | 180.00 | 189.00 | 1.05000 |") != std::string::npos);
    CHECK(text.find("| tt | r | m6 | rise | 1.05 | none up to 1500 um | 0 | none |") != std::string::npos);
    CHECK(text.find("| tt | classes_judged | 0 |") != std::string::npos);
    CHECK(text.find("| pushout | 9.6 % | +0.400 % | tt r m6 1000 um rise |") != std::string::npos);
    CHECK(text.find("![noise ratio against length, tt r m6](report/noise_ratio_tt_r_m6.svg)") != std::string::npos);
    for (const auto& file : made.files)
        if (file.name == "pushout.gp" || file.name == "noise_ratio_tt_r_m6.gp") {
            INFO(file.name);
            CHECK(file.text.find("title \"tt r m6 rise\"") != std::string::npos);
        }
}

TEST_CASE("a report refuses a corner without a supply", "[noise]")
{
    auto study = supply_study(true);
    for (double vdd : {0.0, -0.0, -0.5, std::nan(""), HUGE_VAL}) {
        INFO(vdd);
        auto input = supply_input(study);
        input.corners.back().vdd = vdd;
        CHECK_THROWS_AS(report::make_report(input, "report"), Error);
        ScratchPool scratch("haloop_report_supply");
        CHECK_THROWS_AS(report::write_report(input, scratch.path / "study.md"), Error);
        CHECK_FALSE(std::filesystem::exists(scratch.path / "study.md"));
        CHECK_FALSE(std::filesystem::exists(scratch.path / "study"));
    }

    // tt alone is refused alike, and the least supply that prints is taken
    auto alone = supply_study(false);
    auto input = supply_input(alone);
    input.corners.front().vdd = 0;
    CHECK_THROWS_AS(report::make_report(input, "report"), Error);
    input.corners.front().vdd = 0.01;
    CHECK(report::make_report(input, "report").markdown.find("corners tt (0.01 V).") != std::string::npos);
}

TEST_CASE("the plan shares each interval's bisection steps: (3 + 5) steps x 2 runs / 2 intervals = 8 runs a level",
          "[noise][pdk]")
{
    auto sweep = rising_sweep({1100, 100, 300});
    NoiseSweep noise;
    noise.levels = {1.05};
    size_t charged = 0;
    auto bisection = assumed_bisection(kit_source("tt", std::nullopt), sweep, noise, [&](const spice::Deck&) {
        ++charged;
        return 2.0;
    });

    // 100 to 300 um narrows at 200, 250 and 275 um, 300 to 1100 um at 700, 900, 1000, 1050 and 1075 um
    CHECK(charged == 4);
    CHECK(bisection.runs == Approx(3 * 8.0));
    REQUIRE(bisection.seconds.size() == 3);
    for (double seconds : bisection.seconds)
        CHECK(seconds == Approx(8 * 2.0));
}

TEST_CASE("the plan's bisection estimate refuses a sweep of one length", "[noise][pdk]")
{
    auto sweep = rising_sweep({300});
    NoiseSweep noise;
    noise.levels = {1.05};
    size_t charged = 0;
    auto charge = [&](const spice::Deck&) {
        ++charged;
        return 2.0;
    };
    CHECK_THROWS_AS(assumed_bisection(kit_source("tt", std::nullopt), sweep, noise, charge), Error);
    sweep.lengths.clear();
    CHECK_THROWS_AS(assumed_bisection(kit_source("tt", std::nullopt), sweep, noise, charge), Error);
    CHECK(charged == 0);
}
