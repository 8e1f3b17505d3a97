#include "wire/ladder.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>

#include <fmt/format.h>

#include "error.hpp"
#include "spice/deck.hpp"
#include "wire/inductance.hpp"

namespace haloop::wire {

namespace {

// Rounded as the deck prints it, because the matrix check must see the written matrix.
double written(double value)
{
    return std::stod(spice::number(value));
}

double distance(const Conductor& first, const Conductor& second)
{
    return std::hypot(first.x - second.x, first.y - second.y);
}

std::string inductor_name(int conductor, int section)
{
    return fmt::format("L{}_{}", conductor, section);
}

void check_ladder(const std::vector<Conductor>& conductors, double length, int sections)
{
    double shortest = shortest_length(conductors);
    if (!(length >= shortest))
        throw Error(fmt::format("length {} um is below the shortest legal length of this window, {:.1f} um", length, shortest));
    if (length > longest_length)
        throw Error(fmt::format("length {} um is above the longest length, {} um", length, longest_length));
    if (sections < 1)
        throw Error(fmt::format("a ladder needs at least one section, not {}", sections));
}

struct LadderWriter {
    const std::vector<Conductor>& conductors;
    double length;
    int sections;
    bool inductance;
    std::vector<Element>& out;
    int count = static_cast<int>(conductors.size());
    double piece = length / sections;
    std::vector<double> self = std::vector<double>(count);

    // half capacitance at the ends
    double share(int index) const { return (index == 0 || index == sections) ? 0.5 : 1.0; }

