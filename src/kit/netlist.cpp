#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>
#include <unordered_map>
#include <unordered_set>

#include <fmt/format.h>

#include "error.hpp"
#include "text.hpp"

namespace haloop::kit {

namespace {

using text::lower;
using text::upper;
using text::starts_with;
using text::ends_with;

constexpr std::size_t wrap_width = 100;

struct Line {
    std::vector<std::string> tokens;
    int number = 0;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> header;  // everything after the name on the .subckt line
    std::vector<Line> body;
    int number = 0;
};

std::string read_text(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("cannot read netlist {}", file.string()));
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

// W = 8e-08 and W= 8e-08 become one token, so parameters can be dropped by name
std::vector<std::string> join_assignments(std::vector<std::string> tokens) {
    std::vector<std::string> result;
    for (std::size_t i = 0; i < tokens.size(); ++i) {
        auto token = std::move(tokens[i]);
        if (token.front() == '=' && !result.empty()) {
            result.back() += token;
        } else {
            result.push_back(std::move(token));
        }
        if (result.back().back() == '=' && i + 1 < tokens.size()) {
            result.back() += tokens[++i];
        }
    }
    return result;
}

bool is_parameter(std::string_view token) { return token.find('=') != std::string_view::npos; }

// the last token that is not a parameter: the model of a device, the subcircuit of an instance
std::string last_name(const std::vector<std::string>& tokens) {
    for (auto it = tokens.rbegin(); it != tokens.rend() - 1; ++it) {
        if (!is_parameter(*it) && lower(*it) != "params:") return *it;
    }
    return {};
}

// comment lines are dropped, $ annotations end a physical line as in HSPICE, and
// continuation lines are joined onto their statement
std::vector<Line> statements(const std::string& text, const std::filesystem::path& file) {
    std::vector<Line> result;
    std::size_t position = 0;
    int number = 0;
    while (position < text.size()) {
        auto end = text.find('\n', position);
        if (end == std::string::npos) end = text.size();
        std::string_view line(text.data() + position, end - position);
        position = end + 1;
        ++number;

        for (std::size_t i = 0; i < line.size(); ++i) {
            if (line[i] == '$' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t')) {
                line = line.substr(0, i);
                break;
            }
        }

        std::vector<std::string> tokens;
        std::size_t i = 0;
        while (i < line.size()) {
            while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
            auto start = i;
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
            if (i > start) tokens.emplace_back(line.substr(start, i - start));
        }
        if (tokens.empty() || tokens.front().front() == '*') continue;

        if (tokens.front().front() == '+') {
            if (result.empty())
                throw Error(fmt::format("{}:{}: continuation line with no statement", file.string(), number));
            if (tokens.front().size() > 1) {
                tokens.front().erase(0, 1);
            } else {
                tokens.erase(tokens.begin());
            }
            auto& previous = result.back().tokens;
            previous.insert(previous.end(), tokens.begin(), tokens.end());
            continue;
        }
        result.push_back({std::move(tokens), number});
    }
    for (auto& line : result) line.tokens = join_assignments(std::move(line.tokens));
    return result;
}

std::unordered_map<std::string, Subcircuit> subcircuits(const std::vector<Line>& lines,
                                                        const std::filesystem::path& file) {
    std::unordered_map<std::string, Subcircuit> result;
    Subcircuit* open = nullptr;
    for (const auto& line : lines) {
        auto keyword = lower(line.tokens.front());
        if (keyword == ".subckt") {
            if (open)
                throw Error(fmt::format("{}:{}: .subckt inside .subckt {}", file.string(), line.number,
                                        open->name));
            if (line.tokens.size() < 2)
                throw Error(fmt::format("{}:{}: .subckt without a name", file.string(), line.number));
            Subcircuit entry;
            entry.name = line.tokens[1];
            entry.header.assign(line.tokens.begin() + 2, line.tokens.end());
            entry.number = line.number;
            auto [it, fresh] = result.emplace(lower(entry.name), std::move(entry));
            if (!fresh)
                throw Error(fmt::format("{}:{}: subcircuit {} is defined twice", file.string(), line.number,
                                        line.tokens[1]));
            open = &it->second;
        } else if (keyword == ".ends") {
            if (!open) throw Error(fmt::format("{}:{}: .ends without .subckt", file.string(), line.number));
            open = nullptr;
        } else if (open) {
            open->body.push_back(line);
        }
    }
    if (open) throw Error(fmt::format("{}: .subckt {} is never closed", file.string(), open->name));
    return result;
}

void append(std::string& text, const std::vector<std::string>& tokens) {
    std::size_t width = 0;
    for (std::size_t i = 0; i < tokens.size(); ++i) {
        if (i > 0 && width + 1 + tokens[i].size() > wrap_width) {
            text += "\n+";
            width = 1;
        }
        if (i > 0) {
            text += ' ';
            ++width;
        }
        text += tokens[i];
        width += tokens[i].size();
    }
    text += '\n';
}

std::string model_suffix(const std::string& flavour) {
    if (flavour == "R") return "_rvt";
    if (flavour == "L") return "_lvt";
    return "_slvt";
}

}  // namespace

std::string flavour(const std::string& cell) {
    auto at = lower(cell).rfind("_75t_");
    if (at == std::string::npos)
        throw Error(fmt::format("cell {} has no ASAP7 threshold suffix (_75t_R, _75t_L or _75t_SL)", cell));
    auto suffix = upper(cell.substr(at + 5));
    if (suffix != "R" && suffix != "L" && suffix != "SL")
        throw Error(fmt::format("cell {} has threshold flavour '{}', not R, L or SL", cell,
                                cell.substr(at + 5)));
    return suffix;
}

std::filesystem::path kit_netlist(const std::string& flavour) {
    if (flavour != "R" && flavour != "L" && flavour != "SL")
        throw Error(fmt::format("threshold flavour '{}' is not R, L or SL", flavour));
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit netlists cannot be found");
    return std::filesystem::path(root) / "asap7" / "netlist" / fmt::format("asap7sc7p5t_28_{}.sp", flavour);
}

CellNetlist read_cell(const std::filesystem::path& file, const std::string& cell) {
    auto expected = model_suffix(flavour(cell));
    auto text = read_text(file);
    auto table = subcircuits(statements(text, file), file);

    auto found = table.find(lower(cell));
    if (found == table.end()) throw Error(fmt::format("cell {} is not in {}", cell, file.string()));

    CellNetlist result;
    result.name = found->second.name;
    for (const auto& token : found->second.header) {
        if (is_parameter(token) || lower(token) == "params:") break;
        result.ports.push_back(token);
    }

    // the cell first, then each subcircuit in the order it is first called
    std::vector<const Subcircuit*> order{&found->second};
    std::unordered_set<std::string> seen{found->first};
    for (std::size_t next = 0; next < order.size(); ++next) {
        const auto& circuit = *order[next];
        for (const auto& line : circuit.body) {
            if (std::tolower(static_cast<unsigned char>(line.tokens.front().front())) != 'x') continue;
            auto called = last_name(line.tokens);
            auto key = lower(called);
            if (seen.count(key)) continue;
            auto it = table.find(key);
            if (it == table.end())
                throw Error(fmt::format("{}:{}: subcircuit {} called in {} is not in the file", file.string(),
                                        line.number, called, circuit.name));
            seen.insert(key);
            order.push_back(&it->second);
        }
    }

    for (const auto* circuit : order) {
        std::vector<std::string> header{".subckt", circuit->name};
        header.insert(header.end(), circuit->header.begin(), circuit->header.end());
        append(result.text, header);

        for (const auto& line : circuit->body) {
            auto tokens = line.tokens;
            auto kind = std::tolower(static_cast<unsigned char>(tokens.front().front()));
            if (kind == 'm' || kind == 'n') {
                // ngspice binds OSDI models only to N instances, and BSIM-CMG takes nfin
                // and refuses W
                if (kind == 'm') tokens.front().insert(0, "N");
                tokens.erase(std::remove_if(tokens.begin() + 1, tokens.end(),
                                            [](const std::string& token) {
                                                return starts_with(lower(token), "w=");
                                            }),
                             tokens.end());

                auto model = lower(last_name(tokens));
                if (!ends_with(model, expected))
                    throw Error(fmt::format("{}:{}: device {} of {} uses model '{}', but cell {} needs *{}",
                                            file.string(), line.number, line.tokens.front(), circuit->name,
                                            model, cell, expected));
            }
            append(result.text, tokens);
        }
        result.text += ".ends\n";
    }
    return result;
}

}  // namespace haloop::kit
