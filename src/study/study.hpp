#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bus/netlist.hpp"
#include "bus/pattern.hpp"

namespace haloop::study {

struct Pair {
    std::string driver;
    std::string receiver;
};

// r for two R cells, rsl for an R driver and an SL receiver
std::string pair_tag(const Pair& pair);

// runs the sweep leaves out
struct LeaveOut {
    std::string pair;  // the pair's tag
    bus::Pattern pattern = bus::Pattern::c;
    bus::Wave edge = bus::Wave::rise;
    std::string reason;

    bool matches(const bus::BusPoint& point) const;
};

struct BusSweep {
    std::vector<Pair> pairs;
    std::vector<LeaveOut> leave_out;
    std::vector<std::string> layers;
    std::vector<double> lengths;  // um
    std::vector<bus::Pattern> patterns;
    std::vector<bool> models;     // false RC, true RLC
    std::vector<bus::Wave> edges;
    double ramp_2080 = 48;        // ps, the letter's Fig. 2
    double load = 2;              // fF
    int sections = 0;             // 0 takes the letter's count
};

// convergence run beside bus points
struct Refinement {
    int factor = 1;   // multiple of the bus's section count
    double step = 5;  // ps
    std::vector<double> lengths;  // um, each one of the bus's lengths
    std::vector<bus::Wave> edges;       // empty for every edge of the bus
    std::vector<std::string> corners;   // empty for every corner of the study

    std::string label() const;  // 2N, or 1 ps
    bool runs_at(double length) const;
    bool runs_at(const bus::BusPoint& point, const std::string& corner) const;
};

struct Convergence {
    std::vector<Refinement> refinements;
    std::filesystem::path report;  // the Markdown table the study writes
};

// linear-driver check cases
struct CheckCase {
    std::string layer = "m6";
    double length = 1000;    // um
    double driver = 200;     // ohm, every linear driver
    double load = 20;        // fF, far-end load of the delay check
    double holder = 20000;   // ohm, the victim's driver in the glitch check
    double pin = 1;          // fF, input of the linear receiver
    double frequency = 5e9;  // Hz, of the loop inductance check
};

struct CellSweep {
    std::vector<std::string> cells;
    std::vector<int> grid;        // table positions taken on both axes
};

// Liberty that OpenSTA reads
enum class LibertyFrom { kit, haloop };

std::string liberty_name(LibertyFrom from);

// OpenSTA against ngspice on the RC bus. Pattern c is timed on the plain SPEF and pattern a on the decoupled SPEF of
// each victim edge. The opposite-edge factor is fitted at the training lengths and judged at the check lengths
struct StaSample {
    Pair pair;
    std::string layer = "m6";
    std::vector<bus::Wave> edges;
    std::vector<bus::Wave> plain_edges;  // of pattern c, the edges unless the study names fewer
    std::string plain_reason;            // why pattern c runs fewer edges
    std::vector<double> plain_lengths;  // um
    std::vector<double> train_lengths;
    std::vector<double> check_lengths;
    double ramp_2080 = 48;  // ps
    double load = 2;        // fF
    LibertyFrom liberty = LibertyFrom::kit;
    std::vector<std::string> corners;  // empty for every corner of the study

    bool runs_at(const std::string& corner) const;
};

// the late net derate of each edge's wire class (the layer, the pair's driver, the edge and the span of the
// training lengths), fitted to the ngspice RLC pushout of pattern a and judged at the check lengths inside that
// span. k_E of the decoupled SPEF is fitted at the training lengths as in [[sta]]
struct DerateSample {
    Pair pair;
    std::string layer = "m6";
    std::vector<bus::Wave> edges;
    std::vector<double> train_lengths;  // um
    std::vector<double> check_lengths;
    double ramp_2080 = 48;  // ps
    double load = 2;        // fF
    LibertyFrom liberty = LibertyFrom::kit;
    std::vector<std::string> corners;  // empty for every corner of the study

    bool runs_at(const std::string& corner) const;
};

// the threshold search on the bus's pattern b runs finds the crossings of 1, of 1 + u and of each further level
struct NoiseSweep {
    std::vector<double> levels;
    std::filesystem::path uncertainty_report;  // the convergence report that gives u
    double uncertainty = 0;                    // u
};

// a cell of Haloop's own Liberty. Its grid is the kit's indices with the slew index doubled up to the corner's
// slew_to, a driver's load index doubled up to the corner's driver_load_to, and the midpoint rule's points added
struct LibertyCell {
    std::string name;
    bool driver = false;
    std::vector<double> added_slews;  // ps
    std::vector<double> added_loads;  // fF
};

struct LibertySweep {
    std::filesystem::path file;  // the study file, which messages name
    std::vector<LibertyCell> cells;
    std::map<std::string, double> slew_to;         // ps, by corner
    std::map<std::string, double> driver_load_to;  // fF, by corner

    // a corner's limits, refused for a corner that the study does not run
    double slew_to_for(const std::string& corner) const;
    double driver_load_to_for(const std::string& corner) const;
};

struct Study {
    std::string name;
    std::filesystem::path file;
    std::vector<std::string> corners;
    std::optional<double> supply;                 // V, the scalar form, for a study of one corner
    std::map<std::string, double> corner_supply;  // V, the table form, by corner

    std::optional<double> supply_for(const std::string& corner) const;

    std::optional<BusSweep> bus;
    std::optional<CellSweep> cells;
    std::optional<Convergence> convergence;
    std::optional<CheckCase> checks;
    std::vector<StaSample> sta;  // each of one driver and receiver pair
    std::vector<DerateSample> derate;
    std::optional<NoiseSweep> noise;
    std::optional<LibertySweep> liberty;
    std::optional<std::filesystem::path> reference;
    std::optional<std::filesystem::path> report;  // a copy of the report outside build/, with its figures beside it
};

// an unknown key or a value out of range is refused naming the key. A corner that the kit table lacks, or whose
// supply is missing or differs from its fixed one, is refused naming the file
Study read_study(const std::filesystem::path& file);

// u, the noise ratio's convergence uncertainty, from the report's line "u = 0.00126 is ..."
double read_uncertainty(const std::string& report_text, const std::string& where);

void check_corner(const Study& study, const std::optional<std::string>& corner);

}  // namespace haloop::study
