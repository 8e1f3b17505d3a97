#include "bench/pair_views.hpp"

#include <algorithm>
#include <iostream>
#include <utility>

#include <fmt/format.h>

#include "error.hpp"
#include "study/files.hpp"
#include "wire/ladder.hpp"

namespace haloop::study {

namespace fs = std::filesystem;

Measured read_measured(const spice::Result& result)
{
    const auto& values = result.measures;
    return {values.at("delay") * 1e12, values.at("path") * 1e12, values.at("slew1090") * 1e12};
}

bool all_ran(const std::vector<spice::Result>& results)
{
    bool ok = true;
    for (const auto& result : results)
        if (!result.ok) {
            std::cerr << fmt::format("run failed: {}: {}\n", result.name, result.reason);
            ok = false;
        }
    return ok;
}

std::vector<std::string> decoupled_comments(const std::string& victim, bus::Wave edge, double factor,
                                            const std::vector<double>& lengths, const std::string& run_name)
{
    return {fmt::format("decoupled SPEF of pattern a, victim {} {} at the far end: each signal-to-signal coupling is "
                        "grounded on both nets with 0 for equal edges, 1 beside a held wire and k for opposite edges",
                        victim, edge == bus::Wave::rise ? "rising" : "falling"),
            fmt::format("k = {:.6f}, fitted by least squares to the ngspice RC stage delays of pattern a at {}",
                        factor, lengths_text(lengths)),
            "written by haloop from " + run_name};
}

double last_slew_index(const kit::Cell& cell, const std::string& input, const std::string& output)
{
    double last = 0;
    for (const auto& arc : cell.pins.at(output).timing) {
        if (arc.related_pin != input)
            continue;
        for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
            if (!table->index_1.empty())
                last = last == 0 ? table->index_1.back() : std::min(last, table->index_1.back());
    }
    return last;
}

sta::TableLimits table_limits(const Source& source, LibertyFrom from, const Pair& pair)
{
    sta::TableLimits limits;
    limits.driver = pair.driver;
    limits.receiver = pair.receiver;

    // driver max_capacitance
    auto driver = driver_use(source, pair.driver);
    const auto& driver_cell = timing_liberty(source, from, pair.driver).cells.at(pair.driver);
    limits.max_capacitance = driver_cell.pins.at(driver.output).max_capacitance;

    // receiver last slew index
    auto receiver = receiver_use(source, pair.receiver);
    const auto& receiver_cell = timing_liberty(source, from, pair.receiver).cells.at(pair.receiver);
    limits.last_slew = last_slew_index(receiver_cell, receiver.input, receiver.output);

    // limits present
    if (!(limits.max_capacitance > 0))
        throw Error(fmt::format("{} pin {} has no max_capacitance in its Liberty", pair.driver, driver.output));
    if (!(limits.last_slew > 0))
        throw Error(fmt::format("{} has no table from {} to {} in its Liberty", pair.receiver, receiver.input,
                                receiver.output));
    return limits;
}

double input_slew(const kit::Header& header, double ramp)
{
    if (!(header.slew_derate > 0))
        throw Error(fmt::format("{} has a slew_derate_from_library of {}", header.library, header.slew_derate));
    return ramp * (header.slew_upper_rise - header.slew_lower_rise) / 100 / header.slew_derate;
}

PairViews::PairViews(const Pair& pair, const std::string& layer, double ramp_2080, double load, const Source& source,
                     LibertyFrom from, const spice::PoolSettings& settings, const fs::path& views_folder)
    : window_(bus::make_window(bus::Geometry{}, layer)),
      driver_(driver_use(source, pair.driver)),
      receiver_(receiver_use(source, pair.receiver)),
      limits_(table_limits(source, from, pair)),
      prefix_(fmt::format("{}_{}", pair_tag(pair), layer)),
      views_folder_(views_folder),
      folder_(settings.run_root)
{
    // receiver pin capacitance
    pin_ = timing_liberty(source, from, pair.receiver).cells.at(pair.receiver).pins.at(receiver_.input).capacitance;

    // netlist and base SDC
    auto base = folder();
    fs::remove_all(base);
    fs::create_directories(base);
    fs::create_directories(views_folder_);
    auto verilog = sta::verilog(window_, driver_, receiver_);
    const auto& header = timing_liberty(source, from, pair.driver).header;

    // The study gives the 20 to 80 % time of its ramp, so the whole ramp (ramp_2080 / 0.6) is what input_slew
    // scales to the library's thresholds.
    auto sdc = sta::base_sdc({input_slew(header, ramp_2080 / 0.6), load, 10000});
    for (const auto& where : {base, views_folder_}) {
        write_file(where / "bus.v", verilog);
        write_file(where / "base.sdc", sdc);
    }

    // each Liberty file once
    for (const auto& cell : {pair.driver, pair.receiver}) {
        auto file = timing_liberty(source, from, cell).file;
        if (std::find(run_.liberty.begin(), run_.liberty.end(), file) == run_.liberty.end())
            run_.liberty.push_back(file);
    }

    // victim's pins and ports
    const auto& victim = window_.signals[window_.victim];
    run_.verilog = base / "bus.v";
    run_.sdc = base / "base.sdc";
    run_.victim = bus::signal_name(victim);
    run_.driver_pin = sta::driver_instance(victim) + "/" + driver_.output;
    run_.receiver_pin = sta::receiver_instance(victim) + "/" + receiver_.input;
    run_.input_port = "in_" + run_.victim;
    run_.output_port = "out_" + run_.victim;
}

const sta::Parasitics& PairViews::plain(double length)
{
    auto found = plain_.find(length);
    if (found == plain_.end()) {
        auto ladder = wire::build_ladder(window_.conductors, window_.couplings, length, wire::letter_sections(length),
                                         false);
        found = plain_.emplace(length, sta::extract(window_, ladder, driver_, receiver_)).first;
    }
    return found->second;
}

sta::StaReport PairViews::time(const std::string& name, const sta::Parasitics& view,
                               const std::vector<std::string>& comments, bool deliver, const fs::path& sdc)
{
    auto where = folder() / name;
    fs::create_directories(where);
    auto text = sta::spef(view, comments);
    write_file(where / "bus.spef", text);
    if (deliver)
        write_file(views_folder_ / (name + ".spef"), text);
    auto run = run_;
    run.spef = where / "bus.spef";
    if (!sdc.empty())
        run.sdc = sdc;
    auto report = sta::run_opensta(run, where);
    for (const auto& line : report.warnings)
        std::cerr << fmt::format("opensta {}: {}\n", name, line);
    warnings_ += report.warnings.size();
    return report;
}

sta::Parasitics PairViews::decoupled(double length, bus::Wave edge, double factor)
{
    return sta::decouple(plain(length), bus::wire_waves(window_, bus::Pattern::a, edge), factor);
}

std::optional<FactorFit> PairViews::fit_opposite(bus::Wave edge, const std::vector<double>& lengths,
                                                 const std::vector<double>& measured)
{
    // trial timings per call
    int calls = 0;
    auto model = [&](double factor) {
        ++calls;
        std::vector<double> delays;
        for (double length : lengths) {
            auto report = time(fmt::format("{}_{}_a_{}_fit{}", prefix_, spice::number(length), bus::wave_name(edge),
                                           calls),
                               decoupled(length, edge, factor), {"trial factor of the fit"}, false);
            delays.push_back(report.path(edge).stage);
        }
        return delays;
    };

    // fit or undecided
    try {
        return fit_factor(model, measured);
    } catch (const Error& error) {
        std::cerr << fmt::format("opposite-edge factor of the {} edge not fitted: {}\n", bus::wave_name(edge),
                                 error.what());
        return std::nullopt;
    }
}

std::vector<DecoupledTiming> PairViews::time_decoupled(bus::Wave edge, double factor,
                                                       const std::vector<double>& train_lengths,
                                                       const std::vector<double>& check_lengths,
                                                       const std::string& run_name)
{
    std::vector<DecoupledTiming> timings;
    auto comments = decoupled_comments(victim(), edge, factor, train_lengths, run_name);

    // training, then check lengths
    for (const auto* lengths : {&train_lengths, &check_lengths})
        for (double length : *lengths) {
            DecoupledTiming timing;
            timing.length = length;
            timing.trained = lengths == &train_lengths;
            timing.name = fmt::format("{}_{}_a_{}", prefix_, spice::number(length), bus::wave_name(edge));
            auto view = decoupled(length, edge, factor);
            timing.load = load(view);
            timing.report = time(timing.name, view, comments, true);
            timings.push_back(std::move(timing));
        }
    return timings;
}

double PairViews::load(const sta::Parasitics& view) const
{
    return view.net(run_.victim).total() + pin_;
}

sta::RangeCheck PairViews::range(double load, double spice_slew, const sta::StaPath& path,
                                 const sta::StaReport& report) const
{
    return sta::check_range({load, spice_slew, path.far_slew, report.violations}, limits_);
}

bool PairViews::about_victim(const std::string& reason) const
{
    return reason.find(" at " + run_.driver_pin + ":") != std::string::npos ||
           reason.find(" at " + run_.receiver_pin + ":") != std::string::npos || reason.rfind("OpenSTA ", 0) != 0;
}

}  // namespace haloop::study
