#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <sys/wait.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "bus/pattern.hpp"
#include "bus/window.hpp"
#include "error.hpp"
#include "scratch.hpp"
#include "spice/pool.hpp"
#include "sta/views.hpp"
#include "study/source.hpp"
#include "wire/ladder.hpp"

using namespace haloop;
using bus::Wave;
using Catch::Approx;

namespace {

struct RPair {
    study::Source source = study::kit_source("tt", std::nullopt);
    bus::CellUse driver = study::driver_use(source, "BUFx10_ASAP7_75t_R");
    bus::CellUse receiver = study::receiver_use(source, "NAND2xp5_ASAP7_75t_R");
};

sta::Parasitics parasitics(const bus::Window& window, const RPair& pair, double length)
{
    auto ladder = wire::build_ladder(window.conductors, window.couplings, length, wire::letter_sections(length), false);
    return sta::extract(window, ladder, pair.driver, pair.receiver);
}

}  // namespace

TEST_CASE("switching factor is 0 for equal edges, 1 beside a held wire and k for opposite edges")
{
    REQUIRE(sta::switching_factor(Wave::rise, Wave::rise, 2.6) == 0);
    REQUIRE(sta::switching_factor(Wave::fall, Wave::fall, 2.6) == 0);
    REQUIRE(sta::switching_factor(Wave::rise, Wave::fall, 2.6) == 2.6);
    REQUIRE(sta::switching_factor(Wave::fall, Wave::rise, 2.2) == 2.2);
    REQUIRE(sta::switching_factor(Wave::rise, Wave::low, 2.6) == 1);
    REQUIRE(sta::switching_factor(Wave::high, Wave::fall, 2.6) == 1);
    REQUIRE(sta::switching_factor(Wave::high, Wave::low, 2.6) == 1);
}

TEST_CASE("victim SPEF totals at 1000 um equal the letter's values per um times the length")
{
    RPair pair;
    const double length = 1000;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto plain = parasitics(window, pair, length);
    const auto& victim = plain.net("m6_7");

    // 0.10 fF/um to ground and 0.07 fF/um to each of the two signal neighbours
    REQUIRE(victim.total() == Approx(0.24 * length).epsilon(1e-6));
    REQUIRE(victim.couplings.size() == 2 * 5);
    REQUIRE(victim.resistors.size() == 4);
    double resistance = 0;
    for (const auto& resistor : victim.resistors)
        resistance += resistor.value;
    REQUIRE(resistance == Approx(0.25 * length).epsilon(1e-6));

    // pattern a rising: both neighbours fall, so each coupling counts k times
    for (double k : {2.6, 1.0, 0.0}) {
        auto waves = bus::wire_waves(window, bus::Pattern::a, Wave::rise);
        auto decoupled = sta::decouple(plain, waves, k);
        const auto& net = decoupled.net("m6_7");
        REQUIRE(net.couplings.empty());
        REQUIRE(net.total() == Approx((0.10 + 2 * 0.07 * k) * length).epsilon(1e-6));
    }
}

TEST_CASE("each SPEF net sums to the ground and coupling capacitance of its ladder wire")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m4");
    const double length = 700;
    auto ladder = wire::build_ladder(window.conductors, window.couplings, length, wire::letter_sections(length), false);
    auto plain = sta::extract(window, ladder, pair.driver, pair.receiver);
    REQUIRE(plain.nets.size() == 30);
    for (const auto& net : plain.nets) {
        const auto& signal = window.signals[net.signal];
        double sum = 0;
        for (const auto& element : ladder.elements)
            if (element.kind == wire::Element::capacitor &&
                (element.conductor == signal.conductor || element.other == signal.conductor))
                sum += element.value * 1e15;
        REQUIRE(net.total() == Approx(sum).epsilon(1e-9));
        // a wire beside a power or ground wire carries that coupling as ground capacitance
        REQUIRE(net.total() == Approx(0.24 * length).epsilon(1e-6));
    }
}

