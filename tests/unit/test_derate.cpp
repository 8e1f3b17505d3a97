#include <cmath>
#include <limits>
#include <map>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "sta/views.hpp"
#include "analysis/derate_fit.hpp"
#include "bench/derate.hpp"
#include "study/source.hpp"
#include "study/study.hpp"
#include "study/runs.hpp"

using namespace haloop;
using Catch::Approx;

namespace {

const char* derate_text = R"(name = "d"
corners = ["tt"]

[[derate]]
pair = ["BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
layer = "m6"
edges = ["rise", "fall"]
train_lengths_um = [400, 575]
check_lengths_um = [475, 550]
)";

study::Study read_with(const std::string& from, const std::string& to)
{
    std::string text = derate_text;
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    return study::read_study(scratch_file("haloop-test-derate", "derate.toml", text));
}

}  // namespace

TEST_CASE("a class's derate from its three delays at two lengths")
{
    // stage delays of pattern a: ngspice RC and RLC, and OpenSTA's wire delay on the base SDC, ps
    const double rc_400 = 118.41, rlc_400 = 118.53, wire_400 = 15.0;
    const double rc_575 = 156.01, rlc_575 = 156.19, wire_575 = 20.0;

    // pushouts 0.12 and 0.18 ps: d - 1 = (15 * 0.12 + 20 * 0.18) / (15^2 + 20^2) = 5.4 / 625
    double derate = study::fit_derate({wire_400, wire_575}, {rlc_400 - rc_400, rlc_575 - rc_575});
    REQUIRE(derate == Approx(1.00864).epsilon(1e-9));
}

TEST_CASE("the derate fit pairs each wire delay with its own pushout, in either order")
{
    double forward = study::fit_derate({15, 20}, {0.12, 0.30});
    REQUIRE(forward == Approx(1 + (15 * 0.12 + 20 * 0.30) / 625.0));
    REQUIRE(study::fit_derate({20, 15}, {0.30, 0.12}) == Approx(forward));
    REQUIRE(study::fit_derate({15, 20}, {0.30, 0.12}) == Approx(1 + (15 * 0.30 + 20 * 0.12) / 625.0));
    REQUIRE(study::fit_derate({15, 20}, {0.30, 0.12}) != Approx(forward));

    // negative pushouts give a derate below 1
    REQUIRE(study::fit_derate({60, 80}, {-1.5, -1.92}) < 1);
}

TEST_CASE("the derate fit refuses a missing, garbled or unmatched input")
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    REQUIRE_THROWS_AS(study::fit_derate({}, {}), Error);
    REQUIRE_THROWS_AS(study::fit_derate({15, 20}, {0.12}), Error);
    REQUIRE_THROWS_AS(study::fit_derate({15, nan}, {0.12, 0.18}), Error);
    REQUIRE_THROWS_AS(study::fit_derate({15, 20}, {0.12, nan}), Error);
    REQUIRE_THROWS_AS(study::fit_derate({0, 20}, {0.12, 0.18}), Error);
}

TEST_CASE("u is the largest move of a pushout under a refinement, in either order and sign")
{
    REQUIRE(study::pushout_uncertainty({{0.12, 0.13}, {0.18, 0.15}}) == Approx(0.03));
    REQUIRE(study::pushout_uncertainty({{0.18, 0.15}, {0.12, 0.13}}) == Approx(0.03));
    REQUIRE(study::pushout_uncertainty({{0.12, 0.16}, {0.18, 0.17}}) == Approx(0.04));
    REQUIRE(study::pushout_uncertainty({{-1.92, -1.90}}) == Approx(0.02));
    REQUIRE_THROWS_AS(study::pushout_uncertainty({}), Error);
    REQUIRE_THROWS_AS(study::pushout_uncertainty({{0.1, std::numeric_limits<double>::infinity()}}), Error);
}

TEST_CASE("a class is resolved when its least training pushout in magnitude is at least 3u")
{
    const double u = 0.02;
    REQUIRE(study::resolved({0.0601, 0.2}, u));
    REQUIRE(!study::resolved({0.0599, 0.2}, u));
    REQUIRE(!study::resolved({0.2, 0.0599}, u));
    REQUIRE(study::resolved({0.2, 0.0601}, u));

    // a negative pushout is judged by its magnitude
    REQUIRE(study::resolved({-0.0601, -1.92}, u));
    REQUIRE(!study::resolved({-1.92, -0.0599}, u));
    REQUIRE(study::resolved({-1.92}, u));

    REQUIRE_THROWS_AS(study::resolved({}, u), Error);
    REQUIRE_THROWS_AS(study::resolved({0.2}, -0.01), Error);
    REQUIRE_THROWS_AS(study::resolved({0.2}, std::numeric_limits<double>::quiet_NaN()), Error);
}

