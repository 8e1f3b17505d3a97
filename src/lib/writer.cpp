#include "lib/writer.hpp"

#include <cmath>
#include <limits>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::lib {

namespace {

std::string value(double number)
{
    return fmt::format("{:.6g}", number);
}

std::string row(const std::vector<double>& numbers)
{
    std::string out;
    for (double number : numbers)
        out += (out.empty() ? "" : ", ") + value(number);
    return out;
}

std::string template_name(const Table& table)
{
    return fmt::format("delay_template_{}x{}", table.index_1.size(), table.index_2.size());
}

// template names by grid size
struct Templates {
    std::vector<std::pair<std::string, const Table*>> entries;

    std::string name(const Table& table)
    {
        int count = 0;
        for (const auto& [name, known] : entries) {
            if (known->index_1 == table.index_1 && known->index_2 == table.index_2)
                return name;
            if (known->index_1.size() == table.index_1.size() && known->index_2.size() == table.index_2.size())
                ++count;
        }
        std::string fresh = template_name(table) + (count ? fmt::format("_{}", count + 1) : "");
        entries.emplace_back(fresh, &table);
        return fresh;
    }
};

void check_table(const Table& table, const std::string& where, bool slew)
{
    if (table.index_1.size() < 2 || table.index_2.size() < 2 || table.values.size() != table.index_1.size())
        throw Error(fmt::format("{}: the table is not {} rows of {} values", where, table.index_1.size(),
                                table.index_2.size()));
    for (const auto& line : table.values) {
        if (line.size() != table.index_2.size())
            throw Error(fmt::format("{}: a row holds {} values for {} loads", where, line.size(), table.index_2.size()));
        for (double number : line) {
            if (!std::isfinite(number))
                throw Error(fmt::format("{}: the table holds a value that is not a number", where));
            if (slew && !(number > 0))
                throw Error(fmt::format("{}: the table holds a slew of {} ps", where, number));
        }
    }
}

void check_library(const Library& library, Templates& templates, double& longest_slew)
{
    // library checks
    if (library.cells.empty())
        throw Error(fmt::format("library {} has no cell", library.name));
    if (!(library.vdd > 0))
        throw Error(fmt::format("library {} has no supply", library.name));

    // cell, pin and table checks
    for (const auto& cell : library.cells) {
        if (!(cell.area > 0))
            throw Error(fmt::format("{} has no area", cell.name));
        for (const auto& pin : cell.pins) {
            if (pin.direction != "input" && pin.direction != "output")
                throw Error(fmt::format("{} pin {}: direction '{}' is neither input nor output", cell.name, pin.name,
                                        pin.direction));
            for (const auto& arc : pin.timing) {
                std::string where = fmt::format("{} pin {} from {}", cell.name, pin.name, arc.related_pin);
                check_table(arc.cell_rise, where + " cell_rise", false);
                check_table(arc.cell_fall, where + " cell_fall", false);
                check_table(arc.rise_transition, where + " rise_transition", true);
                check_table(arc.fall_transition, where + " fall_transition", true);

                // templates in table order
                for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
                    templates.name(*table);
                    longest_slew = std::max(longest_slew, table->index_1.back());
                }
            }
        }
    }
}

