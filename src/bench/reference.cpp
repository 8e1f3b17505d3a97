#include "bench/reference.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <regex>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "error.hpp"

namespace haloop::study {

void write_reference(const std::filesystem::path& file, const std::filesystem::path& study, const Figures& figures)
{
    std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file);
    out << fmt::format("# written by haloop bench --write-reference from {}; the reference bench compares fresh "
                       "runs with it\n",
                       study.generic_string());
    out << "[figures]\n";
    for (const auto& [name, value] : figures)
        out << fmt::format("{} = {:.6g}\n", name, value);
    if (!out)
        throw Error(fmt::format("can't write {}", file.string()));
}

Figures read_reference(const std::filesystem::path& file)
{
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: {}", file.string(), error.description()));
    }

    // finite figures
    const auto* table = root["figures"].as_table();
    if (!table || table->empty())
        throw Error(fmt::format("{} holds no [figures]", file.string()));
    Figures figures;
    for (const auto& [key, value] : *table) {
        auto number = value.value<double>();
        if (!number || !std::isfinite(*number))
            throw Error(fmt::format("{}: {} is not a number", file.string(), key.str()));
        figures.push_back({std::string(key.str()), *number});
    }
    return figures;
}

Figures reference_shifts(const Figures& reference, const Figures& fresh)
{
    static const std::regex row(R"(^(?:[a-z]+_)?(m[46])_([0-9.e+]+)_([abc])_(rc|rlc)_(rise|fall)_(\w+)_(ps|mv)$)");
    std::map<std::string, double> now(fresh.begin(), fresh.end());
    std::map<std::string, double> shifts;
    std::vector<std::string> order;

    // largest shift of each key
    for (const auto& [name, value] : reference) {
        std::smatch match;
        if (!std::regex_match(name, match, row))
            throw Error(fmt::format("reference row {} is not a bus figure", name));
        std::string quantity = match[6].str();
        bool delay = quantity == "delay" && match[3] != "b";
        bool glitch = quantity == "glitch" && match[3] == "b";
        auto found = now.find(name);
        if (found == now.end())
            throw Error(fmt::format("reference row {} has no fresh figure", name));
        if (!delay && !glitch)
            continue;
        if (!(std::abs(value) > 0))
            throw Error(fmt::format("reference row {} is zero", name));
        std::string key = fmt::format("{}_{}_{}_{}_shift_pct", match[1].str(), match[2].str(), match[4].str(),
                                      delay ? "delay" : "glitch");
        double shift = std::abs(found->second - value) / std::abs(value) * 100;
        if (!shifts.count(key)) {
            order.push_back(key);
            shifts[key] = shift;
        } else {
            shifts[key] = std::max(shifts[key], shift);
        }
    }

    // fresh figures without reference
    std::map<std::string, double> old(reference.begin(), reference.end());
    for (const auto& [name, value] : fresh)
        if (!old.count(name) && std::regex_match(name, row))
            throw Error(fmt::format("fresh figure {} has no reference row", name));

    // shifts in first-seen order
    Figures out;
    for (const auto& key : order)
        out.push_back({key, shifts[key]});
    return out;
}

}  // namespace haloop::study
