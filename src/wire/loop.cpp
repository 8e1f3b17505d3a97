#include "wire/loop.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"
#include "spice/deck.hpp"
#include "wire/inductance.hpp"

namespace haloop::wire {

namespace {

bool is_return(const Conductor& conductor)
{
    return !conductor.supply.empty();
}

void check_case(const std::vector<Conductor>& conductors, int victim, double frequency)
{
    if (victim < 0 || victim >= static_cast<int>(conductors.size()))
        throw Error(fmt::format("victim {} is not one of the {} conductors", victim, conductors.size()));
    if (is_return(conductors[victim]))
        throw Error(fmt::format("victim {} is a return, not a signal", conductors[victim].name));
    if (!(frequency > 0) || !std::isfinite(frequency))
        throw Error(fmt::format("loop frequency must be positive, not {}", frequency));
}

std::vector<int> driven(const std::vector<Conductor>& conductors, int victim, Drive drive)
{
    if (drive == Drive::victim_alone)
        return {victim};
    std::vector<int> signals;
    for (int c = 0; c < static_cast<int>(conductors.size()); ++c)
        if (!is_return(conductors[c]))
            signals.push_back(c);
    return signals;
}

// whole-length impedance matrix
Eigen::MatrixXcd impedance_matrix(const std::vector<Conductor>& conductors, double length, double omega,
                                  bool resistance)
{
    int count = static_cast<int>(conductors.size());
    Eigen::MatrixXcd impedance(count, count);
    for (int i = 0; i < count; ++i) {
        const auto& first = conductors[i];
        for (int j = 0; j < count; ++j) {
            const auto& second = conductors[j];
            double inductance = i == j ? self_inductance(length, first.width, first.thickness)
                                       : mutual_inductance(length, std::hypot(first.x - second.x, first.y - second.y));
            double series = i == j && resistance ? first.resistance * length : 0;
            impedance(i, j) = {series, omega * inductance};
        }
    }
    return impedance;
}

// return currents with no drop
void add_returns(const std::vector<Conductor>& conductors, const Eigen::MatrixXcd& impedance,
                 Eigen::VectorXcd& current)
{
    std::vector<int> returns;
    for (int c = 0; c < static_cast<int>(conductors.size()); ++c)
        if (is_return(conductors[c]))
            returns.push_back(c);
    if (returns.empty())
        throw Error("a loop needs at least one return conductor");

    // shorted returns solved
    Eigen::VectorXcd drop = impedance * current;
    int size = static_cast<int>(returns.size());
    Eigen::MatrixXcd shorted(size, size);
    Eigen::VectorXcd induced(size);
    for (int a = 0; a < size; ++a) {
        for (int b = 0; b < size; ++b)
            shorted(a, b) = impedance(returns[a], returns[b]);
        induced(a) = -drop(returns[a]);
    }
    Eigen::VectorXcd back = shorted.partialPivLu().solve(induced);
    for (int a = 0; a < size; ++a)
        current(returns[a]) = back(a);
}

}  // namespace

std::string drive_name(Drive drive)
{
    return drive == Drive::victim_alone ? "victim_alone" : "all_in_phase";
}

std::complex<double> loop_impedance(const std::vector<Conductor>& conductors, double length, int victim, Drive drive,
                                    double frequency, bool resistance)
{
    check_case(conductors, victim, frequency);
    if (!(length > 0) || !std::isfinite(length))
        throw Error(fmt::format("loop length must be positive, not {} um", length));
    Eigen::MatrixXcd impedance = impedance_matrix(conductors, length, 2 * M_PI * frequency, resistance);

    // driven and return currents
    Eigen::VectorXcd current = Eigen::VectorXcd::Zero(static_cast<int>(conductors.size()));
    for (int c : driven(conductors, victim, drive))
        current(c) = 1;
    add_returns(conductors, impedance, current);

    // victim row
    std::complex<double> loop = (impedance.row(victim) * current)(0);
    if (!std::isfinite(loop.real()) || !std::isfinite(loop.imag()))
        throw Error(fmt::format("loop impedance of {} is not finite", conductors[victim].name));
    return loop;
}

spice::Deck loop_deck(const std::vector<Conductor>& conductors, const Ladder& ladder, int victim, Drive drive,
                      double frequency)
{
    check_case(conductors, victim, frequency);
    if (!ladder.inductance)
        throw Error("a loop deck needs a ladder with inductance");

    // series elements only, no shunt
    Ladder series = ladder;
    series.elements.clear();
    for (const auto& element : ladder.elements)
        if (element.kind != Element::capacitor)
            series.elements.push_back(element);

    // An undriven signal is tied at its far end only, where it carries no current and cannot float.
    std::string sources;
    for (int c : driven(conductors, victim, drive))
        sources += fmt::format("Idrive{} 0 {} dc 0 ac 1\n", c, node(conductors[c], 0, ladder.sections));
    for (int c : driven(conductors, victim, Drive::all_in_phase))
        sources += fmt::format("Vfar{} {} 0 0\n", c, node(conductors[c], ladder.sections, ladder.sections));

    // deck text
    spice::Deck deck;
    deck.name = fmt::format("loop_{}_{}", conductors[victim].name, drive_name(drive));
    deck.text = spice::fill(spice::read_template("loop.sp"),
                            {{"name", deck.name},
                             {"drive", sources},
                             {"wires", spice_text(series)},
                             {"start", spice::number(frequency / 2)},
                             {"stop", spice::number(frequency * 1.5)},
                             {"node", node(conductors[victim], 0, ladder.sections)},
                             {"frequency", spice::number(frequency)}});
    deck.measures = {"resistance", "reactance"};
    return deck;
}

double loop_inductance(const spice::Result& result, double frequency)
{
    if (!result.ok)
        throw Error(fmt::format("loop run {} failed: {}", result.name, result.reason));
    auto reactance = result.measures.find("reactance");
    if (reactance == result.measures.end())
        throw Error(fmt::format("loop run {} has no reactance", result.name));
    return reactance->second / (2 * M_PI * frequency);
}

std::vector<LoopResult> compare_loop(const std::vector<Conductor>& conductors, const Ladder& ladder, double length,
                                     int victim, const spice::PoolSettings& settings, double frequency)
{
    // AC runs
    const Drive drives[] = {Drive::victim_alone, Drive::all_in_phase};
    std::vector<spice::Deck> decks;
    for (Drive drive : drives)
        decks.push_back(loop_deck(conductors, ladder, victim, drive, frequency));
    auto runs = spice::run_all(decks, settings);

    // against the formula
    std::vector<LoopResult> results;
    double omega = 2 * M_PI * frequency;
    for (size_t k = 0; k < runs.size(); ++k) {
        LoopResult result;
        result.drive = drives[k];
        result.ac = loop_inductance(runs[k], frequency);
        result.reference = loop_impedance(conductors, length, victim, drives[k], frequency).imag() / omega;
        result.error = (result.ac - result.reference) / result.reference * 100;
        results.push_back(result);
    }
    return results;
}

void check_loop(const std::vector<LoopResult>& results)
{
    if (results.empty())
        throw Error("no loop inductance to check");
    for (const auto& result : results)
        if (!(std::abs(result.error) <= loop_tolerance))
            throw Error(fmt::format("{} loop inductance {:.4g} nH is {:.3g} % from the reference {:.4g} nH, "
                                    "beyond {} %", drive_name(result.drive), result.ac * 1e9, result.error,
                                    result.reference * 1e9, loop_tolerance));
}

}  // namespace haloop::wire
