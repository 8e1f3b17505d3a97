#include "sta/views.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::sta {

namespace {

std::string port_list(const bus::Window& window, const char* side)
{
    std::string text;
    for (const auto& signal : window.signals)
        text += fmt::format("{}{}_{}", text.empty() ? "" : ", ", side, bus::signal_name(signal));
    return text;
}

std::string instance(const std::string& cell_name, const std::string& name, const bus::CellUse& cell,
                     const std::string& input_net, const std::string& output_net)
{
    std::string pins = fmt::format(".{}({})", cell.input, input_net);
    for (const auto& [pin, high] : cell.side)
        pins += fmt::format(", .{}(1'b{})", pin, high ? 1 : 0);
    pins += fmt::format(", .{}({})", cell.output, output_net);
    return fmt::format("  {} {} ({});\n", cell_name, name, pins);
}

std::string value(double number)
{
    return fmt::format("{:.6g}", number);
}

// node's net and SPEF name
struct Place {
    int net = -1;
    std::string name;
};

// other nodes are AC ground
std::map<std::string, Place> signal_places(const bus::Window& window, int sections, const bus::CellUse& driver,
                                           const bus::CellUse& receiver, Parasitics& parasitics)
{
    std::map<std::string, Place> places;
    for (size_t k = 0; k < window.signals.size(); ++k) {
        // net and its pins
        const auto& signal = window.signals[k];
        Net net;
        net.name = bus::signal_name(signal);
        net.signal = static_cast<int>(k);
        net.driver_pin = driver_instance(signal) + ":" + driver.output;
        net.receiver_pin = receiver_instance(signal) + ":" + receiver.input;
        net.driver_cell = driver.netlist.name;
        net.receiver_cell = receiver.netlist.name;

        // nodes by deck name
        for (int index = 0; index <= sections; ++index) {
            auto name = index == 0 ? net.driver_pin
                        : index == sections ? net.receiver_pin
                                            : fmt::format("{}:{}", net.name, index);
            places[wire::node(window.conductors.at(signal.conductor), index, sections)] = {static_cast<int>(k), name};
        }
        parasitics.nets.push_back(net);
    }
    return places;
}

void add_element(Parasitics& parasitics, const wire::Element& element, const Place& first, const Place& second)
{
    switch (element.kind) {
    case wire::Element::resistor:
        if (first.net < 0 && second.net < 0)
            break;
        if (first.net != second.net)
            throw Error(fmt::format("{} joins {} and {}, which are not nodes of one signal wire", element.name,
                                    element.node_a, element.node_b));
        parasitics.nets[first.net].resistors.push_back({first.name, second.name, element.value});
        break;
    case wire::Element::capacitor: {
        double femto = element.value * 1e15;
        if (first.net >= 0 && second.net >= 0) {
            if (first.net == second.net)
                throw Error(fmt::format("{} lies across one signal wire", element.name));
            parasitics.nets[first.net].couplings.push_back({first.name, second.net, second.name, femto});
            parasitics.nets[second.net].couplings.push_back({second.name, first.net, first.name, femto});
        } else if (first.net >= 0) {
            parasitics.nets[first.net].ground.push_back({first.name, femto});
        } else if (second.net >= 0) {
            parasitics.nets[second.net].ground.push_back({second.name, femto});
        }
        break;
    }
    case wire::Element::inductor:
    case wire::Element::mutual:
        throw Error(fmt::format("{} is an inductive element in an RC ladder", element.name));
    }
}

NetDerate derate_line(const std::string& line, int number)
{
    // command form
    std::smatch match;
    static const std::regex form(R"(^\s*set_timing_derate -late -(rise|fall) -net_delay (\S+) \[get_nets \{([^{}]*)\}\]\s*$)");
    if (!std::regex_match(line, match, form))
        throw Error(fmt::format("SDC line {} is a set_timing_derate of another form: {}", number, line));
    NetDerate derate;
    derate.edge = bus::parse_edge(match[1]);

    // positive derate value
    const std::string word = match[2];
    size_t used = 0;
    try {
        derate.value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(derate.value) || derate.value <= 0)
        throw Error(fmt::format("SDC line {} has the derate {}, not a positive number", number, word));

    // net names
    std::istringstream names(match[3].str());
    for (std::string net; names >> net;)
        derate.nets.push_back(net);
    return derate;
}

std::vector<NetDerate> expected_order(const std::vector<NetDerate>& found, const std::vector<NetDerate>& expected)
{
    std::vector<NetDerate> ordered;
    for (const auto& want : expected) {
        auto match = std::find_if(found.begin(), found.end(), [&](const NetDerate& derate) {
            return derate.edge == want.edge && derate.nets == want.nets;
        });
        if (match == found.end())
            throw Error(fmt::format("the SDC has no {} net derate of {}{}", bus::wave_name(want.edge),
                                    want.nets.empty() ? "no net" : want.nets.front(),
                                    want.nets.size() > 1 ? fmt::format(" and {} more nets", want.nets.size() - 1) : ""));
        ordered.push_back(*match);
    }
    return ordered;
}

}  // namespace

