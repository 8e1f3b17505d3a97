#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "kit/function.hpp"
#include "kit/liberty.hpp"
#include "kit/netlist.hpp"
#include "lib/window.hpp"
#include "lib/writer.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "study/source.hpp"
#include "study/study.hpp"

namespace haloop::lib {

struct CharacteriseOptions {
    int jobs = 2;
    bool refine = false;               // run the probes between grid points and print the points they call for
    std::optional<std::string> corner;
};

// writes build/lib/CORNER/haloop_asap7_CORNER.lib for each corner and gives 0. With refine it writes no file,
// prints the misses of the midpoint rule and the points they call for, and gives 1 where a point is called for
int characterise(const study::Study& study, const CharacteriseOptions& options, std::ostream& out);

struct ArcPlan {
    std::string output;
    kit::TimingArc kit;
    std::vector<kit::Sensitisation> states;  // the side states that the group's when allows
    bool inverting = false;
};

struct CellSetup {
    std::string name;
    kit::Cell kit;
    kit::Header header;
    kit::CellNetlist netlist;
    std::vector<double> slews, loads;  // ps, fF
    std::vector<std::string> inputs;
    std::vector<ArcPlan> arcs;
};

struct KitShape {
    std::vector<std::string> inputs;
    std::vector<ArcPlan> arcs;
    kit::Table index;  // the grid that every table of the cell shares
};
KitShape kit_shape(const kit::Cell& cell, const std::string& where);

CellSetup cell_setup(const study::Source& source, const study::LibertySweep& sweep, const study::LibertyCell& cell);

struct CornerSetup {
    std::string corner;
    study::Source source;
    std::vector<CellSetup> cells;
};
std::vector<CornerSetup> corner_setups(const study::Study& study, const CharacteriseOptions& options);

struct Estimate {
    double time = 0;  // ps, delay and slew, the larger edge's
    double slew = 0;  // ps, the faster output edge's
};
// the estimate is read at the kit's own corner. Far past the kit's tables, bilinear extrapolation can give an edge
// a slew below zero, and such an edge sets no time step. An arc where neither edge has a slew above zero is refused
Estimate kit_estimate(const kit::TimingArc& arc, double slew, double load);

// the bus window at lowv takes its drive ratio (study::lowv_drive_ratio) from this run of the characteriser. A run
// at this point whose ratio lies more than 0.0005 away is refused, because the bus windows would then rest on a
// figure that the models no longer give
inline constexpr const char* lowv_ratio_cell = "BUFx10_ASAP7_75t_R";
inline constexpr double lowv_ratio_slew = 80;     // ps
inline constexpr double lowv_ratio_load = 92.16;  // fF
void check_bus_ratio(const std::string& cell, double vdd, double slew, double load, double ratio);

struct ArcRun {
    double slew = 0, load = 0;  // ps, fF
    double window = 0;          // ps, each half, from the start of its input ramp
    double step = 0;            // ps, the largest time step
};

spice::Deck arc_deck(const study::Source& source, const CellSetup& cell, const ArcPlan& arc, size_t state,
                     const ArcRun& run);

struct Half {
    double delay = 0, slew = 0;  // ps
    double charge = 0;           // fC, drawn by the switching input during its edge and settling
    HalfEnd end;
};
struct ArcFigures {
    Half first, second;  // after the rising input, then after the falling one
};

// a run whose output never crossed a threshold within its window is unsettled, as is one whose halves have not
// settled. Only a run that failed in ngspice fails
Attempt judge(const spice::Result& result, bool inverting, double vdd, ArcFigures* figures = nullptr);

struct Entry {
    double delay = 0, slew = 0;  // ps, both of the side state with the slowest delay
    size_t state = 0;
};
Entry slowest(const std::vector<ArcFigures>& states, bool output_rise, bool inverting);

}  // namespace haloop::lib