TEST_CASE("decoupled nets of pattern a ground equal edges at 0 and opposite edges at k")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    const double length = 500;
    auto plain = parasitics(window, pair, length);
    auto waves = bus::wire_waves(window, bus::Pattern::a, Wave::fall);
    auto decoupled = sta::decouple(plain, waves, 2.2);
    auto adjacent = window.neighbours(window.victim);

    // a neighbour of the victim switches against it and lies beside a supply wire on its other side
    REQUIRE(adjacent.size() == 2);
    for (int index : adjacent)
        REQUIRE(decoupled.nets[index].total() == Approx((0.10 + 0.07 + 0.07 * 2.2) * length).epsilon(1e-6));
    // m6_0 lies beside a power wire and beside m6_1, which switches with it
    REQUIRE(decoupled.net("m6_0").total() == Approx((0.10 + 0.07) * length).epsilon(1e-6));
    // every m4 wire switches with the victim's edge, so only ground and supply-side couplings stay
    REQUIRE(decoupled.net("m4_1").total() == Approx(0.10 * length).epsilon(1e-6));
    REQUIRE(decoupled.net("m4_0").total() == Approx(0.17 * length).epsilon(1e-6));
}

TEST_CASE("the SPEF names pins as instance:pin and carries its comments and units")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto plain = parasitics(window, pair, 500);
    auto text = sta::spef(plain, {"opposite-edge factor 2.6"});
    REQUIRE(text.rfind("*SPEF \"IEEE 1481-1998\"\n", 0) == 0);
    REQUIRE(text.find("*C_UNIT 1 FF\n") != std::string::npos);
    REQUIRE(text.find("*R_UNIT 1 OHM\n") != std::string::npos);
    REQUIRE(text.find("// opposite-edge factor 2.6\n") != std::string::npos);
    REQUIRE(text.find("*D_NET m6_7 120\n") != std::string::npos);
    REQUIRE(text.find("*I XDm6_7:Y O *D BUFx10_ASAP7_75t_R\n") != std::string::npos);
    REQUIRE(text.find("*I XRm6_7:A I *D NAND2xp5_ASAP7_75t_R\n") != std::string::npos);
    REQUIRE(text.find(" m6_7:1 m6_6:1 ") != std::string::npos);
    REQUIRE(std::count(text.begin(), text.end(), '\n') > 30 * 10);
}

TEST_CASE("the Verilog ties side inputs as the deck does and names nets as the SPEF does")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto text = sta::verilog(window, pair.driver, pair.receiver);
    REQUIRE(text.find("module bus (in_m6_0, ") == 0);
    REQUIRE(text.find("  BUFx10_ASAP7_75t_R XDm6_7 (.A(in_m6_7), .Y(m6_7));\n") != std::string::npos);
    REQUIRE(text.find("  NAND2xp5_ASAP7_75t_R XRm6_7 (.A(m6_7), .B(1'b1), .Y(out_m6_7));\n") != std::string::npos);
    REQUIRE(text.find("out_m4_14") != std::string::npos);
    REQUIRE(text.find("endmodule") != std::string::npos);
}

TEST_CASE("an RLC ladder has no SPEF")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto ladder = wire::build_ladder(window.conductors, window.couplings, 500, 2, true);
    REQUIRE_THROWS_AS(sta::extract(window, ladder, pair.driver, pair.receiver), Error);
}

TEST_CASE("the base SDC gives the ramp's slew, the load and zero delays in ps and fF")
{
    auto text = sta::base_sdc({64, 2, 10000});
    REQUIRE(text.rfind("set_units -time ps -capacitance fF\n", 0) == 0);
    REQUIRE(text.find("create_clock -name vclk -period 10000\n") != std::string::npos);
    REQUIRE(text.find("set_input_delay 0 -clock vclk [all_inputs]\n") != std::string::npos);
    REQUIRE(text.find("set_output_delay 0 -clock vclk [all_outputs]\n") != std::string::npos);
    REQUIRE(text.find("set_input_transition 64 [all_inputs]\n") != std::string::npos);
    REQUIRE(text.find("set_load 2 [all_outputs]\n") != std::string::npos);
    REQUIRE(text.find("derate") == std::string::npos);
}