std::string driver_instance(const bus::Signal& signal)
{
    return "XD" + bus::signal_name(signal);
}

std::string receiver_instance(const bus::Signal& signal)
{
    return "XR" + bus::signal_name(signal);
}

std::string verilog(const bus::Window& window, const bus::CellUse& driver, const bus::CellUse& receiver)
{
    // ports and wires
    std::string text = fmt::format("module {} ({}, {});\n", top_module, port_list(window, "in"),
                                   port_list(window, "out"));
    text += fmt::format("  input {};\n", port_list(window, "in"));
    text += fmt::format("  output {};\n", port_list(window, "out"));
    std::string wires;
    for (const auto& signal : window.signals)
        wires += (wires.empty() ? "" : ", ") + bus::signal_name(signal);
    text += fmt::format("  wire {};\n\n", wires);

    // driver and receiver per signal
    for (const auto& signal : window.signals) {
        auto name = bus::signal_name(signal);
        text += instance(driver.netlist.name, driver_instance(signal), driver, "in_" + name, name);
        text += instance(receiver.netlist.name, receiver_instance(signal), receiver, name, "out_" + name);
    }
    return text + "endmodule\n";
}

double Net::total() const
{
    double sum = 0;
    for (const auto& cap : ground)
        sum += cap.value;
    for (const auto& cap : couplings)
        sum += cap.value;
    return sum;
}

const Net& Parasitics::net(const std::string& name) const
{
    for (const auto& each : nets)
        if (each.name == name)
            return each;
    throw Error(fmt::format("no net {} in the parasitics", name));
}

Parasitics extract(const bus::Window& window, const wire::Ladder& ladder, const bus::CellUse& driver,
                   const bus::CellUse& receiver)
{
    if (ladder.inductance)
        throw Error("a SPEF holds the RC ladder, and this ladder has inductance");

    // elements onto nets
    Parasitics parasitics;
    auto places = signal_places(window, ladder.sections, driver, receiver, parasitics);
    auto place = [&](const std::string& node) {
        auto found = places.find(node);
        return found == places.end() ? Place{} : found->second;
    };
    for (const auto& element : ladder.elements)
        add_element(parasitics, element, place(element.node_a), place(element.node_b));
    return parasitics;
}

double switching_factor(bus::Wave first, bus::Wave second, double opposite)
{
    auto switching = [](bus::Wave wave) { return wave == bus::Wave::rise || wave == bus::Wave::fall; };
    if (!switching(first) || !switching(second))
        return 1;
    return first == second ? 0 : opposite;
}

Parasitics decouple(const Parasitics& parasitics, const std::vector<bus::Wave>& waves, double opposite)
{
    Parasitics out = parasitics;
    for (auto& net : out.nets) {
        if (net.signal < 0 || net.signal >= static_cast<int>(waves.size()))
            throw Error(fmt::format("net {} has no wave of the pattern", net.name));
        for (const auto& cap : net.couplings) {
            double factor = switching_factor(waves[net.signal], waves[out.nets.at(cap.other).signal], opposite);
            if (factor != 0)
                net.ground.push_back({cap.node, cap.value * factor});
        }
        net.couplings.clear();
    }
    return out;
}

Parasitics ground_couplings(const Parasitics& parasitics, double factor)
{
    Parasitics out = parasitics;
    for (auto& net : out.nets) {
        for (const auto& cap : net.couplings)
            net.ground.push_back({cap.node, cap.value * factor});
        net.couplings.clear();
    }
    return out;
}

