#include "kit/corner.hpp"

#include <array>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::kit {

namespace {

const std::array<Corner, 4> corners = {{
    {"tt", "TT", 0.70, 25},
    {"ff", "FF", 0.77, 0},
    {"ss", "SS", 0.63, 100},
    {"lowv", "TT", 0.0, 25},
}};

}  // namespace

Corner corner(const std::string& name, std::optional<double> supply) {
    for (const auto& entry : corners) {
        if (entry.name != name) continue;
        Corner result = entry;

        // lowv takes the study's supply
        if (name == "lowv") {
            if (!supply) throw Error("corner lowv needs a supply from the study");
            if (!std::isfinite(*supply) || *supply <= 0)
                throw Error(fmt::format("corner lowv: supply {} V is not a positive voltage", *supply));
            result.vdd = *supply;
            return result;
        }

        // Another supply is refused. The kit's Liberty for this corner is characterised at its own supply, and its
        // tables would disagree with the simulation.
        if (supply && std::abs(*supply - result.vdd) > 1e-9)
            throw Error(fmt::format("corner {} has a fixed supply of {:.2f} V, not {} V", name,
                                    result.vdd, *supply));
        return result;
    }
    throw Error(fmt::format("unknown corner '{}' (known: tt, ff, ss, lowv)", name));
}

bool kit_tables(const std::string& name)
{
    for (const auto& entry : corners)
        if (entry.name == name)
            return entry.vdd > 0;
    throw Error(fmt::format("unknown corner '{}' (known: tt, ff, ss, lowv)", name));
}

}  // namespace haloop::kit
