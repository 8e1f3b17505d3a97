#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "scratch.hpp"
#include "sta/range.hpp"
#include "bench/bench.hpp"
#include "study/source.hpp"
#include "bench/sta.hpp"
#include "study/study.hpp"
#include "study/files.hpp"

using namespace haloop;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name, const std::string& text)
{
    return scratch_file("haloop_timing_liberty", name, text);
}

const std::string r_pair = "pair = [\"BUFx10_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\"]\n";

std::string two_corners(const std::string& blocks, const std::string& supply = "supply_v = {lowv = 0.50}\n")
{
    return "corners = [\"tt\", \"lowv\"]\n" + supply + blocks;
}

std::string sta_block(const std::string& more)
{
    return "\n[[sta]]\n" + r_pair + "edges = [\"rise\"]\nplain_lengths_um = [500]\ntrain_lengths_um = [400, 575]\n"
           "check_lengths_um = [475]\n" + more;
}

std::string derate_block(const std::string& more)
{
    return "\n[[derate]]\n" + r_pair + "edges = [\"rise\"]\ntrain_lengths_um = [900, 1150]\n"
           "check_lengths_um = [1000]\n" + more;
}

std::string refusal(const std::string& name, const std::string& text)
{
    try {
        study::read_study(scratch(name, text));
    } catch (const Error& error) {
        return error.what();
    }
    return "no refusal";
}

// a folder holding build/lib/CORNER/haloop_asap7_CORNER.lib, copied from a committed sample, for as long as the
// object lives; the working folder is changed to it and back
struct LibertyFolder {
    fs::path path;
    fs::path before = fs::current_path();

    LibertyFolder(const std::string& stem, const std::string& corner, const std::string& text)
    {
        auto pattern = (fs::temp_directory_path() / (stem + "_XXXXXX")).string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
        auto file = path / study::haloop_liberty_file(corner);
        fs::create_directories(file.parent_path());
        std::ofstream(file) << text;
        fs::current_path(path);
    }
    ~LibertyFolder()
    {
        fs::current_path(before);
        fs::remove_all(path);
    }
    LibertyFolder(const LibertyFolder&) = delete;
    LibertyFolder& operator=(const LibertyFolder&) = delete;
};

std::string sample(const std::string& corner)
{
    return study::read_file(fs::path(HALOOP_SOURCE_DIR) / "lib/samples" /
                            ("haloop_asap7_" + corner + "_sample.lib"));
}

const study::Pair pair{"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"};

}  // namespace

TEST_CASE("one study lists tt and lowv with a supply for lowv alone, and tt refuses another supply")
{
    auto study = study::read_study(scratch("both.toml", two_corners(sta_block("liberty = \"haloop\"\n"))));
    REQUIRE(study.corners == std::vector<std::string>{"tt", "lowv"});
    REQUIRE(study.supply_for("lowv") == 0.50);
    REQUIRE(!study.supply_for("tt"));
    REQUIRE(study.sta.front().liberty == study::LibertyFrom::haloop);

    CHECK_THAT(refusal("tt-supply.toml", two_corners(sta_block("liberty = \"haloop\"\n"),
                                                     "supply_v = {tt = 0.5, lowv = 0.50}\n")),
               ContainsSubstring("corner tt has a fixed supply of 0.70 V, not 0.5 V"));
    CHECK_THAT(refusal("scalar.toml", two_corners(sta_block("liberty = \"haloop\"\n"), "supply_v = 0.50\n")),
               ContainsSubstring("gives supply_v by corner"));
}

TEST_CASE("under signoff the study's lowv supply must be $SIGNOFF_VDD, to 1e-9 V, and is refused with both values")
{
    struct Environment {
        Environment(const char* vdd)
        {
            auto header = scratch("header.sp", ".include 7nm_TT.pm\n.temp 25\n.param vdd=1e-9\n");
            setenv("SIGNOFF_CORNER", "lowv", 1);
            setenv("SIGNOFF_HEADER", header.c_str(), 1);
            setenv("SIGNOFF_NETLIST", "cells.sp", 1);
            if (vdd)
                setenv("SIGNOFF_VDD", vdd, 1);
        }
        ~Environment()
        {
            for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"})
                unsetenv(name);
        }
    };
    // 2e-9 less 1e-9 is exactly 1e-9 in binary, so the first case sits on the limit
    REQUIRE(2e-9 - 1e-9 == 1e-9);
    {
        Environment at_limit("2e-9");
        CHECK(study::signoff_source(1e-9).corner.vdd == 1e-9);
    }
    {
        Environment past_limit("2.5e-9");
        CHECK_THROWS_WITH(study::signoff_source(1e-9),
                          ContainsSubstring("the study's supply of corner lowv is 1e-09 V, and signoff's $SIGNOFF_VDD "
                                            "is 2.5e-09 V"));
    }
    {
        Environment other("0.55");
        CHECK_THROWS_WITH(study::signoff_source(0.50), ContainsSubstring("is 0.5 V, and signoff's $SIGNOFF_VDD is 0.55 V"));
    }
    {
        Environment garbled("0.5V");
        CHECK_THROWS_WITH(study::signoff_source(0.50), ContainsSubstring("$SIGNOFF_VDD is '0.5V', not a voltage"));
    }
    {
        Environment missing(nullptr);
        CHECK_THROWS_WITH(study::signoff_source(0.50), ContainsSubstring("$SIGNOFF_VDD is not set"));
    }
}

