#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

namespace haloop::wire {

enum class Role { signal, power, ground, grid };

struct Conductor {
    std::string name;
    Role role = Role::signal;
    double x = 0, y = 0;                  // centre, um
    double width = 0, thickness = 0;      // um
    double resistance = 0;                // ohm/um
    double ground_capacitance = 0;        // fF/um
    int ground_return = -1;               // conductor whose nodes end the ground capacitance
    std::string supply;                   // node tied at both ends, for power, ground and grid
};

struct Coupling {
    int first = 0, second = 0;
    double capacitance = 0;  // fF/um
};

struct Element {
    enum Kind { resistor, inductor, capacitor, mutual };
    Kind kind = resistor;
    std::string name;
    std::string node_a, node_b;  // for a mutual: the two inductors
    double value = 0;            // ohm, H, F, or the coupling factor k
    int section = -1;
    int conductor = -1;          // for a mutual: the first conductor
    int other = -1;              // for a mutual: the second conductor
};

struct Ladder {
    int sections = 0;
    bool inductance = false;
    std::vector<Element> elements;
};

// One section per 250 um, and never fewer than two.
int letter_sections(double length);

constexpr double longest_length = 5000;  // um

// um, where the mutual formula of the widest pair turns positive
double shortest_length(const std::vector<Conductor>& conductors);

// Index 0 is the near end and sections the far end. A supply conductor's two ends are its supply node.
std::string node(const Conductor& conductor, int index, int sections);

// L and K are written only with inductance. A length out of range and a pair whose mutual inductance is not
// positive are refused.
Ladder build_ladder(const std::vector<Conductor>& conductors, const std::vector<Coupling>& couplings,
                    double length, int sections, bool inductance);

// partial matrix as written, signed
Eigen::MatrixXd section_matrix(const Ladder& ladder, int conductors, int section);

// Refuses a matrix with no Cholesky factor, naming its least eigenvalue and the conductors that carry it.
void check_matrix(const Eigen::MatrixXd& matrix, const std::vector<Conductor>& conductors);

std::string spice_text(const Ladder& ladder);

// Zero-valued capacitors between every pair of conductors at each inner node position. They change no value, but
// they make KLU order each section's dense block of mutual inductances on its own instead of merging the blocks of
// all sections into one. At 3000 um and 12 sections the fill-in falls from 456,778 to 103,757 and an RLC run from
// about 420 s to about 65 s.
std::string ordering_text(const std::vector<Conductor>& conductors, int sections);

}  // namespace haloop::wire
