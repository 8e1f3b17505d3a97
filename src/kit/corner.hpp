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

// the named corner of the corner table. lowv takes the TT header and needs the study's supply
Corner corner(const std::string& name, std::optional<double> supply = std::nullopt);

// whether the kit ships a Liberty at the corner's supply: tt, ff and ss have one, lowv has none
bool kit_tables(const std::string& name);

}  // namespace haloop::kit