TEST_CASE("a block at lowv must read Haloop's Liberty, and a block's corners are the study's")
{
    for (const auto& block : {sta_block(""), sta_block("liberty = \"kit\"\n"), derate_block(""),
                              derate_block("liberty = \"kit\"\n")}) {
        INFO(block);
        CHECK_THAT(refusal("kit-lowv.toml", two_corners(block)),
                   ContainsSubstring("corner lowv has no Liberty in the kit, so the block must read Haloop's own "
                                     "(liberty = \"haloop\")"));
    }
    // a kit block that runs at tt alone is taken beside a lowv block on Haloop's file
    auto split = study::read_study(scratch("split.toml", two_corners(sta_block("corners = [\"tt\"]\n") +
                                                                    sta_block("liberty = \"haloop\"\n"
                                                                              "corners = [\"lowv\"]\n"))));
    REQUIRE(split.sta.size() == 2);
    CHECK(split.sta[0].runs_at("tt"));
    CHECK(!split.sta[0].runs_at("lowv"));
    CHECK(split.sta[1].runs_at("lowv"));
    CHECK(split.sta[0].liberty == study::LibertyFrom::kit);

    CHECK_THAT(refusal("overlap.toml", two_corners(derate_block("liberty = \"haloop\"\n") +
                                                   derate_block("liberty = \"haloop\"\ncorners = [\"lowv\"]\n"))),
               ContainsSubstring("two [[derate]] samples have the flavour tag r at corner lowv"));
    CHECK_THAT(refusal("foreign.toml", two_corners(sta_block("liberty = \"haloop\"\ncorners = [\"ss\"]\n"))),
               ContainsSubstring("corners holds ss, which the study does not run (tt, lowv)"));
    CHECK_THAT(refusal("empty.toml", two_corners(sta_block("liberty = \"haloop\"\ncorners = []\n"))),
               ContainsSubstring("corners must be a list that is not empty"));
    CHECK_THAT(refusal("nokit.toml", two_corners(sta_block("liberty = \"nokit\"\n"))),
               ContainsSubstring("liberty must be \"kit\" or \"haloop\""));
    CHECK_THAT(refusal("number.toml", two_corners(derate_block("liberty = 1\n"))),
               ContainsSubstring("liberty must be \"kit\" or \"haloop\""));
}

TEST_CASE("a missing Haloop Liberty is refused naming the command that writes it, before any run", "[pdk]")
{
    auto source = study::kit_source("lowv", 0.50);
    auto message = refused_before_any_run("haloop_missing_lib", [&](std::ostream&) {
        study::table_limits(source, study::LibertyFrom::haloop, pair);
    });
    CHECK_THAT(message, ContainsSubstring("Haloop's Liberty of corner lowv, build/lib/lowv/haloop_asap7_lowv.lib, is "
                                          "missing; `haloop characterise STUDY --corner lowv` writes it"));

    // the bench refuses it before it prints or runs anything
    auto file = scratch("bench-missing.toml", "corners = [\"lowv\"]\nsupply_v = {lowv = 0.50}\n" +
                                                  derate_block("liberty = \"haloop\"\n"));
    auto study = study::read_study(file);
    message = refused_before_any_run("haloop_missing_lib_bench", [&](std::ostream& out) {
        study::bench(study, study::BenchOptions{}, out);
    });
    CHECK_THAT(message, ContainsSubstring("`haloop characterise STUDY --corner lowv` writes it"));

    // a kit block can't be made to read the kit at lowv past the reader either
    CHECK_THROWS_WITH(study::timing_liberty(source, study::LibertyFrom::kit, pair.driver),
                      ContainsSubstring("corner lowv has no Liberty in the kit"));
}

