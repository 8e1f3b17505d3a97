#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include "bus/pattern.hpp"
#include "bus/window.hpp"
#include "cases.hpp"
#include "error.hpp"
#include "scratch.hpp"
#include "kit/liberty.hpp"
#include "spice/pool.hpp"
#include "sta/opensta.hpp"
#include "sta/views.hpp"
#include "study/source.hpp"
#include "wire/ladder.hpp"

using namespace haloop;
using bus::Wave;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

struct RPair {
    study::Source source = study::kit_source("tt", std::nullopt);
    bus::CellUse driver = study::driver_use(source, "BUFx10_ASAP7_75t_R");
    bus::CellUse receiver = study::receiver_use(source, "NAND2xp5_ASAP7_75t_R");
    bus::Window window = bus::make_window(bus::Geometry{}, "m6");

    sta::Parasitics plain(double length) const
    {
        auto ladder =
            wire::build_ladder(window.conductors, window.couplings, length, wire::letter_sections(length), false);
        return sta::extract(window, ladder, driver, receiver);
    }

    sta::Parasitics decoupled(double length) const
    {
        return sta::decouple(plain(length), bus::wire_waves(window, bus::Pattern::a, Wave::rise), 2.6);
    }

    // the views in folder, and the run that reads them
    sta::StaRun views(const fs::path& folder, const sta::Parasitics& parasitics,
                      const std::string& sdc = sta::base_sdc({64, 2, 10000})) const
    {
        fs::create_directories(folder);
        sta::StaRun run;
        run.liberty = {study::liberty(source, driver.netlist.name).file, study::liberty(source, receiver.netlist.name).file};
        run.verilog = folder / "bus.v";
        run.spef = folder / "bus.spef";
        run.sdc = folder / "bus.sdc";
        std::ofstream(run.verilog) << sta::verilog(window, driver, receiver);
        std::ofstream(run.spef) << sta::spef(parasitics, {});
        std::ofstream(run.sdc) << sdc;
        return run;
    }
};

json good_report()
{
    return json::parse(read_case("sta/report.json"));
}

void require_refused(const json& report)
{
    REQUIRE_THROWS_AS(sta::parse_report(report.dump(), ""), Error);
}

}  // namespace

TEST_CASE("a report gives both paths, its violations and the log's warning lines")
{
    auto report = sta::parse_report(read_case("sta/report.json"), read_case("sta/sta.log"));
    REQUIRE(report.path(Wave::rise).path == Approx(465.962602));
    REQUIRE(report.path(Wave::fall).wire == Approx(152.585724));
    REQUIRE(report.path(Wave::fall).far_slew == Approx(717.343506));
    REQUIRE(report.victim_wire_capacitance == Approx(696.000122));
    REQUIRE(report.violations.size() == 3);
    REQUIRE(report.violations.back().check == "max_capacitance");
    REQUIRE(report.violations.back().pin == "XDm6_7/Y");
    REQUIRE(report.warnings.size() == 3);
    REQUIRE(report.warnings.back() ==
            "Warning 345: bus.sdc line 1, time scale 1e-09 does not match library scale 1e-12.");
}

TEST_CASE("a report missing a path, section or number, or with a garbled one, is refused")
{
    REQUIRE_THROWS_AS(sta::parse_report("", ""), Error);
    REQUIRE_THROWS_AS(sta::parse_report(" \n", ""), Error);
    REQUIRE_THROWS_AS(sta::parse_report(read_case("sta/garbled.json"), ""), Error);

    // missing path
    auto report = good_report();
    report["paths"].erase(1);
    require_refused(report);

    // sections
    for (const auto* name : {"paths", "violations", "violation_counts", "victim_wire_capacitance_ff"}) {
        report = good_report();
        report.erase(name);
        require_refused(report);
    }

    // numbers
    for (const json& value : {json(nullptr), json("fast"), json(true), json::array()}) {
        report = good_report();
        report["paths"][0]["stage_ps"] = value;
        require_refused(report);
    }
    report = good_report();
    report["paths"][1].erase("far_slew_ps");
    require_refused(report);
    report = good_report();
    report["victim_wire_capacitance_ff"] = nullptr;
    require_refused(report);
    REQUIRE_THROWS_AS(sta::parse_report(R"({"paths": [], "victim_wire_capacitance_ff": 1e999})", ""), Error);

    // edges and checks
    report = good_report();
    report["paths"][1]["edge"] = "high";
    require_refused(report);
    report = good_report();
    report["paths"][1]["edge"] = "rise";
    require_refused(report);
    report = good_report();
    report["violations"][0]["check"] = "max_fanout";
    require_refused(report);
}

TEST_CASE("a report whose listed violations differ from its counts is refused")
{
    auto report = good_report();
    report["violations"].erase(0);
    REQUIRE_THROWS_WITH(sta::parse_report(report.dump(), ""), ContainsSubstring("max_slew"));

    report = good_report();
    report["violation_counts"]["max_capacitance"] = 0;
    require_refused(report);

    report = good_report();
    report["violation_counts"].erase("max_slew");
    require_refused(report);
}

