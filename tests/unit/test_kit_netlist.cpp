#include <atomic>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "kit/netlist.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace haloop::kit;

namespace {

const std::filesystem::path sample = std::filesystem::path(HALOOP_TEST_CASES) / "kit" / "sample.sp";

std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) result.push_back(line);
    return result;
}

std::vector<std::string> subcircuits(const std::string& text) {
    std::vector<std::string> result;
    for (const auto& line : lines(text))
        if (line.rfind(".subckt ", 0) == 0) result.push_back(line.substr(8, line.find(' ', 8) - 8));
    return result;
}

// device lines, each with its continuation lines joined on
std::vector<std::string> devices(const std::string& text) {
    std::vector<std::string> result;
    bool device = false;
    for (const auto& line : lines(text)) {
        if (line.rfind("+", 0) == 0) {
            if (device) result.back() += line.substr(1);
            continue;
        }
        device = !line.empty() && (line[0] == 'N' || line[0] == 'n' || line[0] == 'M' || line[0] == 'm');
        if (device) result.push_back(line);
    }
    return result;
}

void check_ready(const CellNetlist& cell) {
    CHECK(cell.text.find('$') == std::string::npos);
    for (const auto& device : devices(cell.text)) {
        INFO(device);
        CHECK(device[0] == 'N');
        CHECK_THAT(device, !ContainsSubstring(" W=", Catch::CaseSensitive::No));
        CHECK_THAT(device, ContainsSubstring("nfin="));
    }
}

std::filesystem::path scratch_file(const std::string& name) {
    static std::atomic<int> count{0};
    auto folder = std::filesystem::temp_directory_path() /
                  ("haloop_kit_netlist_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
    std::filesystem::create_directories(folder);
    return folder / name;
}

}  // namespace

TEST_CASE("kit flavour from the cell name", "[kit]") {
    CHECK(flavour("BUFx10_ASAP7_75t_R") == "R");
    CHECK(flavour("INVx8_ASAP7_75t_L") == "L");
    CHECK(flavour("BUFx4f_ASAP7_75t_SL") == "SL");
    REQUIRE_THROWS_MATCHES(flavour("NAND2xp5_nokit_R"), haloop::Error,
                           MessageMatches(ContainsSubstring("NAND2xp5_nokit_R")));
    REQUIRE_THROWS_AS(flavour("NAND2xp5_ASAP7_75t_Q"), haloop::Error);
    REQUIRE_THROWS_AS(kit_netlist("Q"), haloop::Error);
}

TEST_CASE("kit sample cell is rewritten for ngspice", "[kit]") {
    auto cell = read_cell(sample, "INVx1_ASAP7_75t_R");
    CHECK(cell.name == "INVx1_ASAP7_75t_R");
    CHECK(cell.ports == std::vector<std::string>{"VSS", "VDD", "A", "Y"});

    // the cell, then its callees in the order they are first called, the unused one left out
    CHECK(subcircuits(cell.text) == std::vector<std::string>{"INVx1_ASAP7_75t_R", "PM_INVx1_ASAP7_75t_R%A",
                                                             "PM_INVx1_ASAP7_75t_R%Y",
                                                             "PM_INVx1_ASAP7_75t_R%Yend"});
    check_ready(cell);
    CHECK(devices(cell.text) == std::vector<std::string>{
                                    "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3",
                                    "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3",
                                });
    CHECK_THAT(cell.text, ContainsSubstring("r2 3 1 3.13\n"));
    CHECK_THAT(cell.text, !ContainsSubstring("*"));

    // spice names are case-insensitive
    CHECK(read_cell(sample, "invx1_asap7_75t_r").text == cell.text);
}

TEST_CASE("kit reading a rewritten cell gives the same text", "[kit]") {
    auto first = read_cell(sample, "INVx1_ASAP7_75t_R");
    auto file = scratch_file("cells.spice");
    std::ofstream(file) << first.text;
    auto second = read_cell(file, "INVx1_ASAP7_75t_R");
    CHECK(second.text == first.text);
    CHECK(second.ports == first.ports);

    auto ready = read_cell(sample, "NAND2xp5_ASAP7_75t_R");
    CHECK(ready.ports == std::vector<std::string>{"VSS", "VDD", "A", "B", "Y"});
    CHECK(devices(ready.text).front() == "NM0 Y A net1 VSS nmos_rvt L=2e-08 nfin=3");
    check_ready(ready);
    std::filesystem::remove_all(file.parent_path());
}

