#include "study/figures.hpp"

#include <fmt/format.h>

#include "error.hpp"

namespace haloop::study {

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& [key, value] : figures)
        if (key == name)
            return value;
    throw Error(fmt::format("no figure {}", name));
}

}  // namespace haloop::study