    void series();
    void mutuals();
    void ground();
    void coupling(const std::vector<Coupling>& couplings);
};

void LadderWriter::series()
{
    for (int c = 0; c < count; ++c) {
        const auto& conductor = conductors[c];
        self[c] = self_inductance(length, conductor.width, conductor.thickness) / sections;
        for (int s = 0; s < sections; ++s) {
            std::string near = node(conductor, s, sections);
            std::string far = node(conductor, s + 1, sections);
            if (inductance) {
                // R and L in series
                std::string middle = fmt::format("{}_{}m", conductor.name, s);
                out.push_back({Element::resistor, fmt::format("R{}_{}", c, s), near, middle,
                               written(conductor.resistance * piece), s, c});
                out.push_back({Element::inductor, inductor_name(c, s), middle, far, written(self[c]), s, c});
            } else {
                out.push_back({Element::resistor, fmt::format("R{}_{}", c, s), near, far,
                               written(conductor.resistance * piece), s, c});
            }
        }
    }
}

// one factor per pair
void LadderWriter::mutuals()
{
    for (int i = 0; i < count; ++i) {
        for (int j = i + 1; j < count; ++j) {
            double mutual = mutual_inductance(length, distance(conductors[i], conductors[j])) / sections;
            if (!(mutual > 0))
                throw Error(fmt::format("mutual inductance of {} and {} is {:.4g} H at {} um, not positive",
                                        conductors[i].name, conductors[j].name, mutual * sections, length));
            double factor = written(mutual / std::sqrt(self[i] * self[j]));
            for (int s = 0; s < sections; ++s)
                out.push_back({Element::mutual, fmt::format("K{}_{}_{}", s, i, j), inductor_name(i, s),
                               inductor_name(j, s), factor, s, i, j});
        }
    }
}

void LadderWriter::ground()
{
    for (int c = 0; c < count; ++c) {
        const auto& conductor = conductors[c];
        if (conductor.ground_capacitance <= 0)
            continue;

        // return conductor check
        if (conductor.ground_return < 0 || conductor.ground_return >= count)
            throw Error(fmt::format("conductor {} has ground capacitance but no return conductor", conductor.name));

        // pi capacitors to the return
        const auto& back = conductors[conductor.ground_return];
        for (int k = 0; k <= sections; ++k) {
            std::string a = node(conductor, k, sections), b = node(back, k, sections);
            if (a == b)
                continue;
            out.push_back({Element::capacitor, fmt::format("CG{}_{}", c, k), a, b,
                           written(conductor.ground_capacitance * 1e-15 * piece * share(k)), k, c});
        }
    }
}

void LadderWriter::coupling(const std::vector<Coupling>& couplings)
{
    for (const auto& coupling : couplings) {
        const auto& first = conductors.at(coupling.first);
        const auto& second = conductors.at(coupling.second);
        for (int k = 0; k <= sections; ++k) {
            std::string a = node(first, k, sections), b = node(second, k, sections);
            if (a == b)
                continue;
            out.push_back({Element::capacitor, fmt::format("CC{}_{}_{}", coupling.first, coupling.second, k), a, b,
                           written(coupling.capacitance * 1e-15 * piece * share(k)), k, coupling.first,
                           coupling.second});
        }
    }
}

}  // namespace

int letter_sections(double length)
{
    return std::max(2, static_cast<int>(std::ceil(length / 250.0 - 1e-9)));
}

double shortest_length(const std::vector<Conductor>& conductors)
{
    double widest = 0;
    for (size_t i = 0; i < conductors.size(); ++i)
        for (size_t j = i + 1; j < conductors.size(); ++j)
            widest = std::max(widest, distance(conductors[i], conductors[j]));
    return wire::shortest_length(widest);
}

std::string node(const Conductor& conductor, int index, int sections)
{
    if (!conductor.supply.empty() && (index == 0 || index == sections))
        return conductor.supply;
    return fmt::format("{}_{}", conductor.name, index);
}

Ladder build_ladder(const std::vector<Conductor>& conductors, const std::vector<Coupling>& couplings,
                    double length, int sections, bool inductance)
{
    check_ladder(conductors, length, sections);

    // elements in deck order
    Ladder ladder;
    ladder.sections = sections;
    ladder.inductance = inductance;
    LadderWriter writer{conductors, length, sections, inductance, ladder.elements};
    writer.series();
    if (inductance)
        writer.mutuals();
    writer.ground();
    writer.coupling(couplings);
    return ladder;
}

Eigen::MatrixXd section_matrix(const Ladder& ladder, int conductors, int section)
{
    // self terms
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(conductors, conductors);
    std::map<std::string, int> owner;
    for (const auto& element : ladder.elements) {
        if (element.kind != Element::inductor || element.section != section)
            continue;
        matrix(element.conductor, element.conductor) = element.value;
        owner[element.name] = element.conductor;
    }

    // mutual terms
    for (const auto& element : ladder.elements) {
        if (element.kind != Element::mutual || element.section != section)
            continue;
        auto first = owner.find(element.node_a), second = owner.find(element.node_b);
        if (first == owner.end() || second == owner.end())
            throw Error(fmt::format("{} couples an inductor that section {} does not hold", element.name, section));
        int i = first->second, j = second->second;
        double mutual = element.value * std::sqrt(matrix(i, i) * matrix(j, j));
        matrix(i, j) = mutual;
        matrix(j, i) = mutual;
    }
    return matrix;
}

void check_matrix(const Eigen::MatrixXd& matrix, const std::vector<Conductor>& conductors)
{
    Eigen::LLT<Eigen::MatrixXd> cholesky(matrix);
    if (cholesky.info() == Eigen::Success)
        return;

    // least eigenvalue and its carriers
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(matrix);
    double least = solver.eigenvalues()(0);
    Eigen::VectorXd shape = solver.eigenvectors().col(0);
    std::vector<int> order(shape.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](int a, int b) { return std::abs(shape(a)) > std::abs(shape(b)); });
    std::string carriers;
    for (size_t k = 0; k < std::min<size_t>(3, order.size()); ++k)
        carriers += (k ? ", " : "") + conductors.at(order[k]).name;
    throw Error(fmt::format("inductance matrix is not positive definite: least eigenvalue {:.4g} H, carried mostly by {}",
                            least, carriers));
}

std::string spice_text(const Ladder& ladder)
{
    std::string text;
    for (const auto& element : ladder.elements)
        text += fmt::format("{} {} {} {}\n", element.name, element.node_a, element.node_b, spice::number(element.value));
    return text;
}

std::string ordering_text(const std::vector<Conductor>& conductors, int sections)
{
    std::string text;
    for (int position = 1; position < sections; ++position)
        for (size_t first = 0; first < conductors.size(); ++first)
            for (size_t second = first + 1; second < conductors.size(); ++second)
                text += fmt::format("CZ{}_{}_{} {} {} 0\n", position, first, second,
                                    node(conductors[first], position, sections),
                                    node(conductors[second], position, sections));
    return text;
}

}  // namespace haloop::wire
