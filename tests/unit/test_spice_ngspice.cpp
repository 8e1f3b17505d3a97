#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "spice/deck.hpp"
#include "spice/pool.hpp"

using namespace haloop::spice;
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