TEST_CASE("Yosys reads the Verilog against the kit's cells, 30 drivers and 30 receivers")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    ScratchPool folder("haloop-test-yosys");
    std::ofstream(folder.path / "bus.v") << sta::verilog(window, pair.driver, pair.receiver);
    std::string script;
    for (const auto* cell : {"BUFx10_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"})
        script += "read_liberty -lib " + study::liberty(pair.source, cell).file.string() + "; ";
    script += "read_verilog bus.v; hierarchy -check -top bus; stat";
    int status = spice::run_tool({"yosys", "-p", script}, folder.path, folder.path / "yosys.log");
    std::ifstream file(folder.path / "yosys.log");
    std::stringstream log;
    log << file.rdbuf();
    INFO(log.str());
    REQUIRE(WIFEXITED(status));
    REQUIRE(WEXITSTATUS(status) == 0);
    REQUIRE(log.str().find("30   BUFx10_ASAP7_75t_R") != std::string::npos);
    REQUIRE(log.str().find("30   NAND2xp5_ASAP7_75t_R") != std::string::npos);
}

TEST_CASE("the SPEF follows the ladder's own nodes, and a resistor between two wires is refused")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto ladder = wire::build_ladder(window.conductors, window.couplings, 500, 2, false);
    auto coupling = std::find_if(ladder.elements.begin(), ladder.elements.end(), [&](const wire::Element& element) {
        return element.kind == wire::Element::capacitor && element.node_a == "m6_6_1" && element.node_b == "m6_7_1";
    });
    REQUIRE(coupling != ladder.elements.end());
    coupling->node_a = "0";
    auto parasitics = sta::extract(window, ladder, pair.driver, pair.receiver);
    REQUIRE(parasitics.net("m6_7").couplings.size() == 2 * 3 - 1);
    REQUIRE(parasitics.net("m6_7").total() == Approx(0.24 * 500).epsilon(1e-6));
    REQUIRE(parasitics.net("m6_6").total() == Approx(0.24 * 500 - 0.07 * 250).epsilon(1e-6));

    auto resistor = std::find_if(ladder.elements.begin(), ladder.elements.end(), [&](const wire::Element& element) {
        return element.kind == wire::Element::resistor && element.node_a == "m6_7_1";
    });
    REQUIRE(resistor != ladder.elements.end());
    resistor->node_b = "m6_6_2";
    REQUIRE_THROWS_AS(sta::extract(window, ladder, pair.driver, pair.receiver), Error);
}

TEST_CASE("every net's late total is at least its decoupled total on either edge")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto plain = parasitics(window, pair, 550);
    const double rise = 2.6436, fall = 2.2419;
    auto late = sta::ground_couplings(plain, std::max({2.0, rise, fall}));
    for (const auto& [edge, factor] : {std::pair{Wave::rise, rise}, std::pair{Wave::fall, fall}}) {
        auto decoupled = sta::decouple(plain, bus::wire_waves(window, bus::Pattern::a, edge), factor);
        for (size_t k = 0; k < late.nets.size(); ++k) {
            INFO(late.nets[k].name);
            REQUIRE(late.nets[k].couplings.empty());
            REQUIRE(late.nets[k].total() >= decoupled.nets[k].total() - 1e-9);
        }
    }

    // the victim's coupling is 0.07 fF/um to each neighbour, grounded at 2.6436
    const auto& victim = late.net("m6_7");
    REQUIRE(victim.total() == Approx(plain.net("m6_7").total() + 1.6436 * 0.14 * 550).epsilon(0.02));
}

