#include "sta/views.hpp"

#include <map>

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
    std::string text = fmt::format("module {} ({}, {});\n", top_module, port_list(window, "in"),
                                   port_list(window, "out"));
    text += fmt::format("  input {};\n", port_list(window, "in"));
    text += fmt::format("  output {};\n", port_list(window, "out"));
    std::string wires;
    for (const auto& signal : window.signals)
        wires += (wires.empty() ? "" : ", ") + bus::signal_name(signal);
    text += fmt::format("  wire {};\n\n", wires);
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
    int sections = ladder.sections;

    Parasitics parasitics;
    std::map<int, int> net_of;  // conductor to net
    for (size_t k = 0; k < window.signals.size(); ++k) {
        const auto& signal = window.signals[k];
        Net net;
        net.name = bus::signal_name(signal);
        net.signal = static_cast<int>(k);
        net.driver_pin = driver_instance(signal) + ":" + driver.output;
        net.receiver_pin = receiver_instance(signal) + ":" + receiver.input;
        net.driver_cell = driver.netlist.name;
        net.receiver_cell = receiver.netlist.name;
        net_of[signal.conductor] = static_cast<int>(parasitics.nets.size());
        parasitics.nets.push_back(net);
    }
    auto node = [&](int net, int index) {
        const auto& owner = parasitics.nets[net];
        if (index == 0)
            return owner.driver_pin;
        if (index == sections)
            return owner.receiver_pin;
        return fmt::format("{}:{}", owner.name, index);
    };
    auto net_index = [&](int conductor) {
        auto found = net_of.find(conductor);
        return found == net_of.end() ? -1 : found->second;
    };

    for (const auto& element : ladder.elements) {
        int first = net_index(element.conductor);
        int second = element.other >= 0 ? net_index(element.other) : -1;
        switch (element.kind) {
        case wire::Element::resistor:
            if (first >= 0)
                parasitics.nets[first].resistors.push_back(
                    {node(first, element.section), node(first, element.section + 1), element.value});
            break;
        case wire::Element::capacitor: {
            double femto = element.value * 1e15;
            if (first >= 0 && second >= 0) {
                parasitics.nets[first].couplings.push_back(
                    {node(first, element.section), second, node(second, element.section), femto});
                parasitics.nets[second].couplings.push_back(
                    {node(second, element.section), first, node(first, element.section), femto});
            } else if (first >= 0) {
                parasitics.nets[first].ground.push_back({node(first, element.section), femto});
            } else if (second >= 0) {
                parasitics.nets[second].ground.push_back({node(second, element.section), femto});
            }
            break;
        }
        case wire::Element::inductor:
        case wire::Element::mutual:
            throw Error(fmt::format("{} is an inductive element in an RC ladder", element.name));
        }
    }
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

std::string spef(const Parasitics& parasitics, const std::vector<std::string>& comments)
{
    std::string text = "*SPEF \"IEEE 1481-1998\"\n";
    text += fmt::format("*DESIGN \"{}\"\n", top_module);
    text += "*DATE \"\"\n*VENDOR \"haloop\"\n*PROGRAM \"haloop\"\n*VERSION \"1\"\n";
    text += "*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";
    for (const auto& comment : comments)
        text += "// " + comment + "\n";

    text += "\n*PORTS\n";
    for (const auto& net : parasitics.nets)
        text += fmt::format("in_{} I\n", net.name);
    for (const auto& net : parasitics.nets)
        text += fmt::format("out_{} O\n", net.name);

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

}  // namespace haloop::sta