TEST_CASE("the table range on Haloop's own file ends at its max_capacitance and last slew index", "[pdk]")
{
    // the committed samples: BUFx10_ASAP7_75t_R reaches 1298.71 fF at tt and 709.739 fF at lowv, and the
    // receiver's slew index ends at 1280 ps at both
    for (const auto& [corner, supply, reach] : {std::tuple{"tt", std::optional<double>(), 1298.71},
                                                std::tuple{"lowv", std::optional<double>(0.50), 709.739}}) {
        INFO(corner);
        auto source = study::kit_source(corner, supply);
        LibertyFolder folder("haloop_range", corner, sample(corner));
        auto limits = study::table_limits(source, study::LibertyFrom::haloop, pair);
        CHECK(limits.max_capacitance == Approx(reach).margin(1e-6));
        CHECK(limits.last_slew == Approx(1280).margin(1e-9));

        auto inside = sta::check_range({reach - 0.01, 1279.99, 1279.99, {}}, limits);
        CHECK(inside.inside);
        auto past_load = sta::check_range({reach + 0.01, 1000, 1000, {}}, limits);
        CHECK(!past_load.inside);
        CHECK_THAT(past_load.reasons.front(), ContainsSubstring("past the max_capacitance"));
        auto past_spice = sta::check_range({100, 1280.01, 1000, {}}, limits);
        CHECK(!past_spice.inside);
        CHECK_THAT(past_spice.reasons.front(), ContainsSubstring("ngspice far-end slew 1280.01 ps past the last slew "
                                                                 "index 1280.00 ps"));
        // OpenSTA's own far-end slew past the index is flagged by OpenSTA as a max_transition violation, since the
        // file writes max_transition as the last slew index of each input
        std::istringstream lines(sample(corner));
        std::string line;
        int inputs = 0;
        while (std::getline(lines, line))
            if (line.find(" max_transition : ") != std::string::npos && line.find("default_") == std::string::npos) {
                CHECK(line == "      max_transition : 1280;");
                ++inputs;
            }
        CHECK(inputs == 4);  // BUFx10_ASAP7_75t_R A, NAND2xp5_ASAP7_75t_R A and B, INVx8_ASAP7_75t_L A
        CHECK(study::timing_liberty(source, study::LibertyFrom::haloop, pair.driver).file ==
              study::haloop_liberty_file(corner));
    }
}

TEST_CASE("Haloop's Liberty of another supply, another library or without the cell is refused", "[pdk]")
{
    auto text = sample("lowv");
    {
        // lowv at 0.55 V can't read the file characterised at 0.50 V
        LibertyFolder folder("haloop_supply", "lowv", text);
        CHECK_THROWS_WITH(study::table_limits(study::kit_source("lowv", 0.55), study::LibertyFrom::haloop, pair),
                          ContainsSubstring("is characterised at 0.5 V, and corner lowv runs at 0.55 V"));
    }
    {
        auto renamed = text;
        renamed.replace(renamed.find("library (haloop_asap7_lowv)"), 27, "library (haloop_asap7_tt)");
        LibertyFolder folder("haloop_name", "lowv", renamed);
        CHECK_THROWS_WITH(study::table_limits(study::kit_source("lowv", 0.50), study::LibertyFrom::haloop, pair),
                          ContainsSubstring("holds library haloop_asap7_tt, not haloop_asap7_lowv"));
    }
    {
        LibertyFolder folder("haloop_cell", "lowv", text);
        CHECK_THROWS_WITH(study::timing_liberty(study::kit_source("lowv", 0.50), study::LibertyFrom::haloop,
                                                "XOR2xp5_ASAP7_75t_L"),
                          ContainsSubstring("holds no cell XOR2xp5_ASAP7_75t_L; `haloop characterise STUDY --corner "
                                            "lowv` writes it"));
    }
    {
        LibertyFolder folder("haloop_garbled", "lowv", text.substr(0, text.size() / 2));
        CHECK_THROWS_AS(study::table_limits(study::kit_source("lowv", 0.50), study::LibertyFrom::haloop, pair), Error);
    }
}

TEST_CASE("bench --only refuses a section that the study does not hold, before any run", "[pdk]")
{
    auto study = study::read_study(scratch("only.toml", "corners = [\"tt\"]\n" + sta_block("")));
    study::BenchOptions options;
    options.only = "derate";
    auto message = refused_before_any_run("haloop_only", [&](std::ostream& out) { study::bench(study, options, out); });
    CHECK_THAT(message, ContainsSubstring("--only derate names a section that the study does not hold"));
    options.only = "cells";
    message = refused_before_any_run("haloop_only_cells", [&](std::ostream& out) { study::bench(study, options, out); });
    CHECK_THAT(message, ContainsSubstring("--only cells names no section; it takes sta or derate"));
}
