#pragma once

#include <optional>
#include <string>

namespace haloop::kit {

struct Corner {
    std::string name;     // tt, ff, ss, lowv
    std::string process;  // TT, FF or SS: model card and Liberty header
    double vdd = 0;       // V
    double temp = 0;      // C
};

// lowv takes the TT model card and needs the study's supply.
// Every other corner refuses a supply other than its own.
Corner corner(const std::string& name, std::optional<double> supply = std::nullopt);

// false for lowv only
bool kit_tables(const std::string& name);

}  // namespace haloop::kit