TEST_CASE("the stage bound is 5 % of the ngspice delay or 2 ps, whichever is larger")
{
    // 5 ps at 100 ps
    REQUIRE(study::stage_bound_ratio(104.99, 100) < 1);
    REQUIRE(study::stage_bound_ratio(105.01, 100) > 1);
    REQUIRE(study::stage_bound_ratio(95.01, 100) < 1);
    REQUIRE(study::stage_bound_ratio(94.99, 100) > 1);

    // 2 ps at 20 ps, where 5 % would be 1 ps
    REQUIRE(study::stage_bound_ratio(21.99, 20) < 1);
    REQUIRE(study::stage_bound_ratio(22.01, 20) > 1);
    REQUIRE(study::stage_bound_ratio(17.99, 20) > 1);

    REQUIRE_THROWS_AS(study::stage_bound_ratio(10, 0), Error);
    REQUIRE_THROWS_AS(study::stage_bound_ratio(std::numeric_limits<double>::quiet_NaN(), 100), Error);
}

TEST_CASE("the pushout gate holds the prediction to 25 % of the measured pushout plus u")
{
    // tolerance 0.25 * 0.2 + 0.02 = 0.07 ps
    REQUIRE(study::pushout_gate_ratio(0.2699, 0.2, 0.02) < 1);
    REQUIRE(study::pushout_gate_ratio(0.2701, 0.2, 0.02) > 1);
    REQUIRE(study::pushout_gate_ratio(0.1301, 0.2, 0.02) < 1);
    REQUIRE(study::pushout_gate_ratio(0.1299, 0.2, 0.02) > 1);

    // a negative pushout, a speed-up
    REQUIRE(study::pushout_gate_ratio(-0.2699, -0.2, 0.02) < 1);
    REQUIRE(study::pushout_gate_ratio(-0.2701, -0.2, 0.02) > 1);
    REQUIRE(study::pushout_gate_ratio(-0.1299, -0.2, 0.02) > 1);

    // a dropped derate predicts no pushout, a doubled one twice the pushout, an inverted one the opposite sign
    REQUIRE(study::pushout_gate_ratio(0, 0.2, 0.02) > 2.8);
    REQUIRE(study::pushout_gate_ratio(0.4, 0.2, 0.02) > 2.8);
    REQUIRE(study::pushout_gate_ratio(-0.2, 0.2, 0.02) > 5);

    REQUIRE_THROWS_AS(study::pushout_gate_ratio(0, 0, 0), Error);
    REQUIRE_THROWS_AS(study::pushout_gate_ratio(0.1, 0.2, -0.02), Error);
}

TEST_CASE("the derate bench's worsts take the greatest over every sample, in either order")
{
    study::DerateOutcome first, second;
    first.stage_ratios = {0.2, 0.6};
    first.path_errors = {1.5, -3.0};
    first.gate_ratios = {0.4};
    first.classes_judged = 1;
    first.late_optimistic = 0;
    second.stage_ratios = {0.9, 0.1};
    second.path_errors = {-2.0, 2.5};
    second.gate_ratios = {0.7, 0.3};
    second.classes_judged = 1;
    second.late_optimistic = 2;
    second.warnings = 1;
    first.repeat_differences = 3;
    for (const auto& outcomes : {std::vector<study::DerateOutcome>{first, second},
                                 std::vector<study::DerateOutcome>{second, first}}) {
        auto figures = study::derate_figures(outcomes);
        std::map<std::string, double> values(figures.begin(), figures.end());
        REQUIRE(values.at("worst_stage_bound_ratio") == 0.9);
        REQUIRE(values.at("worst_path_error_pct") == 3.0);
        REQUIRE(values.at("worst_pushout_gate_ratio") == 0.7);
        REQUIRE(values.at("classes_judged") == 2);
        REQUIRE(values.at("late_optimistic_points") == 2);
        REQUIRE(values.at("opensta_warnings") == 1);
        REQUIRE(values.at("repeat_differences") == 3);
    }
}