void write_head(std::ostream& out, const Library& library, Templates& templates, double longest_slew)
{
    // units and nominal values
    const auto& kit = library.thresholds;
    out << fmt::format("/* {} */\n", library.generator);
    out << fmt::format("library ({}) {{\n", library.name);
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"1ps\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  current_unit : \"1mA\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  leakage_power_unit : \"1nW\";\n";
    out << "  capacitive_load_unit (1, ff);\n";
    out << fmt::format("  voltage_map (VDD, {});\n", value(library.vdd));
    out << "  voltage_map (VSS, 0);\n";
    out << fmt::format("  nom_process : {};\n", value(library.process));
    out << fmt::format("  nom_voltage : {};\n", value(library.vdd));
    out << fmt::format("  nom_temperature : {};\n", value(library.temperature));

    // operating conditions
    std::string conditions = fmt::format("PVT_{}V_{}C", fmt::format("{:.2f}", library.vdd).replace(1, 1, "P"),
                                         value(library.temperature));
    out << fmt::format("  operating_conditions ({}) {{\n", conditions);
    out << fmt::format("    process : {};\n", value(library.process));
    out << fmt::format("    voltage : {};\n", value(library.vdd));
    out << fmt::format("    temperature : {};\n", value(library.temperature));
    out << "  }\n";
    out << fmt::format("  default_operating_conditions : {};\n", conditions);

    // kit thresholds
    out << fmt::format("  input_threshold_pct_rise : {};\n", value(kit.input_threshold_rise));
    out << fmt::format("  input_threshold_pct_fall : {};\n", value(kit.input_threshold_fall));
    out << fmt::format("  output_threshold_pct_rise : {};\n", value(kit.output_threshold_rise));
    out << fmt::format("  output_threshold_pct_fall : {};\n", value(kit.output_threshold_fall));
    out << fmt::format("  slew_lower_threshold_pct_rise : {};\n", value(kit.slew_lower_rise));
    out << fmt::format("  slew_lower_threshold_pct_fall : {};\n", value(kit.slew_lower_fall));
    out << fmt::format("  slew_upper_threshold_pct_rise : {};\n", value(kit.slew_upper_rise));
    out << fmt::format("  slew_upper_threshold_pct_fall : {};\n", value(kit.slew_upper_fall));
    out << fmt::format("  slew_derate_from_library : {};\n", value(kit.slew_derate));
    out << fmt::format("  default_max_transition : {};\n", value(longest_slew));

    // table templates
    for (const auto& [name, table] : templates.entries) {
        out << fmt::format("  lu_table_template ({}) {{\n", name);
        out << "    variable_1 : input_net_transition;\n";
        out << "    variable_2 : total_output_net_capacitance;\n";
        out << fmt::format("    index_1 (\"{}\");\n", row(table->index_1));
        out << fmt::format("    index_2 (\"{}\");\n", row(table->index_2));
        out << "  }\n";
    }
}

void write_timing(std::ostream& out, const Arc& arc, Templates& templates)
{
    out << "      timing () {\n";
    out << fmt::format("        related_pin : \"{}\";\n", arc.related_pin);
    out << fmt::format("        timing_sense : {};\n", arc.timing_sense);
    out << fmt::format("        timing_type : {};\n", arc.timing_type.empty() ? "combinational" : arc.timing_type);
    if (!arc.when.empty())
        out << fmt::format("        when : \"{}\";\n", arc.when);
    if (!arc.sdf_cond.empty())
        out << fmt::format("        sdf_cond : \"{}\";\n", arc.sdf_cond);
    const std::pair<const char*, const Table*> tables[] = {{"cell_rise", &arc.cell_rise},
                                                           {"rise_transition", &arc.rise_transition},
                                                           {"cell_fall", &arc.cell_fall},
                                                           {"fall_transition", &arc.fall_transition}};
    for (const auto& [kind, table] : tables) {
        out << fmt::format("        {} ({}) {{\n", kind, templates.name(*table));
        out << fmt::format("          index_1 (\"{}\");\n", row(table->index_1));
        out << fmt::format("          index_2 (\"{}\");\n", row(table->index_2));
        out << "          values ( \\\n";
        for (size_t i = 0; i < table->values.size(); ++i)
            out << fmt::format("            \"{}\"{}\n", row(table->values[i]),
                               i + 1 < table->values.size() ? ", \\" : " \\");
        out << "          );\n";
        out << "        }\n";
    }
    out << "      }\n";
}

void write_pin(std::ostream& out, const Cell& cell, const Pin& pin, Templates& templates, double longest_slew)
{
    // pin attributes
    out << fmt::format("    pin ({}) {{\n", pin.name);
    out << fmt::format("      direction : {};\n", pin.direction);
    if (!pin.function.empty())
        out << fmt::format("      function : \"{}\";\n", pin.function);
    if (!pin.related_power_pin.empty())
        out << fmt::format("      related_power_pin : {};\n", pin.related_power_pin);
    if (!pin.related_ground_pin.empty())
        out << fmt::format("      related_ground_pin : {};\n", pin.related_ground_pin);

    // capacitance or max_capacitance
    if (pin.direction == "input") {
        for (double farads : {pin.rise_capacitance, pin.fall_capacitance})
            if (!(farads > 0) || !std::isfinite(farads))
                throw Error(fmt::format("{} pin {}: capacitance {} fF is not positive", cell.name, pin.name, farads));
        if (!(pin.max_transition > 0))
            throw Error(fmt::format("{} pin {} has no max_transition", cell.name, pin.name));
        out << fmt::format("      capacitance : {};\n", value((pin.rise_capacitance + pin.fall_capacitance) / 2));
        out << fmt::format("      rise_capacitance : {};\n", value(pin.rise_capacitance));
        out << fmt::format("      fall_capacitance : {};\n", value(pin.fall_capacitance));
        out << fmt::format("      max_transition : {};\n", value(pin.max_transition));
    } else {
        out << fmt::format("      max_capacitance : {};\n", value(transition_reach(cell.name, pin, longest_slew)));
    }

    // timing groups
    for (const auto& arc : pin.timing)
        write_timing(out, arc, templates);
    out << "    }\n";
}