TEST_CASE("kit the netlist reader refuses what it cannot copy", "[kit]") {
    REQUIRE_THROWS_MATCHES(read_cell(sample, "NOR2xp33_ASAP7_75t_R"), haloop::Error,
                           MessageMatches(ContainsSubstring("NOR2xp33_ASAP7_75t_R") &&
                                          ContainsSubstring("sample.sp")));
    REQUIRE_THROWS_MATCHES(read_cell(sample, "BUFx2_ASAP7_75t_L"), haloop::Error,
                           MessageMatches(ContainsSubstring("nmos_rvt") && ContainsSubstring("_lvt")));
    REQUIRE_THROWS_MATCHES(read_cell(sample, "INVx2_ASAP7_75t_R"), haloop::Error,
                           MessageMatches(ContainsSubstring("PM_INVx2_ASAP7_75t_R%A")));
    REQUIRE_THROWS_MATCHES(read_cell(sample.parent_path() / "nokit.sp", "INVx1_ASAP7_75t_R"), haloop::Error,
                           MessageMatches(ContainsSubstring("nokit.sp")));
    REQUIRE_THROWS_AS(read_cell(sample, "NAND2xp5_nokit_R"), haloop::Error);
}

TEST_CASE("kit each flavour takes its own model names and no other", "[kit]") {
    auto low = read_cell(sample, "INVx1_ASAP7_75t_L");
    CHECK(devices(low.text).front() == "NM0 Y A VSS VSS nmos_lvt L=2e-08 nfin=3");
    auto super = read_cell(sample, "INVx1_ASAP7_75t_SL");
    CHECK(devices(super.text).back() == "NM1 Y A VDD VDD pmos_slvt L=2e-08 nfin=3");

    REQUIRE_THROWS_MATCHES(read_cell(sample, "INVx2_ASAP7_75t_SL"), haloop::Error,
                           MessageMatches(ContainsSubstring("nmos_lvt") && ContainsSubstring("_slvt")));
    // nmos_slvt ends in lvt, but not in _lvt
    REQUIRE_THROWS_MATCHES(read_cell(sample, "INVx2_ASAP7_75t_L"), haloop::Error,
                           MessageMatches(ContainsSubstring("nmos_slvt") && ContainsSubstring("_lvt")));
    REQUIRE_THROWS_MATCHES(read_cell(sample, "INVx3_ASAP7_75t_R"), haloop::Error,
                           MessageMatches(ContainsSubstring("nmos_slvt") && ContainsSubstring("_rvt")));
}

TEST_CASE("kit the other four cells in their flavours' netlists", "[kit][pdk]") {
    for (const auto& [cell, model] : std::vector<std::pair<std::string, std::string>>{
             {"INVx8_ASAP7_75t_L", "nmos_lvt"},
             {"XOR2xp5_ASAP7_75t_L", "nmos_lvt"},
             {"BUFx4f_ASAP7_75t_SL", "nmos_slvt"},
             {"AOI21xp5_ASAP7_75t_SL", "nmos_slvt"},
         }) {
        INFO(cell);
        auto netlist = read_cell(kit_netlist(flavour(cell)), cell);
        check_ready(netlist);
        CHECK_THAT(netlist.text, ContainsSubstring(" " + model + " "));
        // another flavour's file does not hold the cell
        REQUIRE_THROWS_AS(read_cell(kit_netlist(flavour(cell) == "L" ? "SL" : "L"), cell), haloop::Error);
    }
    CHECK(read_cell(kit_netlist("SL"), "AOI21xp5_ASAP7_75t_SL").ports ==
          std::vector<std::string>{"VSS", "VDD", "A2", "A1", "B", "Y"});
}

TEST_CASE("kit the first cells in the kit netlist", "[kit][pdk]") {
    auto file = kit_netlist("R");
    CHECK(file.filename() == "asap7sc7p5t_28_R.sp");

    auto driver = read_cell(file, "BUFx10_ASAP7_75t_R");
    CHECK(driver.ports == std::vector<std::string>{"VSS", "VDD", "A", "Y"});
    CHECK(devices(driver.text).size() == 24);
    CHECK_THAT(driver.text, ContainsSubstring(".subckt PM_BUFx10_ASAP7_75t_R%A "));
    CHECK_THAT(driver.text, ContainsSubstring(".subckt PM_BUFx10_ASAP7_75t_R%Y "));
    check_ready(driver);

    auto receiver = read_cell(file, "NAND2xp5_ASAP7_75t_R");
    CHECK(receiver.ports == std::vector<std::string>{"VSS", "VDD", "A", "B", "Y"});
    CHECK(devices(receiver.text).size() == 4);
    CHECK(subcircuits(receiver.text).size() > 1);
    for (const auto& name : subcircuits(receiver.text)) CHECK(name.find("NAND2xp5_ASAP7_75t_R") != std::string::npos);
    check_ready(receiver);

    REQUIRE_THROWS_AS(read_cell(kit_netlist("L"), "BUFx10_ASAP7_75t_R"), haloop::Error);
}

