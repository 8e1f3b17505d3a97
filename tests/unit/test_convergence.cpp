#include <cmath>
#include <filesystem>
#include <functional>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "report/report.hpp"
#include "scratch.hpp"
#include "bench/convergence.hpp"
#include "analysis/crossing.hpp"
#include "wire/ladder.hpp"
#include "bench/bus.hpp"

using namespace haloop;
using Catch::Matchers::ContainsSubstring;
using Catch::Approx;

namespace {

std::filesystem::path scratch(const std::string& name, const std::string& text)
{
    return scratch_file("haloop-test-convergence", name, text);
}

study::Study sample()
{
    study::Study study;
    study.name = "convergence";
    study.file = "studies/convergence.toml";
    study.corners = {"tt", "ss"};
    study::BusSweep bus;
    bus.pairs = {{"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}};
    bus.layers = {"m6"};
    bus.lengths = {100, 1000};
    bus.patterns = {bus::Pattern::a, bus::Pattern::b};
    bus.models = {false, true};
    bus.edges.push_back(bus::Wave::rise);
    study.bus = bus;
    study::Convergence convergence;
    convergence.report = "reports/convergence.md";
    convergence.refinements = {{2, 5, {100, 1000}, {}, {}}, {4, 5, {100}, {}, {}}, {1, 1, {100, 1000}, {}, {}}};
    study.convergence = convergence;
    return study;
}

// a change per cent of a refined run, given its corner, point, part and the base count's multiple
using Shift = std::function<double(const std::string&, const bus::BusPoint&, const std::string&, int)>;

// every figure of the sample's runs: delay 100 ps, slews 50 ps, glitch 80 mV RC and 90 mV RLC, moved by shift
study::CornerFigures figures(const study::Study& study, const Shift& shift)
{
    study::CornerFigures out;
    for (const auto& corner : study.corners) {
        study::Figures figures;
        for (double length : study.bus->lengths)
            for (auto pattern : study.bus->patterns)
                for (bool inductance : study.bus->models)
                  for (auto edge : study.bus->edges) {
                    bus::BusPoint point;
                    point.pair = study::pair_tag(study.bus->pairs.front());
                    point.length = length;
                    point.pattern = pattern;
                    point.inductance = inductance;
                    point.edge = edge;
                    int count = wire::letter_sections(length);
                    std::vector<std::pair<bus::BusPoint, int>> runs{{point, 1}};
                    for (const auto& refinement : study.convergence->refinements) {
                        if (!refinement.runs_at(point, corner))
                            continue;
                        auto refined = point;
                        if (refinement.factor != 1)
                            refined.sections = refinement.factor * count;
                        refined.step = refinement.step;
                        runs.push_back({refined, refinement.factor});
                    }
                    for (const auto& [run, factor] : runs)
                        for (const auto& part : study::point_parts(pattern)) {
                            double base = part.find("glitch") != std::string::npos ? (inductance ? 90 : 80)
                                          : part.find("slew") != std::string::npos ? 50
                                                                                    : 100;
                            double moved = run.name() == point.name() ? 0 : shift(corner, run, part, factor);
                            figures.push_back({run.name() + "_" + part, base * (1 + moved / 100)});
                        }
                }
        // noise ratios from the glitches, as bus_outcome forms them
        std::map<std::string, double> known(figures.begin(), figures.end());
        for (const auto& [name, value] : std::vector<std::pair<std::string, double>>(figures))
            for (std::string edge : {"rise", "fall"}) {
                auto at = name.find("_b_rc_" + edge);
                if (at == std::string::npos || name.substr(name.size() - 10) != "_glitch_mv" ||
                    name.find("rxglitch") != std::string::npos)
                    continue;
                std::string rlc = name;
                rlc.replace(at, 10, "_b_rlc_" + edge);
                std::string variant = name.substr(at + 10, name.size() - 10 - at - 10);
                std::string stem = name.substr(0, at) + "_" + edge + variant + "_noise_ratio";
                figures.push_back({stem, known.at(rlc) / value});
            }
        out.push_back({corner, figures});
    }
    return out;
}

}  // namespace

TEST_CASE("convergence keeps the letter's count when every change is within the limits")
{
    auto study = sample();
    auto result = study::converge(study, figures(study, [](auto&, auto&, auto&, int) { return 0.5; }));
    REQUIRE(result.sections.size() == 2);
    REQUIRE(result.sections[0].chosen == 2);
    REQUIRE(result.sections[1].chosen == 4);
    REQUIRE(result.step_converged);
    REQUIRE(result.changes.size() == 2 * 2 * (4 + 2 + 4 + 2));
    REQUIRE(result.changes.front().changes[0] == Approx(0.5));
    REQUIRE(result.changes.front().changes[1].has_value());
    REQUIRE_FALSE(result.changes.back().changes[1].has_value());
}

TEST_CASE("a change just past 1 % on delay or 2 % on glitch takes the next count")
{
    auto study = sample();
    for (auto [part, over, under] : {std::tuple{"delay_ps", 1.01, 0.99}, std::tuple{"glitch_mv", 2.01, 1.99}}) {
        std::string name = part;
        // N to 2N just past the limit at 100 um only in ss; 2N to 4N within it
        auto past = [&](const std::string& corner, const bus::BusPoint& point, const std::string& each, int factor) {
            if (corner != "ss" || each != name || point.length != 100 || factor == 1)
                return 0.0;
            return over;
        };
        auto result = study::converge(study, figures(study, past));
        INFO(name);
        REQUIRE(result.sections[0].chosen == 4);
        REQUIRE(result.sections[0].reason.find(name) != std::string::npos);
        REQUIRE(result.sections[1].chosen == 4);

        auto within = [&](const std::string& corner, const bus::BusPoint& point, const std::string& each, int factor) {
            return past(corner, point, each, factor) == 0 ? 0.0 : under;
        };
        REQUIRE(study::converge(study, figures(study, within)).sections[0].chosen == 2);
    }
}

TEST_CASE("a count with no finer run is not shown converged")
{
    auto study = sample();
    auto past = [](auto&, const bus::BusPoint& point, const std::string& part, int factor) {
        return point.length == 1000 && part == "delay_ps" && factor == 2 ? -1.5 : 0.0;
    };
    auto result = study::converge(study, figures(study, past));
    REQUIRE(result.sections[1].chosen == 0);
    REQUIRE(result.sections[1].reason.find("no finer run") != std::string::npos);
    REQUIRE(result.sections[0].chosen == 2);
}

TEST_CASE("a change of the step past 1 % on delay fails the step, and slews are not judged")
{
    auto study = sample();
    auto step = [](auto&, const bus::BusPoint& point, const std::string& part, int factor) {
        if (factor == 1 && part == "slew1090_ps")
            return 30.0;
        return factor == 1 && part == "delay_ps" && point.length == 1000 ? 1.01 : 0.0;
    };
    auto result = study::converge(study, figures(study, step));
    REQUIRE_FALSE(result.step_converged);
    REQUIRE(result.step_delay_pct == Approx(1.01));
    REQUIRE(result.sections[0].chosen == 2);

    auto slews = [](auto&, const bus::BusPoint&, const std::string& part, int) {
        return part == "slew1090_ps" ? 30.0 : 0.0;
    };
    result = study::converge(study, figures(study, slews));
    REQUIRE(result.step_converged);
    REQUIRE(result.sections[0].chosen == 2);
}

TEST_CASE("u is the largest move of the noise ratio, in either order and sign")
{
    auto study = sample();
    for (bool swap : {false, true}) {
        // the RLC glitch moves 3 % at one length and -4 % at the other under 2N
        auto shift = [&](auto&, const bus::BusPoint& point, const std::string& part, int factor) {
            if (part != "glitch_mv" || !point.inductance || factor != 2)
                return 0.0;
            bool first = (point.length == 100) != swap;
            return first ? 3.0 : -4.0;
        };
        auto result = study::converge(study, figures(study, shift));
        INFO("swap " << swap);
        REQUIRE(result.u == Approx(90.0 / 80 * 0.04));
    }
}

TEST_CASE("a missing figure fails the convergence study")
{
    auto study = sample();
    auto all = figures(study, [](auto&, auto&, auto&, int) { return 0.0; });
    auto& tt = all.front().second;
    tt.erase(std::remove_if(tt.begin(), tt.end(),
                            [](const auto& entry) { return entry.first == "r_m6_1000_b_rlc_rise_n8_glitch_mv"; }),
             tt.end());
    REQUIRE_THROWS_AS(study::converge(study, all), Error);
    REQUIRE_THROWS_AS(study::converge(study, {}), Error);
}

TEST_CASE("the report names its run and the count it chose")
{
    auto study = sample();
    auto result = study::converge(study, figures(study, [](auto&, auto&, auto&, int) { return 0.5; }));
    auto text = study::convergence_report(study, result, "abc123",
                                          report::ngspice_name("** ngspice-45 : Circuit level simulation program"));
    REQUIRE(text.find("commit abc123 with ngspice 45, corners tt, ss. Do not edit.") != std::string::npos);
    REQUIRE(text.find("Circuit level simulation program") == std::string::npos);
    REQUIRE(text.find("| 1000 | 4 | 4 (N) |") != std::string::npos);
    REQUIRE(text.find("| tt | 100 | rise | a | RC | delay (ps) | 100.00 | +0.50 % | +0.50 % | +0.50 % |") !=
            std::string::npos);
}

TEST_CASE("a refinement named for one edge and corner runs there alone")
{
    auto study = sample();
    study.bus->edges = {bus::Wave::rise, bus::Wave::fall};
    study.convergence->refinements = {{2, 5, {100, 1000}, {bus::Wave::rise}, {}},
                                      {2, 5, {1000}, {bus::Wave::fall}, {"tt"}}};
    auto result = study::converge(study, figures(study, [](const std::string& corner, const bus::BusPoint& point,
                                                          auto&, int) {
        return point.edge == bus::Wave::fall ? (corner == "tt" ? 0.4 : 99.0) : 0.2;
    }));
    size_t fall_tt = 0, fall_ss = 0;
    for (const auto& change : result.changes) {
        if (change.point.edge != bus::Wave::fall)
            continue;
        bool second = change.changes[1].has_value();
        REQUIRE(!change.changes[0]);
        REQUIRE(second == (change.corner == "tt" && change.point.length == 1000));
        if (second)
            REQUIRE(*change.changes[1] == Approx(0.4));
        (change.corner == "tt" ? fall_tt : fall_ss) += second;
    }
    REQUIRE(fall_tt > 0);
    REQUIRE(fall_ss == 0);
    REQUIRE(result.sections.size() == 2);
    REQUIRE(result.sections[1].chosen == 4);
    auto text = study::convergence_report(study, result, "abc123", report::ngspice_name("ngspice-45"));
    REQUIRE(text.find("with ngspice 45, corners") != std::string::npos);
    REQUIRE(text.find("on the rising and falling edges") != std::string::npos);
    REQUIRE(text.find("| 2N (rise) | 2N (fall, tt) |") != std::string::npos);
    REQUIRE(text.find("| ss | 1000 | fall | a | RC | delay (ps) | 100.00 | | |") != std::string::npos);

    bus::BusPoint point;
    point.length = 1000;
    point.edge = bus::Wave::fall;
    const auto& refinement = study.convergence->refinements[1];
    REQUIRE(refinement.runs_at(point, "tt"));
    REQUIRE(!refinement.runs_at(point, "ss"));
    point.edge = bus::Wave::rise;
    REQUIRE(!refinement.runs_at(point, "tt"));
    point.edge = bus::Wave::fall;
    point.length = 100;
    REQUIRE(!refinement.runs_at(point, "tt"));
}

TEST_CASE("study files refuse a garbled convergence or checks table")
{
    const std::string bus = "corners = [\"tt\"]\n[bus]\npairs = [[\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]]\n"
                            "layers = [\"m6\"]\nlengths_um = [100, 1000]\npatterns = [\"a\"]\nmodels = [\"rc\"]\n"
                            "edges = [\"rise\"]\n";
    auto good = study::read_study(scratch("good.toml", bus + "[convergence]\nreport = \"r.md\"\n"
                                                             "[[convergence.refine]]\nsections = 2\nlengths_um = [100]\n"
                                                             "[[convergence.refine]]\nstep_ps = 1\nlengths_um = [1000]\n"));
    REQUIRE(good.convergence->refinements.size() == 2);
    REQUIRE(good.convergence->refinements[0].label() == "2N");
    REQUIRE(good.convergence->refinements[1].label() == "1 ps");
    auto named = study::read_study(scratch("named.toml", bus + "[convergence]\nreport = \"r.md\"\n"
                                                             "[[convergence.refine]]\nsections = 2\nlengths_um = [100]\n"
                                                             "edges = [\"rise\"]\ncorners = [\"tt\"]\n"));
    REQUIRE(named.convergence->refinements[0].edges == std::vector<bus::Wave>{bus::Wave::rise});
    REQUIRE(named.convergence->refinements[0].corners == std::vector<std::string>{"tt"});

    for (const auto& bad : {
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2\nlengths_um = [300]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2\nstep_ps = 1\nlengths_um = [100]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nlengths_um = [100]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2.5\nlengths_um = [100]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2\nlengths_um = [100]\ncolour = 1\n",
             "[convergence]\n[[convergence.refine]]\nsections = 2\nlengths_um = [100]\n",
             "[convergence]\nreport = \"r.md\"\n",
             "[convergence]\nreport = \"../r.md\"\n[[convergence.refine]]\nsections = 2\nlengths_um = [100]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2\nlengths_um = [100]\nedges = [\"fall\"]\n",
             "[convergence]\nreport = \"r.md\"\n[[convergence.refine]]\nsections = 2\nlengths_um = [100]\ncorners = [\"ss\"]\n",
             "[checks]\nlayer = \"m5\"\n",
             "[checks]\nlength_um = -1\n",
             "[checks]\ncolour = 1\n",
         }) {
        INFO(bad);
        REQUIRE_THROWS_AS(study::read_study(scratch("bad.toml", bus + bad)), Error);
    }
    REQUIRE_THROWS_AS(study::read_study(scratch("nobus.toml", "corners = [\"tt\"]\n[convergence]\nreport = \"r.md\"\n"
                                                              "[[convergence.refine]]\nsections = 2\nlengths_um = [100]\n")),
                      Error);
    auto checks = study::read_study(scratch("checks.toml", "corners = [\"tt\"]\n[checks]\nfrequency_ghz = 2\n"));
    REQUIRE(checks.checks->frequency == Approx(2e9));
    REQUIRE(checks.checks->length == 1000);
}

TEST_CASE("a study without pattern b reports no u and no glitch step, and a noise study can't read u from it")
{
    auto study = sample();
    study.bus->patterns = {bus::Pattern::a};
    auto result = study::converge(study, figures(study, [](auto&, auto&, auto&, int) { return 0.5; }));
    auto text = study::convergence_report(study, result, "abc123", report::ngspice_name("ngspice-45"));
    REQUIRE(text.find("The study runs no pattern b, so the noise ratio and its uncertainty u are not measured.") !=
            std::string::npos);
    REQUIRE(text.find("The study runs no pattern b, so no glitch was measured.") != std::string::npos);
    REQUIRE(text.find("\nu = ") == std::string::npos);
    REQUIRE(text.find("and glitch by at most") == std::string::npos);
    REQUIRE_THROWS_WITH(study::read_uncertainty(text, "lowv-sweep"), ContainsSubstring("no line gives u"));

    // with pattern b the report gives u as before
    auto full = sample();
    auto with_b = study::convergence_report(full, study::converge(full, figures(full, [](auto&, auto&, auto&, int) {
                                                                        return 0.5;
                                                                    })),
                                            "abc123", report::ngspice_name("ngspice-45"));
    REQUIRE(with_b.find("\nu = ") != std::string::npos);
}