void write_cell(std::ostream& out, const Cell& cell, Templates& templates, double longest_slew)
{
    // area and pg pins
    out << fmt::format("  cell ({}) {{\n", cell.name);
    out << fmt::format("    area : {};\n", value(cell.area));
    for (const auto& pg : cell.pg_pins) {
        out << fmt::format("    pg_pin ({}) {{\n", pg.name);
        out << fmt::format("      pg_type : {};\n", pg.pg_type);
        out << fmt::format("      voltage_name : \"{}\";\n", pg.voltage_name);
        out << "    }\n";
    }

    // leakage states
    for (const auto& state : cell.leakage) {
        if (!std::isfinite(state.power) || state.power < 0)
            throw Error(fmt::format("{} when {}: leakage {} nW is not a power", cell.name, state.when, state.power));
        out << "    leakage_power () {\n";
        out << fmt::format("      when : \"{}\";\n", state.when);
        out << fmt::format("      value : {};\n", value(state.power));
        out << "    }\n";
    }
    out << fmt::format("    cell_leakage_power : {};\n", value(mean_leakage(cell)));

    // pin groups
    for (const auto& pin : cell.pins)
        write_pin(out, cell, pin, templates, longest_slew);
    out << "  }\n";
}

}  // namespace

double transition_reach(const std::string& cell, const Pin& pin, double max_transition)
{
    if (!(max_transition > 0) || !std::isfinite(max_transition))
        throw Error(fmt::format("{} pin {}: max_transition {} ps is not a positive time", cell, pin.name,
                                max_transition));
    if (pin.timing.empty())
        throw Error(fmt::format("{} pin {}: an output without a timing group has no load index for max_capacitance",
                                cell, pin.name));

    // reach of each slew row
    double reach = std::numeric_limits<double>::infinity();
    for (const auto& arc : pin.timing) {
        for (const auto& [kind, table] : {std::pair{"rise_transition", &arc.rise_transition},
                                          std::pair{"fall_transition", &arc.fall_transition}}) {
            std::string where = fmt::format("{} pin {} from {} {}", cell, pin.name, arc.related_pin, kind);
            check_table(*table, where, true);
            const auto& loads = table->index_2;
            reach = std::min(reach, loads.back());
            for (size_t i = 0; i < table->values.size(); ++i) {
                const auto& row = table->values[i];
                size_t j = 0;
                while (j < row.size() && row[j] <= max_transition)
                    ++j;
                if (j == row.size())
                    continue;
                if (j == 0)
                    throw Error(fmt::format("{}: {} ps at the first load, {} fF, and input slew {} ps passes "
                                            "max_transition {} ps, so the pin has no legal load", where, row[0],
                                            loads[0], table->index_1[i], max_transition));
                double share = (max_transition - row[j - 1]) / (row[j] - row[j - 1]);
                reach = std::min(reach, loads[j - 1] + share * (loads[j] - loads[j - 1]));
            }
        }
    }
    return reach;
}

double mean_leakage(const Cell& cell)
{
    if (cell.leakage.empty())
        throw Error(fmt::format("{} has no leakage state", cell.name));
    double sum = 0;
    for (const auto& state : cell.leakage)
        sum += state.power;
    return sum / static_cast<double>(cell.leakage.size());
}

std::string write_liberty(const Library& library)
{
    Templates templates;
    double longest_slew = 0;
    check_library(library, templates, longest_slew);

    std::ostringstream out;
    write_head(out, library, templates, longest_slew);
    for (const auto& cell : library.cells)
        write_cell(out, cell, templates, longest_slew);
    out << "}\n";
    return out.str();
}

}  // namespace haloop::lib
