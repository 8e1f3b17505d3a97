#pragma once

#include <string>
#include <vector>

#include "kit/liberty.hpp"

namespace haloop::lib {

// an entry agrees with ngspice within 5 % of the ngspice value or 2 ps, whichever is more
inline constexpr double entry_percent = 5;
inline constexpr double entry_floor_ps = 2;
double allowed_ps(double measured_ps);
bool agrees(double table_ps, double measured_ps);

// doublings of the last entry up to the limit
std::vector<double> extend(const std::vector<double>& index, double limit);

// an added point that is not positive, lies outside the index or is already in it is refused, naming where (the
// study file, cell and key)
std::vector<double> merge(std::vector<double> index, const std::vector<double>& added, const std::string& where);

// probes between grid points
enum class ProbeKind { slew_edge, load_edge, centre };
struct Probe {
    ProbeKind kind = ProbeKind::centre;
    int slew_index = 0, load_index = 0;  // the lower corner of its edge or cell
    double slew = 0, load = 0;           // ps, fF
};

std::vector<Probe> probes(const std::vector<double>& slews, const std::vector<double>& loads);
std::string probe_name(const Probe& probe);

// misses of the midpoint rule
struct Miss {
    Probe probe;
    std::string table;  // cell_rise of BUFx10_ASAP7_75t_R A to Y, and so on
    double interpolated = 0, measured = 0;  // ps
    double error_percent() const;
};
std::vector<Miss> misses(const kit::Table& table, const std::string& name, const std::vector<Probe>& points,
                         const std::vector<double>& measured);

// an edge miss adds the midpoint of its own axis. A centre miss whose four edges all agree adds both midpoints,
// because there the errors of both axes add
struct Added {
    std::vector<double> slews, loads;
};
Added added_points(const std::vector<Miss>& found);

}  // namespace haloop::lib
