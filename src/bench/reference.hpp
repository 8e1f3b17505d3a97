#pragma once

#include <filesystem>
#include <string>

#include "study/sweep.hpp"

namespace haloop::study {

void write_reference(const std::filesystem::path& file, const std::filesystem::path& study, const Figures& figures);

Figures read_reference(const std::filesystem::path& file);

// for each layer, length and model: the largest shift of a delay (patterns a and c) and of
// a glitch (pattern b) from the reference, in per cent; a row missing on either side fails
Figures reference_shifts(const Figures& reference, const Figures& fresh);

}  // namespace haloop::study