namespace {

// a buffer whose internal net holds links of the given values, as the kit's extraction writes them
CellNetlist links(const std::vector<std::string>& resistors) {
    std::string text = ".subckt LINKx1_ASAP7_75t_R VSS VDD A Y\n"
                       "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n";
    for (const auto& line : resistors) text += line + " $l=1.36e-08 $X=0.108\n";
    text += ".ends\n";
    auto file = scratch_file("links.sp");
    std::ofstream(file) << text;
    auto cell = read_cell(file, "LINKx1_ASAP7_75t_R");
    std::filesystem::remove_all(file.parent_path());
    return cell;
}

std::vector<std::string> elements(const CellNetlist& cell, char kind) {
    std::vector<std::string> result;
    for (const auto& line : lines(cell.text))
        if (!line.empty() && std::tolower(static_cast<unsigned char>(line[0])) == kind) result.push_back(line);
    return result;
}

}  // namespace

TEST_CASE("kit resistors below 1 mohm are written as zero-volt sources", "[kit]") {
    auto cell = links({"r72 7 19 1e-05", "r73 6 17 0.00099", "r74 6 7 0.001", "r1 19 7 0.555556",
                       "r2 8 9 0.5m", "r3 9 10 1m", "r4 10 11 10uohm", "r5 11 12 0.0308642"});
    CHECK(elements(cell, 'v') == std::vector<std::string>{"Vr72 7 19 0", "Vr73 6 17 0", "Vr2 8 9 0",
                                                          "Vr4 10 11 0"});
    CHECK(elements(cell, 'r') == std::vector<std::string>{"r74 6 7 0.001", "r1 19 7 0.555556", "r3 9 10 1m",
                                                          "r5 11 12 0.0308642"});
}

TEST_CASE("kit a loop of shorts, a taken source name and a garbled value are refused", "[kit]") {
    REQUIRE_THROWS_MATCHES(links({"r1 6 7 1e-05", "r2 7 6 1e-05"}), haloop::Error,
                           MessageMatches(ContainsSubstring("r2") && ContainsSubstring("loop")));
    REQUIRE_THROWS_MATCHES(links({"r1 6 7 1e-05", "r2 7 8 1e-05", "r3 8 6 1e-05"}), haloop::Error,
                           MessageMatches(ContainsSubstring("r3") && ContainsSubstring("loop")));
    REQUIRE_THROWS_MATCHES(links({"r1 6 6 1e-05"}), haloop::Error, MessageMatches(ContainsSubstring("loop")));
    REQUIRE_THROWS_MATCHES(links({"Vr1 6 8 0", "r1 6 7 1e-05"}), haloop::Error,
                           MessageMatches(ContainsSubstring("Vr1")));
    REQUIRE_THROWS_MATCHES(links({"r1 6 7 abc"}), haloop::Error,
                           MessageMatches(ContainsSubstring("r1") && ContainsSubstring("'abc'")));
    REQUIRE_THROWS_MATCHES(links({"r1 6 7 1e-05x2"}), haloop::Error, MessageMatches(ContainsSubstring("'1e-05x2'")));
    REQUIRE_THROWS_MATCHES(links({"r1 6 7"}), haloop::Error, MessageMatches(ContainsSubstring("no value")));

    // a short and a real resistor in parallel, as in the kit, close no loop of shorts
    CHECK(elements(links({"r1 6 7 1e-05", "r2 7 6 0.555556"}), 'v').size() == 1);
}

TEST_CASE("kit only BUFx4f of the study cells holds extraction shorts", "[kit][pdk]") {
    for (const auto& cell : {"BUFx4f_ASAP7_75t_SL", "BUFx4f_ASAP7_75t_R"}) {
        INFO(cell);
        auto netlist = read_cell(kit_netlist(flavour(cell)), cell);
        CHECK(elements(netlist, 'v') == std::vector<std::string>{"Vr72 7 19 0", "Vr73 6 17 0"});
    }
    for (const auto& cell : {"BUFx10_ASAP7_75t_R", "INVx8_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_R",
                             "AOI21xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_L"}) {
        INFO(cell);
        CHECK(elements(read_cell(kit_netlist(flavour(cell)), cell), 'v').empty());
    }
}
