#pragma once

#include <filesystem>
#include <string>

#include "study/sweep.hpp"

namespace haloop::study {

void write_reference(const std::filesystem::path& file, const std::filesystem::path& study, const Figures& figures);

Figures read_reference(const std::filesystem::path& file);

// Gives the largest shift in per cent of a delay (patterns a and c) and of a glitch (pattern b) for each layer,
// length and model. A bus figure that either side lacks is refused.
Figures reference_shifts(const Figures& reference, const Figures& fresh);

}  // namespace haloop::study