TEST_CASE("OpenSTA times the R pair at 500 um with no warnings or violations")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    auto report = sta::run_opensta(pair.views(scratch.path / "views", pair.plain(500)), scratch.path / "run");
    REQUIRE(report.paths.size() == 2);
    for (auto edge : {Wave::rise, Wave::fall}) {
        const auto& path = report.path(edge);
        REQUIRE(path.path > path.stage);
        REQUIRE(path.stage > path.wire);
        REQUIRE(path.wire > 0);
        REQUIRE(path.far_slew > 0);
    }
    REQUIRE(report.warnings.empty());
    REQUIRE(report.violations.empty());
}

TEST_CASE("OpenSTA reads the victim's wire capacitance as the SPEF gives it, plain and decoupled")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    const auto plain = pair.plain(1000);
    const auto decoupled = pair.decoupled(1000);
    int index = 0;
    for (const auto* parasitics : {&plain, &decoupled}) {
        const auto folder = scratch.path / std::to_string(index++);
        auto report = sta::run_opensta(pair.views(folder, *parasitics), folder);
        REQUIRE(report.victim_wire_capacitance == Approx(parasitics->net("m6_7").total()).epsilon(1e-3));
    }
    REQUIRE(decoupled.net("m6_7").total() > 1.5 * plain.net("m6_7").total());
}

TEST_CASE("a decoupled victim at 1500 um breaks the driver's max_capacitance")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    auto report = sta::run_opensta(pair.views(scratch.path, pair.decoupled(1500)), scratch.path);
    auto found = std::find_if(report.violations.begin(), report.violations.end(), [](const sta::Violation& violation) {
        return violation.check == "max_capacitance" && violation.pin == "XDm6_7/Y";
    });
    REQUIRE(found != report.violations.end());
    REQUIRE(found->limit == Approx(368.64).margin(0.01));
    REQUIRE(found->value > found->limit);
    REQUIRE(report.paths.size() == 2);
}

TEST_CASE("an SDC in ns is counted as a warning")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    auto sdc = sta::base_sdc({64, 2, 10000});
    sdc.replace(sdc.find("-time ps"), 8, "-time ns");
    auto report = sta::run_opensta(pair.views(scratch.path, pair.plain(500), sdc), scratch.path);
    REQUIRE(report.warnings.size() == 1);
    REQUIRE_THAT(report.warnings.front(), ContainsSubstring("Warning 345"));
}

TEST_CASE("a missing Liberty or SPEF fails the run and names its log")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    auto run = pair.views(scratch.path, pair.plain(500));

    auto missing = run;
    missing.liberty.push_back(scratch.path / "missing.lib");
    REQUIRE_THROWS_WITH(sta::run_opensta(missing, scratch.path / "liberty"), ContainsSubstring("sta.log"));

    missing = run;
    missing.spef = scratch.path / "missing.spef";
    REQUIRE_THROWS_AS(sta::run_opensta(missing, scratch.path / "spef"), Error);
}

TEST_CASE("OpenSTA's wire delay meets Elmore and its far-end slews meet ngspice at 500 um, edge by edge")
{
    RPair pair;
    ScratchPool scratch("haloop_sta_reference");
    const double length = 500;
    auto report = sta::run_opensta(pair.views(scratch.path / "views", pair.plain(length)), scratch.path / "run");

    // a slow driver edge on a short wire: the 50 % delay nears R (C / 2 + Cl), here 125 ohm, 120 fF and the pin
    double pin = study::liberty(pair.source, "NAND2xp5_ASAP7_75t_R").cells.at("NAND2xp5_ASAP7_75t_R").pins.at("A").capacitance;
    double elmore = 0.25 * length * (0.24 * length / 2 + pin) * 1e-3;
    REQUIRE(elmore == Approx(7.56).margin(0.05));
    for (auto edge : {Wave::rise, Wave::fall})
        REQUIRE(std::abs(report.path(edge).wire / elmore - 1) < 0.10);

    // the same views as ngspice runs them, pattern c on the RC bus
    bus::BusPoint point;
    point.pair = "r";
    point.length = length;
    point.pattern = bus::Pattern::c;
    point.driver_resistance = study::driver_resistance(pair.source, "BUFx10_ASAP7_75t_R");
    auto levels = study::thresholds(study::liberty(pair.source, "BUFx10_ASAP7_75t_R").header);
    std::vector<spice::Deck> decks;
    for (auto edge : {Wave::rise, Wave::fall}) {
        point.edge = edge;
        decks.push_back(bus::bus_deck(bus::Geometry{}, point, pair.driver, pair.receiver, pair.source.supply, levels));
    }
    scratch.settings.osdi = study::osdi_library();
    auto results = spice::run_all(decks, scratch.settings);
    for (size_t k = 0; k < results.size(); ++k) {
        INFO(results[k].reason);
        REQUIRE(results[k].ok);
        // the rising and falling slews differ by a fifth, so a swapped edge misses as a factor of 2 would
        double slew = results[k].measures.at("slew1090") * 1e12;
        REQUIRE(std::abs(report.path(k == 0 ? Wave::rise : Wave::fall).far_slew / slew - 1) < 0.10);
    }
    double rise = results[0].measures.at("slew1090"), fall = results[1].measures.at("slew1090");
    REQUIRE(std::abs(rise / fall - 1) > 0.15);
}