TEST_CASE("the derated SDC writes each derate with six decimals, and one below 1 as measured")
{
    auto base = sta::base_sdc({});
    std::vector<sta::NetDerate> derates = {{Wave::rise, 1.00864, {"m6_6", "m6_7"}, {"class m6 rising"}},
                                           {Wave::fall, 0.9876543, {"m6_6", "m6_7"}, {"class m6 falling, a speed-up"}}};
    auto text = sta::derated_sdc(base, {"written by haloop"}, derates);
    REQUIRE(text.rfind(base, 0) == 0);
    REQUIRE(text.find("# written by haloop\n") != std::string::npos);
    REQUIRE(text.find("set_timing_derate -late -rise -net_delay 1.008640 [get_nets {m6_6 m6_7}]\n") !=
            std::string::npos);
    REQUIRE(text.find("# class m6 falling, a speed-up\n"
                      "set_timing_derate -late -fall -net_delay 0.987654 [get_nets {m6_6 m6_7}]\n") != std::string::npos);
    REQUIRE(sta::derated_sdc(base, {"written by haloop"}, derates) == text);

    auto read = sta::read_derates(text, derates);
    REQUIRE(read.size() == 2);
    REQUIRE(read[0].value == 1.00864);
    REQUIRE(read[1].value == 0.987654);

    derates[0].value = std::nan("");
    REQUIRE_THROWS_AS(sta::derated_sdc(base, {}, derates), Error);
    derates[0].value = 1.01;
    derates[0].nets.clear();
    REQUIRE_THROWS_AS(sta::derated_sdc(base, {}, derates), Error);
}

TEST_CASE("the validation's SDC reader refuses a missing derate, a garbled number and a missing class")
{
    auto base = sta::base_sdc({});
    sta::NetDerate rise{Wave::rise, 1.01, {"m6_6", "m6_7"}, {}};
    sta::NetDerate fall{Wave::fall, 1.002, {"m6_6", "m6_7"}, {}};
    auto both = sta::derated_sdc(base, {}, {rise, fall});
    REQUIRE(sta::read_derates(both, {fall, rise}).front().edge == Wave::fall);
    REQUIRE(sta::read_derates(base, {}).empty());

    // no derate where one is expected
    REQUIRE_THROWS_AS(sta::read_derates(base, {rise}), Error);
    // a missing class
    REQUIRE_THROWS_AS(sta::read_derates(sta::derated_sdc(base, {}, {rise}), {rise, fall}), Error);
    // a class on other nets, a class given twice and one not expected
    sta::NetDerate other = rise;
    other.nets = {"m6_7"};
    REQUIRE_THROWS_AS(sta::read_derates(sta::derated_sdc(base, {}, {other}), {rise}), Error);
    REQUIRE_THROWS_AS(sta::read_derates(sta::derated_sdc(base, {}, {rise, rise}), {rise}), Error);
    REQUIRE_THROWS_AS(sta::read_derates(both, {rise}), Error);

    // garbled numbers and another form of the command
    for (const auto& [from, to] : {std::pair{"-net_delay 1.010000", "-net_delay 1.0x0000"},
                                   std::pair{"-net_delay 1.010000", "-net_delay nan"},
                                   std::pair{"-net_delay 1.010000", "-net_delay -1.010000"},
                                   std::pair{"-net_delay 1.010000", "-net_delay"},
                                   std::pair{"-late -rise", "-early -rise"},
                                   std::pair{"-late -rise -net_delay", "-late -rise -cell_delay"}}) {
        auto text = both;
        auto at = text.find(from);
        REQUIRE(at != std::string::npos);
        text.replace(at, std::string(from).size(), to);
        INFO(text);
        REQUIRE_THROWS_AS(sta::read_derates(text, {rise, fall}), Error);
    }
}

TEST_CASE("two writes in a row give byte-identical late SPEF and derated SDC")
{
    RPair pair;
    auto window = bus::make_window(bus::Geometry{}, "m6");
    auto first = sta::spef(sta::ground_couplings(parasitics(window, pair, 475), 2.6436), {"late"});
    auto second = sta::spef(sta::ground_couplings(parasitics(window, pair, 475), 2.6436), {"late"});
    REQUIRE(first == second);
    REQUIRE(first.find("*CAP") != std::string::npos);
}
