#pragma once

#include <string>
#include <vector>

#include "kit/liberty.hpp"

namespace haloop::lib {

// a table entry agrees with ngspice within 5 % of the ngspice value or 2 ps, whichever is more
inline constexpr double entry_percent = 5;
inline constexpr double entry_floor_ps = 2;
double allowed_ps(double measured_ps);
bool agrees(double table_ps, double measured_ps);

// the kit's index extended by doublings of its last entry while they stay at or below the limit
std::vector<double> extend(const std::vector<double>& index, double limit);

// the index with the points of the midpoint rule merged in. A point that is not positive, lies outside the index or
// is already in it is refused, naming where (the study file, cell and key)
std::vector<double> merge(std::vector<double> index, const std::vector<double>& added, const std::string& where);

// a point between grid points: the midpoint of an edge along one axis, or the centre of a grid cell
enum class ProbeKind { slew_edge, load_edge, centre };
struct Probe {
    ProbeKind kind = ProbeKind::centre;
    int slew_index = 0, load_index = 0;  // the lower corner of its edge or cell
    double slew = 0, load = 0;           // ps, fF
};

// every probe of a grid, refused where an axis has fewer than two points
std::vector<Probe> probes(const std::vector<double>& slews, const std::vector<double>& loads);
std::string probe_name(const Probe& probe);

// a probe where bilinear interpolation of the table misses the ngspice run at that point by more than the entry
// allows
struct Miss {
    Probe probe;
    std::string table;  // cell_rise of BUFx10_ASAP7_75t_R A to Y, and so on
    double interpolated = 0, measured = 0;  // ps
    double error_percent() const;
};
std::vector<Miss> misses(const kit::Table& table, const std::string& name, const std::vector<Probe>& points,
                         const std::vector<double>& measured);

// the index points that the misses call for. An edge adds the midpoint of its own axis. A centre whose four edges
// all agree adds both midpoints, because there the errors of both axes add
struct Added {
    std::vector<double> slews, loads;
};
Added added_points(const std::vector<Miss>& found);

}  // namespace haloop::lib