TEST_CASE("a sample with no judged class prints no worst gate, so that its row fails as missing")
{
    study::DerateOutcome unresolved;
    unresolved.stage_ratios = {0.1};
    unresolved.path_errors = {1.0};
    auto figures = study::derate_figures({unresolved});
    std::map<std::string, double> values(figures.begin(), figures.end());
    REQUIRE(values.count("worst_pushout_gate_ratio") == 0);
    REQUIRE(values.at("classes_judged") == 0);
    REQUIRE(values.at("repeat_differences") == 0);
}

TEST_CASE("the derate sample runs both models at every length and refines the training lengths")
{
    study::DerateSample sample;
    sample.pair = {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"};
    sample.edges = {bus::Wave::rise, bus::Wave::fall};
    sample.train_lengths = {400, 575};
    sample.check_lengths = {475, 550};
    auto points = study::derate_points(sample);
    REQUIRE(points.size() == 32);
    size_t refined = 0, inductive = 0;
    for (const auto& point : points) {
        REQUIRE(point.pattern == bus::Pattern::a);
        inductive += point.inductance;
        if (point.sections > 0 || point.step != bus::default_step) {
            ++refined;
            REQUIRE((point.length == 400 || point.length == 575));
        }
    }
    REQUIRE(refined == 16);
    REQUIRE(inductive == 16);
}

TEST_CASE("the late factor is the least at which no training point reads fast, found from the start upward")
{
    // slack grows 20 ps per unit of factor and crosses 0 at 2.65
    int calls = 0;
    auto slack = [&](double factor) {
        ++calls;
        return 20 * (factor - 2.65);
    };
    auto fit = study::fit_late(slack, 2.6436);
    REQUIRE(fit.factor >= 2.65);
    REQUIRE(fit.factor < 2.65 + 1e-3);
    REQUIRE(fit.slack >= 0);
    REQUIRE(fit.evaluations == calls);
    REQUIRE(fit.evaluations <= 16);

    // a start that already reads slow is kept after one call
    auto kept = study::fit_late(slack, 2.7);
    REQUIRE(kept.factor == 2.7);
    REQUIRE(kept.evaluations == 1);

    // a crossing far above the start is bracketed by doubling steps, in more calls than the default allows
    study::LateSettings more;
    more.evaluations = 24;
    REQUIRE_THROWS_AS(study::fit_late([](double factor) { return factor - 4.0; }, 2.0), Error);
    auto far = study::fit_late([](double factor) { return factor - 4.0; }, 2.0, more);
    REQUIRE(far.factor >= 4.0);
    REQUIRE(far.factor < 4.001);
}

TEST_CASE("the late factor search refuses an undecided, unbounded or garbled slack")
{
    REQUIRE_THROWS_AS(study::fit_late([](double) { return -1.0; }, 2.0), Error);
    REQUIRE_THROWS_AS(study::fit_late([](double) { return std::numeric_limits<double>::quiet_NaN(); }, 2.0), Error);

    // one call short of what the search needs, and just enough
    study::LateSettings settings;
    auto slack = [](double factor) { return factor - 2.65; };
    settings.evaluations = study::fit_late(slack, 2.6436).evaluations;
    REQUIRE_NOTHROW(study::fit_late(slack, 2.6436, settings));
    settings.evaluations -= 1;
    REQUIRE_THROWS_AS(study::fit_late(slack, 2.6436, settings), Error);

    // a crossing past the highest factor
    REQUIRE_THROWS_AS(study::fit_late([](double factor) { return factor - 12.0; }, 2.0), Error);
}

TEST_CASE("a derate sample reads its pair, edges and lengths, and refuses a check length outside its span")
{
    auto study = read_with("layer = \"m6\"", "layer = \"m6\"");
    REQUIRE(study.derate.size() == 1);
    const auto& sample = study.derate.front();
    REQUIRE(sample.pair.receiver == "NAND2xp5_ASAP7_75t_R");
    REQUIRE(sample.edges == std::vector<bus::Wave>{bus::Wave::rise, bus::Wave::fall});
    REQUIRE(sample.check_lengths == std::vector<double>{475, 550});

    // the ends of the span are inside it, and a length just past either end is not
    REQUIRE_NOTHROW(read_with("[475, 550]", "[401, 574]"));
    REQUIRE_THROWS_AS(read_with("[475, 550]", "[399, 550]"), Error);
    REQUIRE_THROWS_AS(read_with("[475, 550]", "[475, 576]"), Error);
    REQUIRE_THROWS_AS(read_with("[475, 550]", "[475, 575]"), Error);
    REQUIRE_THROWS_AS(read_with("[400, 575]", "[575]"), Error);
    REQUIRE_THROWS_AS(read_with("[400, 575]", "[400, 400]"), Error);
    REQUIRE_THROWS_AS(read_with("[475, 550]", "[]"), Error);
    REQUIRE_THROWS_AS(read_with("layer = \"m6\"", "layer = \"m5\""), Error);
    REQUIRE_THROWS_AS(read_with("layer = \"m6\"", "plain_lengths_um = [500]"), Error);
    REQUIRE_THROWS_AS(read_with("[\"rise\", \"fall\"]", "[\"rise\", \"rise\"]"), Error);

    std::string twice = derate_text;
    twice += twice.substr(twice.find("[[derate]]"));
    REQUIRE_THROWS_AS(study::read_study(scratch_file("haloop-test-derate", "twice.toml", twice)), Error);
}

TEST_CASE("a wire class derates the signal wires of its own layer only")
{
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto nets = study::class_nets(window, "m6");
    REQUIRE(nets.size() == 15);
    for (const auto& net : nets)
        REQUIRE(net.rfind("m6_", 0) == 0);
    auto lower = study::class_nets(window, "m4");
    REQUIRE(lower.size() == 15);
    REQUIRE(lower.front() == "m4_0");
    REQUIRE_THROWS_AS(study::class_nets(window, "m5"), Error);
}

TEST_CASE("a derate below 1 is written as measured and its comment calls it a speed-up")
{
    auto slower = study::class_comment("m6 driven by BUFx10_ASAP7_75t_R", bus::Wave::rise, "400 to 575 um", 0.0119,
                                       1.009907);
    REQUIRE(slower == "class m6 driven by BUFx10_ASAP7_75t_R rising, 400 to 575 um, u 0.0119 ps");
    auto faster = study::class_comment("m6 driven by BUFx10_ASAP7_75t_R", bus::Wave::rise, "2500 to 3000 um", 0.05,
                                       0.987654);
    REQUIRE(faster.find("a speed-up") != std::string::npos);
    REQUIRE(study::class_comment("m6", bus::Wave::fall, "400 to 575 um", 0.02, 1.0).find("speed-up") ==
            std::string::npos);

    auto text = sta::derated_sdc(sta::base_sdc({}), {}, {{bus::Wave::rise, 0.987654, {"m6_7"}, {faster}}});
    REQUIRE(text.find("# " + faster + "\nset_timing_derate -late -rise -net_delay 0.987654 [get_nets {m6_7}]\n") !=
            std::string::npos);
}

TEST_CASE("a class's line gives each training pushout beside its own wire delay and no more")
{
    auto line = study::class_line("m6 driven by BUFx10_ASAP7_75t_R", bus::Wave::rise, "400 to 575 um", 1.00864, 0.03,
                                  {0.12, 0.18}, {15, 20});
    REQUIRE(line == "class m6 driven by BUFx10_ASAP7_75t_R rising, 400 to 575 um: derate 1.008640, u 0.0300 ps, "
                    "pushout over wire delay +0.1200 ps over 15.000 ps, +0.1800 ps over 20.000 ps");
    REQUIRE(study::class_line("m4 driven by BUFx10_ASAP7_75t_R", bus::Wave::fall, "2500 to 3000 um", 0.987654, 0.05,
                              {-1.5}, {60}) ==
            "class m4 driven by BUFx10_ASAP7_75t_R falling, 2500 to 3000 um: derate 0.987654, u 0.0500 ps, pushout "
            "over wire delay -1.5000 ps over 60.000 ps");

    REQUIRE_THROWS_AS(study::class_line("m6", bus::Wave::rise, "400 to 575 um", 1, 0.03, {0.12}, {15, 20}), Error);
    REQUIRE_THROWS_AS(study::class_line("m6", bus::Wave::rise, "400 to 575 um", 1, 0.03, {0.12, 0.18}, {15}), Error);
    REQUIRE_THROWS_AS(study::class_line("m6", bus::Wave::rise, "400 to 575 um", 1, 0.03, {}, {}), Error);
}

TEST_CASE("the derate bench refuses a sample without training or check lengths before it runs", "[pdk]")
{
    study::DerateSample sample;
    sample.pair = {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"};
    sample.edges = {bus::Wave::rise};
    auto source = study::kit_source("tt", std::nullopt);
    std::ostringstream out;
    sample.check_lengths = {475};
    CHECK_THROWS_AS(study::run_derate(sample, source, {}, "nokit", "none", out), Error);
    sample.train_lengths = {400, 575};
    sample.check_lengths.clear();
    CHECK_THROWS_AS(study::run_derate(sample, source, {}, "nokit", "none", out), Error);
    CHECK(out.str().empty());
}

TEST_CASE("two passes of the derate bench differ where a view or a figure differs, or where one pass alone wrote it")
{
    std::map<std::string, std::string> first{{"r/derated.sdc", "set_timing_derate -late 1.245"},
                                             {"r/r_m6_475_late.spef", "*D_NET m6_7 0.1"}};
    CHECK(study::differing_views(first, first).empty());

    auto fed = first;
    fed["r/derated.sdc"] = "set_timing_derate -late 1.246";
    CHECK(study::differing_views(first, fed) == std::vector<std::string>{"r/derated.sdc"});
    CHECK(study::differing_views(fed, first) == std::vector<std::string>{"r/derated.sdc"});

    auto fewer = first;
    fewer.erase("r/r_m6_475_late.spef");
    CHECK(study::differing_views(first, fewer) == std::vector<std::string>{"r/r_m6_475_late.spef (first pass only)"});
    CHECK(study::differing_views(fewer, first) ==
          std::vector<std::string>{"r/r_m6_475_late.spef (second pass only)"});

    study::Figures figures{{"r_m6_rise_derate", 1.245}, {"r_m6_late_factor", 2.6514}};
    CHECK(study::differing_figures(figures, figures).empty());
    auto moved = figures;
    moved[0].second = 1.2450001;
    CHECK(study::differing_figures(figures, moved) ==
          std::vector<std::string>{"r_m6_rise_derate (1.245 against 1.2450001)"});
    CHECK(study::differing_figures(moved, figures) ==
          std::vector<std::string>{"r_m6_rise_derate (1.2450001 against 1.245)"});
    auto shorter = figures;
    shorter.pop_back();
    CHECK(study::differing_figures(figures, shorter) == std::vector<std::string>{"r_m6_late_factor (one pass only)"});
    CHECK(study::differing_figures(shorter, figures) == std::vector<std::string>{"r_m6_late_factor (one pass only)"});
    auto renamed = figures;
    renamed[1].first = "r_m6_fall_derate";
    CHECK(study::differing_figures(figures, renamed) ==
          std::vector<std::string>{"r_m6_late_factor against r_m6_fall_derate"});
    auto garbled = figures;
    garbled[0].second = std::nan("");
    CHECK(study::differing_figures(garbled, garbled).size() == 1);
}

TEST_CASE("a class whose training pushouts differ in sign is not resolved, in either order")
{
    const double u = 0.0058;
    // the lowv rising class of the R pair at 500 and 700 um (studies/lowv-sweep.toml)
    REQUIRE(study::sign_change({0.0218, -0.0324}));
    REQUIRE(study::sign_change({-0.0324, 0.0218}));
    REQUIRE(!study::resolved({0.0218, -0.0324}, u));
    REQUIRE(!study::resolved({-0.0324, 0.0218}, u));
    REQUIRE(study::sign_change({0.2, 0.3, -0.2}));
    // one sign, or a zero beside one sign, is no change; the zero leaves the class unresolved by 3u
    REQUIRE(!study::sign_change({0.0348, 0.0652}));
    REQUIRE(!study::sign_change({-0.1514, -0.4072}));
    REQUIRE(!study::sign_change({0.0, 0.2}));
    REQUIRE(!study::resolved({0.0, 0.2}, u));
    REQUIRE(study::resolved({0.0348, 0.0652}, u));
    REQUIRE(study::resolved({-0.1514, -0.4072}, u));
    REQUIRE_THROWS_AS(study::sign_change({0.2, std::numeric_limits<double>::quiet_NaN()}), Error);
}
