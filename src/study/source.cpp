#include "study/source.hpp"

#include <cstdlib>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "study/files.hpp"
#include "kit/function.hpp"
#include "spice/deck.hpp"

namespace haloop::study {

namespace {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw Error(fmt::format("${} is not set", name));
    return value;
}

const kit::Cell& liberty_cell(const Source& source, const std::string& name)
{
    const auto& library = liberty(source, name);
    auto found = library.cells.find(name);
    if (found == library.cells.end())
        throw Error(fmt::format("{} holds no cell {}", library.file.string(), name));
    return found->second;
}

}  // namespace

bool under_signoff()
{
    const char* header = std::getenv("SIGNOFF_HEADER");
    return header && *header;
}

std::filesystem::path osdi_library()
{
    return std::filesystem::path(environment("PDK_ROOT")) / "asap7/models/osdi/bsimcmg.osdi";
}

bus::Supply read_header(const std::string& text)
{
    // header lines
    bus::Supply supply;
    std::optional<double> vdd, temp;
    static const std::regex include(R"re(^\s*\.include\s+"?([^"\s]+)"?\s*$)re", std::regex::icase);
    static const std::regex temperature(R"(^\s*\.temp\s+(\S+)\s*$)", std::regex::icase);
    static const std::regex parameter(R"(^\s*\.param\s+vdd\s*=\s*(\S+)\s*$)", std::regex::icase);
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        try {
            if (std::regex_match(line, match, include))
                supply.loads.emplace_back(match[1].str());
            else if (std::regex_match(line, match, temperature))
                temp = std::stod(match[1].str());
            else if (std::regex_match(line, match, parameter))
                vdd = std::stod(match[1].str());
        } catch (const std::logic_error&) {
            throw Error(fmt::format("can't read the header line \"{}\"", line));
        }
        supply.header += line + "\n";
    }

    // required lines
    if (!vdd)
        throw Error("the header sets no .param vdd");
    if (!temp)
        throw Error("the header sets no .temp");
    if (supply.loads.empty())
        throw Error("the header loads no model card");
    supply.vdd = *vdd;
    while (!supply.header.empty() && supply.header.back() == '\n')
        supply.header.pop_back();
    return supply;
}

Source kit_source(const std::string& corner, std::optional<double> supply)
{
    Source source;
    source.corner = kit::corner(corner, supply);
    auto card = std::filesystem::path(environment("PDK_ROOT")) /
                fmt::format("asap7/models/ngspice/7nm_{}.pm", source.corner.process);
    source.supply = read_header(fmt::format(".include {}\n.temp {}\n.param vdd={}", card.string(),
                                            spice::number(source.corner.temp), spice::number(source.corner.vdd)));
    return source;
}

Source signoff_source(std::optional<double> supply)
{
    Source source;
    source.signoff = true;
    auto corner = environment("SIGNOFF_CORNER");

    // signoff's supply
    auto given = environment("SIGNOFF_VDD");
    double vdd = 0;
    try {
        size_t used = 0;
        vdd = std::stod(given, &used);
        if (used != given.size())
            throw std::invalid_argument(given);
    } catch (const std::logic_error&) {
        throw Error(fmt::format("$SIGNOFF_VDD is '{}', not a voltage", given));
    }
    if (supply && std::abs(*supply - vdd) > 1e-9)
        throw Error(fmt::format("the study's supply of corner {} is {} V, and signoff's $SIGNOFF_VDD is {} V", corner,
                                *supply, vdd));

    // corner, header and netlist
    source.corner = kit::corner(corner, supply ? supply : std::optional<double>(vdd));
    source.supply = read_header(read_file(environment("SIGNOFF_HEADER")));
    source.netlist = environment("SIGNOFF_NETLIST");
    if (std::abs(source.supply.vdd - source.corner.vdd) > 1e-9)
        throw Error(fmt::format("signoff's header sets vdd = {} V, and corner {} is {} V", source.supply.vdd,
                                source.corner.name, source.corner.vdd));
    return source;
}

namespace {

struct Chosen {
    kit::LibertyChoice choice;
    kit::Library library;
};

const Chosen& chosen(const Source& source, const std::string& cell)
{
    static std::mutex lock;
    static std::map<std::string, Chosen> libraries;
    std::lock_guard<std::mutex> guard(lock);
    std::string key = source.corner.process + "|" + cell;
    auto found = libraries.find(key);
    if (found == libraries.end()) {
        auto choice = kit::find_liberty(cell, source.corner.process, kit::kit_liberty_folder());
        auto library = kit::read_liberty(choice.file, {cell});
        found = libraries.emplace(key, Chosen{choice, library}).first;
    }
    return found->second;
}

}  // namespace

const kit::Library& liberty(const Source& source, const std::string& cell)
{
    return chosen(source, cell).library;
}

std::string liberty_note(const Source& source, const std::string& cell)
{
    const auto& choice = chosen(source, cell).choice;
    std::string note = fmt::format("Liberty of {}: {}", cell, choice.file.filename().string());
    for (const auto& older : choice.passed_over)
        note += fmt::format(", newer than {}", older.filename().string());
    return note;
}

std::filesystem::path haloop_liberty_file(const std::string& corner)
{
    return std::filesystem::path("build/lib") / corner / fmt::format("haloop_asap7_{}.lib", corner);
}

const kit::Library& timing_liberty(const Source& source, LibertyFrom from, const std::string& cell)
{
    // kit Liberty
    if (from == LibertyFrom::kit) {
        if (!kit::kit_tables(source.corner.name))
            throw Error(fmt::format("corner {} has no Liberty in the kit; a block at it reads Haloop's own",
                                    source.corner.name));
        return liberty(source, cell);
    }

    // Haloop's file, which must exist
    struct Read {
        std::filesystem::file_time_type written;
        kit::Library library;
    };
    static std::mutex lock;
    static std::map<std::string, Read> libraries;
    auto file = haloop_liberty_file(source.corner.name);
    std::error_code error;
    auto written = std::filesystem::last_write_time(file, error);
    if (error)
        throw Error(fmt::format("Haloop's Liberty of corner {}, {}, is missing; `haloop characterise STUDY --corner {}` "
                                "writes it from a study whose [liberty] holds {} (studies/ci-lib.toml, studies/lib.toml)",
                                source.corner.name, file.string(), source.corner.name, cell));

    // read again when written since
    std::lock_guard<std::mutex> guard(lock);
    auto key = std::filesystem::absolute(file).string() + "|" + cell;
    auto found = libraries.find(key);
    if (found == libraries.end() || found->second.written != written) {
        Read read{written, kit::read_liberty(file, {})};
        auto wanted = fmt::format("haloop_asap7_{}", source.corner.name);
        if (read.library.header.library != wanted)
            throw Error(fmt::format("{} holds library {}, not {}", file.string(), read.library.header.library, wanted));
        if (std::abs(read.library.header.nom_voltage - source.corner.vdd) > 1e-6)
            throw Error(fmt::format("{} is characterised at {} V, and corner {} runs at {} V", file.string(),
                                    read.library.header.nom_voltage, source.corner.name, source.corner.vdd));
        try {
            read.library = kit::read_liberty(file, {cell});
        } catch (const Error&) {
            throw Error(fmt::format("{} holds no cell {}; `haloop characterise STUDY --corner {}` writes it from a "
                                    "study whose [liberty] holds the cell", file.string(), cell, source.corner.name));
        }
        found = libraries.insert_or_assign(key, std::move(read)).first;
    }
    return found->second.library;
}

kit::CellNetlist cell_netlist(const Source& source, const std::string& cell)
{
    auto file = source.netlist ? *source.netlist : kit::kit_netlist(kit::flavour(cell));
    return kit::read_cell(file, cell);
}

bus::Thresholds thresholds(const kit::Header& header)
{
    bus::Thresholds out;
    out.input_rise = header.input_threshold_rise;
    out.input_fall = header.input_threshold_fall;
    out.output_rise = header.output_threshold_rise;
    out.output_fall = header.output_threshold_fall;
    if (header.slew_lower_rise != header.slew_lower_fall || header.slew_upper_rise != header.slew_upper_fall)
        throw Error(fmt::format("{} has different slew thresholds for rise and fall", header.library));
    out.slew_lower = header.slew_lower_rise;
    out.slew_upper = header.slew_upper_rise;
    return out;
}

namespace {

bus::CellUse cell_use(const Source& source, const std::string& name, bool single_input)
{
    const auto& cell = liberty_cell(source, name);
    bus::CellUse use;
    use.netlist = cell_netlist(source, name);
    std::vector<std::string> inputs;
    for (const auto& [pin, data] : cell.pins) {
        if (data.direction == "input")
            inputs.push_back(pin);
        else if (data.direction == "output") {
            if (!use.output.empty())
                throw Error(fmt::format("{} has more than one output", name));
            use.output = pin;
        }
    }

    // pin checks
    if (use.output.empty() || inputs.empty())
        throw Error(fmt::format("{} has no input or no output in its Liberty", name));
    if (single_input && inputs.size() != 1)
        throw Error(fmt::format("driver {} must have one input, it has {}", name, inputs.size()));
    use.input = inputs.front();

    // side pins
    kit::Function function(cell.pins.at(use.output).function);
    auto sensitised = kit::sensitise(function, use.input);
    use.side = sensitised.side;
    use.inverting = sensitised.inverting;
    return use;
}

}  // namespace

bus::CellUse driver_use(const Source& source, const std::string& cell)
{
    return cell_use(source, cell, true);
}

bus::CellUse receiver_use(const Source& source, const std::string& cell)
{
    return cell_use(source, cell, false);
}

double supply_drive_ratio(const kit::Corner& corner)
{
    if (corner.name != "lowv")
        return 1;
    if (corner.vdd < lowv_ratio_supply - 1e-9)
        throw Error(fmt::format("the bus window at lowv is sized from the drive measured at {:.2f} V and above, "
                                "and {} V is lower", lowv_ratio_supply, corner.vdd));
    return lowv_drive_ratio;
}

double driver_resistance(const Source& source, const std::string& name)
{
    const auto& library = liberty(source, name);
    const auto& cell = liberty_cell(source, name);

    // steepest delay slope
    double slope = 0;
    for (const auto& [pin, data] : cell.pins)
        for (const auto& arc : data.timing)
            for (const auto* table : {&arc.cell_rise, &arc.cell_fall}) {
                size_t n = table->index_2.size();
                if (n < 2 || table->values.empty())
                    continue;
                double step = table->index_2[n - 1] - table->index_2[n - 2];
                slope = std::max(slope, (table->values[0][n - 1] - table->values[0][n - 2]) / step);
            }
    if (slope <= 0)
        throw Error(fmt::format("{} has no delay table to size the stop time", name));
    return supply_drive_ratio(source.corner) * slope * library.header.time_unit / library.header.capacitance_unit;
}

}  // namespace haloop::study
