#include "lib/grid.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::lib {

double allowed_ps(double measured_ps)
{
    return std::max(entry_percent / 100 * std::abs(measured_ps), entry_floor_ps);
}

bool agrees(double table_ps, double measured_ps)
{
    return std::abs(table_ps - measured_ps) <= allowed_ps(measured_ps);
}

std::vector<double> extend(const std::vector<double>& index, double limit)
{
    if (index.empty())
        throw Error("an empty index can't be extended");
    auto out = index;
    while (out.back() * 2 <= limit * (1 + 1e-9))
        out.push_back(out.back() * 2);
    return out;
}

std::vector<double> merge(std::vector<double> index, const std::vector<double>& added, const std::string& where)
{
    if (index.empty())
        throw Error(fmt::format("{}: points can't be added to an empty index", where));

    // added point checks
    double first = index.front(), last = index.back();
    for (double value : added) {
        if (!(value > 0) || !std::isfinite(value))
            throw Error(fmt::format("{} holds {}, and an added index point must be a positive number", where, value));
        if (value < first || value > last)
            throw Error(fmt::format("{} holds {}, which lies outside the index, {} to {}", where, value, first, last));
        bool known = std::any_of(index.begin(), index.end(),
                                 [&](double old) { return std::abs(old - value) <= 1e-9 * old; });
        if (known)
            throw Error(fmt::format("{} holds {}, which is already in the index", where, value));
        index.push_back(value);
    }

    // merged index
    std::sort(index.begin(), index.end());
    return index;
}

std::vector<Probe> probes(const std::vector<double>& slews, const std::vector<double>& loads)
{
    if (slews.size() < 2 || loads.size() < 2)
        throw Error("a grid needs two points on each axis to have probes between them");
    std::vector<Probe> out;
    int rows = static_cast<int>(slews.size()), columns = static_cast<int>(loads.size());

    // edge and centre probes
    for (int i = 0; i < rows; ++i) {
        for (int j = 0; j < columns; ++j) {
            if (i + 1 < rows)
                out.push_back({ProbeKind::slew_edge, i, j, (slews[i] + slews[i + 1]) / 2, loads[j]});
            if (j + 1 < columns)
                out.push_back({ProbeKind::load_edge, i, j, slews[i], (loads[j] + loads[j + 1]) / 2});
            if (i + 1 < rows && j + 1 < columns)
                out.push_back({ProbeKind::centre, i, j, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2});
        }
    }
    return out;
}

std::string probe_name(const Probe& probe)
{
    const char* kind = probe.kind == ProbeKind::slew_edge ? "slew edge" : probe.kind == ProbeKind::load_edge ? "load edge"
                                                                                                          : "centre";
    return fmt::format("{} at {:g} ps, {:g} fF", kind, probe.slew, probe.load);
}

double Miss::error_percent() const
{
    return (interpolated - measured) / std::abs(measured) * 100;
}

std::vector<Miss> misses(const kit::Table& table, const std::string& name, const std::vector<Probe>& points,
                         const std::vector<double>& measured)
{
    if (points.size() != measured.size())
        throw Error(fmt::format("{}: {} probes and {} ngspice values", name, points.size(), measured.size()));
    std::vector<Miss> out;

    // bilinear table against ngspice
    for (size_t k = 0; k < points.size(); ++k) {
        if (!std::isfinite(measured[k]))
            throw Error(fmt::format("{}: the ngspice value at the {} is not a number", name, probe_name(points[k])));
        double interpolated = table.at(points[k].slew, points[k].load);
        if (!agrees(interpolated, measured[k]))
            out.push_back({points[k], name, interpolated, measured[k]});
    }
    return out;
}

Added added_points(const std::vector<Miss>& found)
{
    std::set<std::pair<int, int>> slew_edges, load_edges;
    std::set<double> slews, loads;

    // edge misses
    for (const auto& miss : found) {
        if (miss.probe.kind == ProbeKind::slew_edge) {
            slew_edges.insert({miss.probe.slew_index, miss.probe.load_index});
            slews.insert(miss.probe.slew);
        } else if (miss.probe.kind == ProbeKind::load_edge) {
            load_edges.insert({miss.probe.slew_index, miss.probe.load_index});
            loads.insert(miss.probe.load);
        }
    }

    // centres with agreeing edges
    for (const auto& miss : found) {
        if (miss.probe.kind != ProbeKind::centre)
            continue;
        int i = miss.probe.slew_index, j = miss.probe.load_index;
        bool edges = slew_edges.count({i, j}) || slew_edges.count({i, j + 1}) || load_edges.count({i, j}) ||
                     load_edges.count({i + 1, j});
        if (!edges) {
            slews.insert(miss.probe.slew);
            loads.insert(miss.probe.load);
        }
    }
    return {{slews.begin(), slews.end()}, {loads.begin(), loads.end()}};
}

}  // namespace haloop::lib