TEST_CASE("a rising net derate of 1.1 lengthens the rising wire delay by a tenth and leaves the falling one")
{
    RPair pair;
    ScratchPool scratch("haloop_sta");
    auto view = pair.decoupled(500);
    auto base = sta::run_opensta(pair.views(scratch.path / "base", view), scratch.path / "base");
    std::vector<std::string> nets;
    for (const auto& net : view.nets)
        nets.push_back(net.name);
    auto sdc = sta::derated_sdc(sta::base_sdc({64, 2, 10000}), {"a test derate"}, {{Wave::rise, 1.1, nets, {}}});
    auto derated = sta::run_opensta(pair.views(scratch.path / "derated", view, sdc), scratch.path / "derated");
    REQUIRE(derated.warnings.empty());

    // the rising wire takes 1.1 times its delay, and the stage grows by the tenth alone
    const auto& rise = base.path(Wave::rise);
    REQUIRE(derated.path(Wave::rise).wire == Approx(1.1 * rise.wire).epsilon(1e-4));
    REQUIRE(derated.path(Wave::rise).stage - rise.stage == Approx(0.1 * rise.wire).epsilon(1e-3));
    REQUIRE(derated.path(Wave::rise).far_slew == Approx(rise.far_slew).epsilon(1e-6));
    REQUIRE(derated.path(Wave::fall).stage == Approx(base.path(Wave::fall).stage).epsilon(1e-6));
    REQUIRE(derated.path(Wave::fall).wire == Approx(base.path(Wave::fall).wire).epsilon(1e-6));
}

TEST_CASE("at lowv on Haloop's Liberty, OpenSTA's wire delay meets the Elmore delay of the SPEF at 500 um")
{
    // the views of the R pair at 0.50 V, timed with the committed lowv sample of Haloop's Liberty, which holds both cells
    study::Source source = study::kit_source("lowv", 0.50);
    auto driver = study::driver_use(source, "BUFx10_ASAP7_75t_R");
    auto receiver = study::receiver_use(source, "NAND2xp5_ASAP7_75t_R");
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto file = fs::path(HALOOP_SOURCE_DIR) / "lib/samples/haloop_asap7_lowv_sample.lib";
    auto library = kit::read_liberty(file, {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"});
    REQUIRE(library.header.nom_voltage == Approx(0.50));

    const double length = 500;
    auto ladder = wire::build_ladder(window.conductors, window.couplings, length, wire::letter_sections(length), false);
    auto parasitics = sta::extract(window, ladder, driver, receiver);
    ScratchPool scratch("haloop_sta_lowv");
    sta::StaRun run;
    run.liberty = {file};
    run.verilog = scratch.path / "bus.v";
    run.spef = scratch.path / "bus.spef";
    run.sdc = scratch.path / "bus.sdc";
    std::ofstream(run.verilog) << sta::verilog(window, driver, receiver);
    std::ofstream(run.spef) << sta::spef(parasitics, {});
    std::ofstream(run.sdc) << sta::base_sdc({64, 2, 10000});
    auto report = sta::run_opensta(run, scratch.path / "run");
    REQUIRE(report.warnings.empty());

    // R (C / 2 + Cl) of the wire, 125 ohm and 120 fF at 500 um, with the receiver's pin of the lowv file; the
    // driver's edge at 0.50 V is slower than at 0.70 V, so the 50 % wire delay nears Elmore at least as closely
    double pin = library.cells.at("NAND2xp5_ASAP7_75t_R").pins.at("A").capacitance;
    double elmore = 0.25 * length * (0.24 * length / 2 + pin) * 1e-3;
    REQUIRE(elmore == Approx(7.56).margin(0.05));
    for (auto edge : {Wave::rise, Wave::fall}) {
        INFO(bus::wave_name(edge));
        REQUIRE(std::abs(report.path(edge).wire / elmore - 1) < 0.10);
    }
    // the lowv stage is slower than tt's by the drive ratio's order, so the file read is the lowv one
    RPair tt;
    auto fast = sta::run_opensta(tt.views(scratch.path / "tt", tt.plain(length)), scratch.path / "tt_run");
    REQUIRE(report.path(Wave::rise).stage > 1.4 * fast.path(Wave::rise).stage);
}
