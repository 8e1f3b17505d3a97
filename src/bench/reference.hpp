#pragma once

#include <filesystem>
#include <string>

#include "study/sweep.hpp"

namespace haloop::study {

// the figures as a TOML [figures] table, refusing a file that can't be written
void write_reference(const std::filesystem::path& file, const std::filesystem::path& study, const Figures& figures);

// refuses an empty [figures] table and a value that is not a finite number
Figures read_reference(const std::filesystem::path& file);

// the largest shift from the reference of a delay (patterns a and c) and of a glitch (pattern b) for each layer,
// length and model, in per cent, refusing a bus figure that either side lacks
Figures reference_shifts(const Figures& reference, const Figures& fresh);

}  // namespace haloop::study
