#include <cmath>
#include <limits>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "sta/range.hpp"
#include "analysis/correlation.hpp"

using namespace haloop;
using Catch::Approx;

TEST_CASE("error is STA over ngspice less one, in per cent")
{
    REQUIRE(study::Comparison{"p", 110, 100}.error() == Approx(10));
    REQUIRE(study::Comparison{"p", 90, 100}.error() == Approx(-10));
    REQUIRE_THROWS_AS(study::Comparison({"p", 90, 0}).error(), Error);
    REQUIRE_THROWS_AS(study::Comparison({"p", std::nan(""), 100}).error(), Error);
}

TEST_CASE("the worst error is the greatest magnitude, in either order and of either sign")
{
    study::Comparison small{"small", 103, 100}, large{"large", 92, 100}, positive{"positive", 109, 100};
    REQUIRE(study::worst({small, large}).name == "large");
    REQUIRE(study::worst({large, small}).name == "large");
    REQUIRE(study::worst({large, positive}).name == "positive");
    REQUIRE(study::worst({positive, large}).name == "positive");
    study::Comparison equal{"equal", 108, 100};
    REQUIRE(study::worst({study::Comparison{"first", 92, 100}, equal}).name == "first");
    REQUIRE_THROWS_AS(study::worst({}), Error);
}

namespace {

// stage delays at two lengths that grow with the factor, slightly bent as OpenSTA's do
std::vector<double> synthetic(double factor)
{
    return {60 + 20 * factor + 0.8 * factor * factor, 80 + 38 * factor + 1.5 * factor * factor};
}

}  // namespace

TEST_CASE("the factor fit recovers a known factor from synthetic delays")
{
    for (double known : {2.2, 2.6, 0.7}) {
        auto fit = study::fit_factor(synthetic, synthetic(known));
        REQUIRE(fit.factor == Approx(known).margin(1e-4));
        REQUIRE(fit.rms < 1e-3);
        REQUIRE(fit.evaluations <= 8);
    }

    // measured delays that no factor meets exactly: the closed-form least squares answer of the linear case
    auto linear = [](double k) { return std::vector<double>{10 * k, 20 * k}; };
    auto fit = study::fit_factor(linear, {25, 55});
    REQUIRE(fit.factor == Approx((10 * 25 + 20 * 55) / 500.0).margin(1e-6));
}

TEST_CASE("the factor fit refuses an undecided, flat, out-of-range or garbled case")
{
    REQUIRE_THROWS_AS(study::fit_factor(synthetic, {}), Error);
    REQUIRE_THROWS_AS(study::fit_factor(synthetic, {100, std::nan("")}), Error);
    REQUIRE_THROWS_AS(study::fit_factor([](double) { return std::vector<double>{100, 200}; }, {110, 210}), Error);
    REQUIRE_THROWS_AS(study::fit_factor([](double k) { return std::vector<double>{k}; }, {110, 210}), Error);
    REQUIRE_THROWS_AS(
        study::fit_factor([](double k) { return std::vector<double>{k, std::numeric_limits<double>::infinity()}; },
                          {1, 2}),
        Error);
    // a factor of 20 would be needed
    REQUIRE_THROWS_WITH(study::fit_factor(synthetic, synthetic(20)), Catch::Matchers::ContainsSubstring("outside [0, 10]"));

    // a model that keeps moving settles nowhere within the allowed calls
    int calls = 0;
    auto wobbly = [&](double k) {
        ++calls;
        return std::vector<double>{100 * k + 30 * std::sin(7 * k * calls)};
    };
    study::FitSettings settings;
    settings.evaluations = 4;
    REQUIRE_THROWS_WITH(study::fit_factor(wobbly, {260}, settings),
                        Catch::Matchers::ContainsSubstring("did not settle within 4 calls"));
    REQUIRE(calls == 4);
}

namespace {

sta::TableLimits limits()
{
    return {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", 368.64, 320};
}

}  // namespace

TEST_CASE("a point just inside each table limit is compared and one just past it is not")
{
    sta::TablePoint inside{368.64, 320, 320, {}};
    auto check = sta::check_range(inside, limits());
    REQUIRE(check.inside);
    REQUIRE(check.headroom == Approx(0).margin(1e-9));

    sta::TablePoint load{368.65, 200, 200, {}};
    check = sta::check_range(load, limits());
    REQUIRE_FALSE(check.inside);
    REQUIRE(check.reasons.size() == 1);
    REQUIRE(check.reasons[0] == "load 368.65 fF past the max_capacitance 368.64 fF of BUFx10_ASAP7_75t_R");

    sta::TablePoint slew{300, 320.01, 200, {}};
    check = sta::check_range(slew, limits());
    REQUIRE_FALSE(check.inside);
    REQUIRE(check.reasons[0] == "ngspice far-end slew 320.01 ps past the last slew index 320.00 ps of NAND2xp5_ASAP7_75t_R");

    sta::TablePoint report{300, 200, 330, {{"max_slew", "XRm6_7/A", 320, 330}}};
    check = sta::check_range(report, limits());
    REQUIRE_FALSE(check.inside);
    REQUIRE(check.reasons[0] == "OpenSTA max_slew at XRm6_7/A: 330.00 against 320.00");
}

TEST_CASE("headroom is the least of the three margins")
{
    auto check = sta::check_range({331.776, 200, 250, {}}, limits());
    REQUIRE(check.headroom == Approx(10).margin(1e-6));
    check = sta::check_range({100, 200, 288, {}}, limits());
    REQUIRE(check.headroom == Approx(10).margin(1e-6));
    check = sta::check_range({100, 288, 100, {}}, limits());
    REQUIRE(check.headroom == Approx(10).margin(1e-6));
}

TEST_CASE("table limits that are missing or a garbled point fail")
{
    REQUIRE_THROWS_AS(sta::check_range({100, 100, 100, {}}, {"d", "r", 0, 320}), Error);
    REQUIRE_THROWS_AS(sta::check_range({100, 100, 100, {}}, {"d", "r", 368.64, 0}), Error);
    REQUIRE_THROWS_AS(sta::check_range({std::nan(""), 100, 100, {}}, limits()), Error);
    REQUIRE_THROWS_AS(sta::check_range({100, -1, 100, {}}, limits()), Error);
}
