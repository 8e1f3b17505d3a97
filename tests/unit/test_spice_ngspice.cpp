#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/pool.hpp"

using namespace haloop::spice;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

TEST_CASE("spice real ngspice measures an RC delay")
{
    auto pattern = (fs::temp_directory_path() / "haloop_ngspice_XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    const fs::path folder = pattern;

    const double resistance = 2e3;
    const double capacitance = 50e-15;
    const auto text = fill("linear rc delay\n"
                           ".options klu\n"
                           "vin in 0 pwl(0 0 20p 0 21p 1)\n"
                           "r1 in out {{r}}\n"
                           "c1 out 0 {{c}}\n"
                           ".tran 1p {{stop}}\n"
                           ".meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
                           ".end\n",
                           {{"r", number(resistance)},
                            {"c", number(capacitance)},
                            {"stop", number(10 * resistance * capacitance)}});

    // ngspice is taken from PATH, and a missing one fails here
    PoolSettings settings;
    settings.run_root = folder / "runs";
    settings.cache = folder / "cache";
    settings.progress = false;
    const auto results = run_all({{"rc", text, {}, {"delay"}}}, settings);
    fs::remove_all(folder);

    REQUIRE(results.size() == 1);
    INFO(results.front().reason);
    REQUIRE(results.front().ok);
    const double expected = 0.69 * resistance * capacitance;
    CHECK(std::abs(results.front().measures.at("delay") - expected) <= 0.02 * expected);
}

namespace {

// an RC deck at a fixed 1 ps step to 50 ps, which takes 62 time points in ngspice 45
const Deck fixed_step{"fixed_step",
                      "fixed step\n"
                      "vin in 0 pwl(0 0 10p 1)\n"
                      "r1 in out 1k\n"
                      "c1 out 0 1f\n"
                      ".tran 1p 50p 0 1p\n"
                      ".meas tran peak max v(out)\n"
                      ".end\n",
                      {},
                      {"peak"},
                      {}};

std::string lines_of(const fs::path& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

TEST_CASE("spice a run just inside its bound of time points passes and one just past it fails")
{
    auto pattern = (fs::temp_directory_path() / "haloop_bound_XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    const fs::path folder = pattern;
    PoolSettings settings;
    settings.run_root = folder / "runs";
    settings.cache = folder / "cache";
    settings.progress = false;

    settings.point_limit = 62;
    const auto inside = run_all({fixed_step}, settings);
    INFO(inside.front().reason);
    CHECK(inside.front().ok);
    CHECK_THAT(lines_of(settings.run_root / "times.csv"), ContainsSubstring("fixed_step,") &&
                                                          ContainsSubstring(",points=62\n"));

    settings.point_limit = 61;
    const auto past = run_all({fixed_step}, settings);
    CHECK_FALSE(past.front().ok);
    CHECK_FALSE(past.front().cached);
    CHECK_THAT(past.front().reason, ContainsSubstring("bound of 61 time points") && ContainsSubstring("at 50 ps"));

    // a tighter bound stops the run short of its end, and nothing of it is cached
    settings.point_limit = 20;
    const auto short_run = run_all({fixed_step}, settings);
    CHECK_FALSE(short_run.front().ok);
    CHECK_THAT(short_run.front().reason, ContainsSubstring("bound of 20 time points"));
    CHECK_THAT(short_run.front().reason, !ContainsSubstring("at 50 ps"));
    settings.point_limit = 61;
    CHECK_FALSE(run_all({fixed_step}, settings).front().cached);
    fs::remove_all(folder);
}