std::string spef(const Parasitics& parasitics, const std::vector<std::string>& comments)
{
    // SPEF header
    std::string text = "*SPEF \"IEEE 1481-1998\"\n";
    text += fmt::format("*DESIGN \"{}\"\n", top_module);
    text += "*DATE \"\"\n*VENDOR \"haloop\"\n*PROGRAM \"haloop\"\n*VERSION \"1\"\n";
    text += "*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";
    for (const auto& comment : comments)
        text += "// " + comment + "\n";

    // port list
    text += "\n*PORTS\n";
    for (const auto& net : parasitics.nets)
        text += fmt::format("in_{} I\n", net.name);
    for (const auto& net : parasitics.nets)
        text += fmt::format("out_{} O\n", net.name);

    // net sections
    for (const auto& net : parasitics.nets) {
        text += fmt::format("\n*D_NET {} {}\n*CONN\n", net.name, value(net.total()));
        text += fmt::format("*I {} O *D {}\n", net.driver_pin, net.driver_cell);
        text += fmt::format("*I {} I *D {}\n", net.receiver_pin, net.receiver_cell);
        text += "*CAP\n";
        int count = 0;
        for (const auto& cap : net.ground)
            text += fmt::format("{} {} {}\n", ++count, cap.node, value(cap.value));
        for (const auto& cap : net.couplings)
            text += fmt::format("{} {} {} {}\n", ++count, cap.node, cap.other_node, value(cap.value));
        text += "*RES\n";
        count = 0;
        for (const auto& resistor : net.resistors)
            text += fmt::format("{} {} {} {}\n", ++count, resistor.from, resistor.to, value(resistor.value));
        text += "*END\n";
    }
    return text;
}

std::string base_sdc(const SdcSettings& settings)
{
    std::string text = "set_units -time ps -capacitance fF\n";
    text += fmt::format("create_clock -name vclk -period {}\n", value(settings.period));
    text += "set_input_delay 0 -clock vclk [all_inputs]\n";
    text += "set_output_delay 0 -clock vclk [all_outputs]\n";
    text += fmt::format("set_input_transition {} [all_inputs]\n", value(settings.input_slew));
    text += fmt::format("set_load {} [all_outputs]\n", value(settings.load));
    return text;
}

std::string derated_sdc(const std::string& base, const std::vector<std::string>& comments,
                        const std::vector<NetDerate>& derates)
{
    std::string text = base;
    if (!text.empty() && text.back() != '\n')
        text += "\n";
    text += "\n";

    // header comments
    for (const auto& comment : comments)
        text += "# " + comment + "\n";

    // one command per derate
    for (const auto& derate : derates) {
        if (derate.nets.empty())
            throw Error(fmt::format("the {} derate names no net", bus::wave_name(derate.edge)));
        if (!std::isfinite(derate.value) || derate.value <= 0)
            throw Error(fmt::format("the {} derate is {}", bus::wave_name(derate.edge), derate.value));
        text += "\n";
        for (const auto& comment : derate.comments)
            text += "# " + comment + "\n";
        std::string nets;
        for (const auto& net : derate.nets)
            nets += (nets.empty() ? "" : " ") + net;
        text += fmt::format("set_timing_derate -late -{} -net_delay {:.6f} [get_nets {{{}}}]\n",
                            bus::wave_name(derate.edge), derate.value, nets);
    }
    return text;
}

std::vector<NetDerate> read_derates(const std::string& text, const std::vector<NetDerate>& expected)
{
    // set_timing_derate lines
    std::vector<NetDerate> found;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line.compare(first, 17, "set_timing_derate") != 0)
            continue;

        // expected once
        NetDerate derate = derate_line(line, number);
        auto same = [&](const NetDerate& other) { return other.edge == derate.edge && other.nets == derate.nets; };
        if (std::none_of(expected.begin(), expected.end(), same))
            throw Error(fmt::format("SDC line {} derates a class that is not expected: {}", number, line));
        if (std::any_of(found.begin(), found.end(), same))
            throw Error(fmt::format("SDC line {} derates a class a second time", number));
        found.push_back(derate);
    }
    return expected_order(found, expected);
}

}  // namespace haloop::sta
