#include <atomic>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>
#include <zlib.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "kit/liberty.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace haloop::kit;

namespace {

const std::filesystem::path small = std::filesystem::path(HALOOP_TEST_CASES) / "kit" / "small.lib";

std::string read_text(const std::filesystem::path& file) {
    std::ifstream stream(file);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

struct Folder {
    std::filesystem::path path;

    Folder() {
        static std::atomic<int> count{0};
        path = std::filesystem::temp_directory_path() /
               ("haloop_kit_liberty_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
    }
    ~Folder() { std::filesystem::remove_all(path); }

    std::filesystem::path write(const std::string& name, const std::string& text) const {
        auto file = path / name;
        if (file.extension() == ".gz") {
            gzFile stream = gzopen(file.string().c_str(), "wb");
            gzwrite(stream, text.data(), static_cast<unsigned>(text.size()));
            gzclose(stream);
        } else {
            std::ofstream(file) << text;
        }
        return file;
    }
};

std::string holding(const std::string& cell) { return "library (x) {\n  cell (" + cell + ") {\n  }\n}\n"; }

}  // namespace

TEST_CASE("kit Table::at interpolates and extrapolates", "[kit]") {
    Table table;
    table.index_1 = {10, 20, 40};
    table.index_2 = {1, 2, 4};
    table.values = {{1, 2, 6}, {3, 5, 9}, {4, 10, 20}};

    CHECK(table.at(20, 2) == Approx(5));
    CHECK(table.at(15, 1.5) == Approx(2.75));
    CHECK(table.at(25, 1.25) == Approx(4.0));
    CHECK(table.at(30, 3) == Approx(11));
    CHECK(table.at(50, 5) == Approx(32));
    CHECK(table.at(5, 0.5) == Approx(-0.25));
}

TEST_CASE("kit small library: header, pins and tables", "[kit]") {
    auto library = read_liberty(small, {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"});
    const auto& header = library.header;
    CHECK(header.library == "small_RVT_TT");
    CHECK(header.time_unit == Approx(1e-12));
    CHECK(header.capacitance_unit == Approx(1e-15));
    CHECK(header.nom_voltage == 0.7);
    CHECK(header.nom_temperature == 25);
    CHECK(header.input_threshold_rise == 50);
    CHECK(header.output_threshold_rise == 55);
    CHECK(header.output_threshold_fall == 45);
    CHECK(header.slew_lower_rise == 20);
    CHECK(header.slew_lower_fall == 10);
    CHECK(header.slew_upper_rise == 80);
    CHECK(header.slew_upper_fall == 90);
    CHECK(header.slew_derate == 1);

    const auto& inverter = library.cells.at("INVx1_ASAP7_75t_R");
    const auto& output = inverter.pins.at("Y");
    CHECK(output.direction == "output");
    CHECK(output.function == "(!A)");
    CHECK(output.max_capacitance == 46.08);
    CHECK(inverter.pins.at("A").capacitance == 0.5);
    CHECK(inverter.pins.at("A").max_capacitance == 0);
    REQUIRE(output.timing.size() == 1);

    const auto& arc = output.timing.front();
    CHECK(arc.related_pin == "A");
    CHECK(arc.timing_sense == "negative_unate");
    CHECK(arc.cell_rise.index_1 == std::vector<double>{5, 10, 20});
    CHECK(arc.cell_rise.index_2 == std::vector<double>{1, 2});
    CHECK(arc.cell_rise.values[2][1] == 19);
    CHECK(arc.cell_fall.index_1 == std::vector<double>{4, 8, 16});
    CHECK(arc.cell_fall.index_2 == std::vector<double>{0.5, 1.5});
    CHECK(arc.cell_fall.at(8, 1.5) == 13);

    // a template that puts the load first is turned so index_1 is the transition
    CHECK(arc.rise_transition.index_1 == std::vector<double>{5, 10, 20});
    CHECK(arc.rise_transition.index_2 == std::vector<double>{1, 2});
    CHECK(arc.rise_transition.values == std::vector<std::vector<double>>{{6, 8}, {7, 10}, {9, 13}});

    const auto& nand = library.cells.at("NAND2xp5_ASAP7_75t_R");
    CHECK(nand.pins.at("B").capacitance == 0.6);
    CHECK(nand.pins.at("Y").timing.front().when == "A");
    CHECK(nand.pins.at("Y").timing.front().cell_rise.at(7, 3) == 12.5);
}

TEST_CASE("kit a gzipped library reads as the plain one, keeping only the wanted cells", "[kit]") {
    Folder folder;
    auto file = folder.write("small.lib.gz", read_text(small));
    auto library = read_liberty(file, {"INVx1_ASAP7_75t_R"});
    CHECK(library.cells.size() == 1);
    CHECK(library.header.nom_voltage == 0.7);
    CHECK(library.cells.at("INVx1_ASAP7_75t_R").pins.at("Y").timing.front().cell_rise.values[0][0] == 10);
}

TEST_CASE("kit a missing header field is named", "[kit]") {
    auto field = GENERATE(as<std::string>{}, "nom_voltage", "time_unit", "capacitive_load_unit",
                          "slew_upper_threshold_pct_fall", "input_threshold_pct_rise");
    auto text = read_text(small);
    auto at = text.find("  " + field);
    REQUIRE(at != std::string::npos);
    text.erase(at, text.find('\n', at) - at);

    Folder folder;
    auto file = folder.write("nokit.lib", text);
    REQUIRE_THROWS_MATCHES(read_liberty(file, {}), haloop::Error,
                           MessageMatches(ContainsSubstring(field) && ContainsSubstring("nokit.lib")));
}

TEST_CASE("kit slew derate is read where present", "[kit]") {
    Folder folder;
    auto file = folder.write("derate.lib", replaced(read_text(small), "  nom_voltage", "  slew_derate_from_library : 0.5;\n  nom_voltage"));
    CHECK(read_liberty(file, {}).header.slew_derate == 0.5);
}

TEST_CASE("kit a cell missing from the library is named", "[kit]") {
    REQUIRE_THROWS_MATCHES(read_liberty(small, {"INVx1_ASAP7_75t_R", "NAND2xp5_nokit_R"}), haloop::Error,
                           MessageMatches(ContainsSubstring("NAND2xp5_nokit_R") && ContainsSubstring("small.lib")));
}

TEST_CASE("kit a garbled library is refused", "[kit]") {
    Folder folder;
    auto text = read_text(small);

    auto unclosed = text.substr(0, text.rfind('}'));
    REQUIRE_THROWS_MATCHES(read_liberty(folder.write("unclosed.lib", unclosed), {}), haloop::Error,
                           MessageMatches(ContainsSubstring("library (small_RVT_TT) is not closed")));

    auto bad = replaced(text, "\"12, 14\"", "\"12, 1.4.0\"");
    REQUIRE_THROWS_MATCHES(read_liberty(folder.write("number.lib", bad), {"INVx1_ASAP7_75t_R"}), haloop::Error,
                           MessageMatches(ContainsSubstring("1.4.0")));

    auto short_row = replaced(text, "\"12, 14\"", "\"12\"");
    REQUIRE_THROWS_AS(read_liberty(folder.write("row.lib", short_row), {"INVx1_ASAP7_75t_R"}), haloop::Error);

    auto comment = replaced(text, "/* load axis first */", "/* load axis first");
    REQUIRE_THROWS_MATCHES(read_liberty(folder.write("comment.lib", comment), {}), haloop::Error,
                           MessageMatches(ContainsSubstring("comment is not closed")));

    REQUIRE_THROWS_MATCHES(read_liberty(folder.path / "nokit.lib", {}), haloop::Error,
                           MessageMatches(ContainsSubstring("nokit.lib")));
}

TEST_CASE("kit of two dates of one group the newer is taken", "[kit]") {
    struct Dates {
        std::string older, newer;
    };
    // in the second pair the date that lost before wins
    auto dates = GENERATE(Dates{"211120", "250407"}, Dates{"190101", "211120"});
    auto newer_first = GENERATE(false, true);

    Folder folder;
    auto name = [](const std::string& date) { return "asap7sc7p5t_SIMPLE_RVT_FF_nldm_" + date + ".lib.gz"; };
    if (newer_first) folder.write(name(dates.newer), holding("NAND2xp5_ASAP7_75t_R"));
    folder.write(name(dates.older), holding("NAND2xp5_ASAP7_75t_R"));
    if (!newer_first) folder.write(name(dates.newer), holding("NAND2xp5_ASAP7_75t_R"));
    folder.write("asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz", holding("BUFx10_ASAP7_75t_R"));
    folder.write("asap7sc7p5t_SIMPLE_LVT_FF_nldm_260101.lib.gz", holding("NAND2xp5_ASAP7_75t_R"));
    folder.write("asap7sc7p5t_DFFHQNV2X_RVT_FF_nldm_FAKE.lib", holding("NAND2xp5_ASAP7_75t_R"));

    auto choice = find_liberty("NAND2xp5_ASAP7_75t_R", "FF", folder.path);
    CHECK(choice.file.filename() == name(dates.newer));
    REQUIRE(choice.passed_over.size() == 1);
    CHECK(choice.passed_over.front().filename() == name(dates.older));

    auto single = find_liberty("BUFx10_ASAP7_75t_R", "FF", folder.path);
    CHECK(single.file.filename() == "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz");
    CHECK(single.passed_over.empty());
}

TEST_CASE("kit the Liberty search refuses a missing corner, a foreign kit and ambiguity", "[kit]") {
    Folder folder;
    folder.write("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz", holding("NAND2xp5_ASAP7_75t_R"));
    folder.write("asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz", holding("NAND2xp5_ASAP7_75t_R"));

    REQUIRE_THROWS_MATCHES(find_liberty("NAND2xp5_ASAP7_75t_R", "SS", folder.path), haloop::Error,
                           MessageMatches(ContainsSubstring("RVT SS")));
    REQUIRE_THROWS_MATCHES(find_liberty("NAND2xp5_nokit_R", "TT", folder.path), haloop::Error,
                           MessageMatches(ContainsSubstring("NAND2xp5_nokit_R")));
    REQUIRE_THROWS_MATCHES(find_liberty("NOR2xp33_ASAP7_75t_R", "TT", folder.path), haloop::Error,
                           MessageMatches(ContainsSubstring("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")));

    folder.write("asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz", holding("NAND2xp5_ASAP7_75t_R"));
    REQUIRE_THROWS_MATCHES(find_liberty("NAND2xp5_ASAP7_75t_R", "TT", folder.path), haloop::Error,
                           MessageMatches(ContainsSubstring("asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz") &&
                                          ContainsSubstring("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")));

    folder.write("asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib", holding("NAND2xp5_ASAP7_75t_R"));
    REQUIRE_THROWS_MATCHES(find_liberty("NAND2xp5_ASAP7_75t_R", "FF", folder.path), haloop::Error,
                           MessageMatches(ContainsSubstring("same date")));

    Folder foreign;
    foreign.write("nokit_SIMPLE_RVT_TT_nldm_211120.lib.gz", holding("NAND2xp5_ASAP7_75t_R"));
    REQUIRE_THROWS_AS(find_liberty("NAND2xp5_ASAP7_75t_R", "TT", foreign.path), haloop::Error);
    REQUIRE_THROWS_AS(find_liberty("NAND2xp5_ASAP7_75t_R", "TT", foreign.path / "nokit"), haloop::Error);
}

TEST_CASE("kit the first cells in the kit Liberty", "[kit][pdk]") {
    auto folder = kit_liberty_folder();

    auto choice = find_liberty("BUFx10_ASAP7_75t_R", "TT", folder);
    CHECK(choice.file.filename() == "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
    CHECK(choice.passed_over.empty());

    auto library = read_liberty(choice.file, {"BUFx10_ASAP7_75t_R"});
    CHECK(library.header.nom_voltage == 0.7);
    CHECK(library.header.time_unit == Approx(1e-12));
    CHECK(library.header.capacitance_unit == Approx(1e-15));
    const auto& output = library.cells.at("BUFx10_ASAP7_75t_R").pins.at("Y");
    CHECK(output.max_capacitance == 368.64);
    REQUIRE(output.timing.size() == 1);
    const auto& rise = output.timing.front().cell_rise;
    CHECK(rise.index_1.front() == 5);
    CHECK(rise.index_2.front() == 5.76);
    CHECK(rise.at(5, 5.76) == Approx(19.7543));
    CHECK(rise.index_2.back() == output.max_capacitance);

    auto fast = find_liberty("NAND2xp5_ASAP7_75t_R", "FF", folder);
    CHECK(fast.file.filename() == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz");
    REQUIRE(fast.passed_over.size() == 1);
    CHECK(fast.passed_over.front().filename() == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz");
}
