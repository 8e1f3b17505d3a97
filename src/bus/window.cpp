#include "bus/window.hpp"

#include <cmath>
#include <limits>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::bus {

using wire::Conductor;
using wire::Role;

namespace {

const char* const layer_names[2] = {"m6", "m4"};

double layer_height(const Geometry& geometry, int layer)
{
    return layer == 0 ? 0.0 : -geometry.layer_separation;
}

// layer wires, left to right
std::vector<int> add_layer(Window& window, const Geometry& geometry, int layer)
{
    auto& conductors = window.conductors;
    const int middle = wires_per_layer / 2;
    std::vector<int> row;
    int slot = 0, supply = 0;
    for (int position = 0; position < wires_per_layer; ++position) {
        Conductor conductor;
        conductor.x = (position - middle) * geometry.pitch;
        conductor.y = layer_height(geometry, layer);
        conductor.width = geometry.width;
        conductor.thickness = geometry.thickness;
        conductor.resistance = geometry.resistance;
        conductor.ground_capacitance = geometry.ground_capacitance;

        // supply every fourth wire
        if (position % (signals_per_group + 1) == 0) {
            bool power = supply % 2 == 0;
            conductor.role = power ? Role::power : Role::ground;
            conductor.supply = power ? "vdd" : "0";
            conductor.name = fmt::format("{}_{}{}", layer_names[layer], power ? "p" : "g", supply);
            ++supply;
        } else {
            conductor.role = Role::signal;
            conductor.name = fmt::format("{}_{}", layer_names[layer], slot);
            window.signals.push_back({layer_names[layer], slot, static_cast<int>(conductors.size())});
            ++slot;
        }
        row.push_back(static_cast<int>(conductors.size()));
        conductors.push_back(conductor);
    }
    return row;
}

// return grid above and below
std::vector<int> add_grid(std::vector<Conductor>& conductors, const Geometry& geometry)
{
    const double grid_y[2] = {layer_height(geometry, 0) + geometry.grid_offset,
                              layer_height(geometry, 1) - geometry.grid_offset};
    const char* grid_name[2] = {"gt", "gb"};
    std::vector<int> strips;
    for (int side = 0; side < 2; ++side) {
        for (int k = 0; k < grid_strips; ++k) {
            Conductor strip;
            strip.role = Role::grid;
            strip.name = fmt::format("{}{}", grid_name[side], k);
            strip.x = (k - grid_strips / 2) * geometry.grid_pitch;
            strip.y = grid_y[side];
            strip.width = geometry.grid_width;
            strip.thickness = geometry.grid_thickness;
            strip.resistance = geometry.grid_resistance;
            strip.supply = k % 2 == 0 ? "0" : "vdd";
            strips.push_back(static_cast<int>(conductors.size()));
            conductors.push_back(strip);
        }
    }
    return strips;
}

// nearest strip as ground return
void set_ground_returns(std::vector<Conductor>& conductors, const std::vector<int>& strips)
{
    for (auto& conductor : conductors) {
        if (conductor.role == Role::grid)
            continue;
        double best = std::numeric_limits<double>::infinity();
        for (int strip : strips) {
            double d = std::hypot(conductor.x - conductors[strip].x, conductor.y - conductors[strip].y);
            if (d < best - 1e-12) {
                best = d;
                conductor.ground_return = strip;
            }
        }
    }
}

}  // namespace

std::string signal_name(const Signal& signal)
{
    return fmt::format("{}_{}", signal.layer, signal.slot);
}

int Window::signal_index(const std::string& layer, int slot) const
{
    for (size_t i = 0; i < signals.size(); ++i)
        if (signals[i].layer == layer && signals[i].slot == slot)
            return static_cast<int>(i);
    throw Error(fmt::format("no signal {}_{} in the window", layer, slot));
}

std::vector<int> Window::neighbours(int signal) const
{
    std::vector<int> found;
    const auto& centre = signals.at(signal);
    for (const auto& coupling : couplings) {
        int other = -1;
        if (coupling.first == centre.conductor)
            other = coupling.second;
        else if (coupling.second == centre.conductor)
            other = coupling.first;
        if (other < 0)
            continue;
        for (size_t i = 0; i < signals.size(); ++i)
            if (signals[i].conductor == other)
                found.push_back(static_cast<int>(i));
    }
    return found;
}

Window make_window(const Geometry& geometry, const std::string& victim_layer)
{
    if (victim_layer != "m6" && victim_layer != "m4")
        throw Error(fmt::format("victim layer must be m6 or m4, not {}", victim_layer));

    // layers, grid and returns
    Window window;
    std::vector<std::vector<int>> rows(2);
    for (int layer = 0; layer < 2; ++layer)
        rows[layer] = add_layer(window, geometry, layer);
    std::vector<int> strips = add_grid(window.conductors, geometry);
    set_ground_returns(window.conductors, strips);

    // The layers do not couple because a routing layer lies between them.
    for (const auto& row : rows)
        for (size_t k = 0; k + 1 < row.size(); ++k)
            window.couplings.push_back({row[k], row[k + 1], geometry.coupling_capacitance});

    // victim in the middle slot
    window.victim = window.signal_index(victim_layer, victim_slot);
    return window;
}

}  // namespace haloop::bus
