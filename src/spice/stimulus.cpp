#include "spice/stimulus.hpp"

#include <fmt/format.h>

#include "error.hpp"
#include "spice/deck.hpp"

namespace haloop::spice {

namespace {

std::string seconds(double ps)
{
    return number(ps * 1e-12);
}

std::string rail(bool high, double vdd)
{
    return high ? number(vdd) : "0";
}

}  // namespace

double input_ramp(const kit::Header& header, double slew)
{
    double span = (header.slew_upper_rise - header.slew_lower_rise) / 100;
    return slew * header.slew_derate / span;
}

std::string cell_source(const std::vector<CellEdge>& edges, double vdd)
{
    if (edges.empty())
        throw Error("a cell stimulus needs at least one input ramp");

    // starting rail, then each ramp
    std::string points = "0 " + rail(!edges.front().input_rise, vdd);
    for (size_t k = 0; k < edges.size(); ++k) {
        const auto& edge = edges[k];
        const auto* before = k > 0 ? &edges[k - 1] : nullptr;
        if (before && (edge.input_rise == before->input_rise || edge.start < before->start + before->ramp))
            throw Error(fmt::format("input ramp {} of a cell stimulus must reverse the one before it and start after "
                                    "that one ends", k + 1));
        points += fmt::format(" {} {} {} {}", seconds(edge.start), rail(!edge.input_rise, vdd),
                              seconds(edge.start + edge.ramp), rail(edge.input_rise, vdd));
    }
    return fmt::format("Vin in 0 PWL({})", points);
}

std::string edge_measures(const CellEdge& edge, Crossing output, const kit::Header& header, double vdd)
{
    auto volts = [&](double percent) { return number(percent / 100 * vdd); };
    const char* in = edge.input_rise ? "rise" : "fall";
    const char* out = edge.output_rise ? "rise" : "fall";
    const char* crossing = output == Crossing::last ? "LAST" : "1";
    std::string after = edge.from ? " td=" + seconds(*edge.from) : "";

    // delay from input to output
    double trig = edge.input_rise ? header.input_threshold_rise : header.input_threshold_fall;
    double targ = edge.output_rise ? header.output_threshold_rise : header.output_threshold_fall;
    std::string text = fmt::format(".meas tran {} trig v(in) val={} {}=1{} targ v(out) val={} {}={}{}\n", edge.delay,
                                   volts(trig), in, after, volts(targ), out, crossing, after);

    // slew thresholds in crossing order
    double first = edge.output_rise ? header.slew_lower_rise : header.slew_upper_fall;
    double second = edge.output_rise ? header.slew_upper_rise : header.slew_lower_fall;
    text += fmt::format(".meas tran {} trig v(out) val={} {}={}{} targ v(out) val={} {}={}{}\n", edge.slew,
                        volts(first), out, crossing, after, volts(second), out, crossing, after);
    return text;
}

std::string cell_deck_text(const CellDeck& deck)
{
    return fill(read_template("cell.sp"), {
        {"name", deck.name},
        {"header", deck.header},
        {"cells", deck.cells},
        {"vdd", number(deck.vdd)},
        {"stimulus", deck.stimulus},
        {"instance", deck.instance},
        {"load", number(deck.load)},
        {"options", deck.options},
        {"step", deck.step},
        {"stop", deck.stop},
        {"measures", deck.measures},
    });
}

}  // namespace haloop::spice
