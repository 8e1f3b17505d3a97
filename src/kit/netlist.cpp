#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string_view>
#include <unordered_map>
#include <unordered_set>
#include <utility>
#include <vector>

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

// Ohm. The threshold lies between the kit's smallest real resistor (30.9 mohm) and its extraction shorts (10 uohm).
constexpr double short_resistance = 1e-3;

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

// W = 8e-08 and W= 8e-08 become one token, so that a parameter can be dropped by name.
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

// model or called subcircuit
std::string last_name(const std::vector<std::string>& tokens) {
    for (auto it = tokens.rbegin(); it != tokens.rend() - 1; ++it) {
        if (!is_parameter(*it) && lower(*it) != "params:") return *it;
    }
    return {};
}

// A $ annotation ends a physical line, as in HSPICE.
std::string_view without_annotation(std::string_view line) {
    for (std::size_t i = 0; i < line.size(); ++i)
        if (line[i] == '$' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t')) return line.substr(0, i);
    return line;
}

std::vector<std::string> words(std::string_view line) {
    std::vector<std::string> tokens;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        auto start = i;
        while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        if (i > start) tokens.emplace_back(line.substr(start, i - start));
    }
    return tokens;
}

// comments dropped, continuations joined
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

        auto tokens = words(without_annotation(line));
        if (tokens.empty() || tokens.front().front() == '*') continue;

        // continuation line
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

    // assignments joined
    for (auto& line : result) line.tokens = join_assignments(std::move(line.tokens));
    return result;
}

// subcircuits by lower-case name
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

// number with scale (10m, 2.5k)
std::optional<double> spice_value(const std::string& token) {
    const char* start = token.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start || !std::isfinite(value)) return std::nullopt;

    // meg tried before m (milli)
    auto rest = lower(std::string_view(end));
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    for (const auto& [suffix, scale] : scales) {
        if (starts_with(rest, suffix)) {
            value *= scale;
            rest.erase(0, suffix.size());
            break;
        }
    }

    // trailing letters as a unit
    bool unit = std::all_of(rest.begin(), rest.end(), [](char c) { return std::isalpha(static_cast<unsigned char>(c)); });
    return unit ? std::optional<double>(value) : std::nullopt;
}

// short loops caught before ngspice
class Shorts {
public:
    bool join(const std::string& first, const std::string& second) {
        auto a = root(lower(first));
        auto b = root(lower(second));
        if (a == b) return false;
        parent[a] = b;
        return true;
    }

private:
    std::string root(std::string node) {
        while (parent.count(node) && parent[node] != node) node = parent[node];
        return node;
    }

    std::map<std::string, std::string> parent;
};

std::string model_suffix(const std::string& flavour) {
    if (flavour == "R") return "_rvt";
    if (flavour == "L") return "_lvt";
    return "_slvt";
}

// cell first, then callees
std::vector<const Subcircuit*> call_order(const std::unordered_map<std::string, Subcircuit>& table,
                                          const std::string& cell, const std::filesystem::path& file) {
    std::vector<const Subcircuit*> order{&table.at(cell)};
    std::unordered_set<std::string> seen{cell};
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
    return order;
}

// cell subcircuits for ngspice
struct CircuitWriter {
    const std::filesystem::path& file;
    const std::string& cell;
    const std::string& expected;  // model suffix of the cell's flavour
    std::string& text;

    void write(const Subcircuit& circuit);
    std::vector<std::string> resistor(const Line& line, const Subcircuit& circuit,
                                      const std::unordered_set<std::string>& names, Shorts& shorts);
    std::vector<std::string> device(const Line& line, const Subcircuit& circuit);
};

void CircuitWriter::write(const Subcircuit& circuit) {
    // subckt line
    std::vector<std::string> header{".subckt", circuit.name};
    header.insert(header.end(), circuit.header.begin(), circuit.header.end());
    append(text, header);

    // element names
    std::unordered_set<std::string> names;
    for (const auto& line : circuit.body) names.insert(lower(line.tokens.front()));
    Shorts shorts;

    // body lines
    for (const auto& line : circuit.body) {
        auto kind = std::tolower(static_cast<unsigned char>(line.tokens.front().front()));
        if (kind == 'r')
            append(text, resistor(line, circuit, names, shorts));
        else if (kind == 'm' || kind == 'n')
            append(text, device(line, circuit));
        else
            append(text, line.tokens);
    }
    text += ".ends\n";
}

std::vector<std::string> CircuitWriter::resistor(const Line& line, const Subcircuit& circuit,
                                                 const std::unordered_set<std::string>& names, Shorts& shorts) {
    // resistor value
    const auto& tokens = line.tokens;
    if (tokens.size() < 4)
        throw Error(fmt::format("{}:{}: resistor {} of {} has no value", file.string(), line.number,
                                tokens.front(), circuit.name));
    auto value = spice_value(tokens[3]);
    if (!value)
        throw Error(fmt::format("{}:{}: resistor {} of {} has the value '{}', which is not a number",
                                file.string(), line.number, tokens.front(), circuit.name, tokens[3]));
    if (*value >= short_resistance) return tokens;

    // The extractor's 10 uohm links put 1e5 S between two nodes. Near the supply the last bit of a voltage across
    // one is more current than ngspice's abstol, and Newton fails. Each link becomes a zero-volt source instead,
    // the same short with a well-scaled row.
    auto source = "V" + tokens.front();
    if (names.count(lower(source)))
        throw Error(fmt::format("{}:{}: resistor {} of {} would become {}, which {} already holds",
                                file.string(), line.number, tokens.front(), circuit.name, source,
                                circuit.name));
    if (!shorts.join(tokens[1], tokens[2]))
        throw Error(fmt::format("{}:{}: resistor {} of {} closes a loop of resistors below {} ohm "
                                "between {} and {}", file.string(), line.number, tokens.front(),
                                circuit.name, short_resistance, tokens[1], tokens[2]));
    return {source, tokens[1], tokens[2], "0"};
}

// ngspice binds OSDI models only to N instances. BSIM-CMG takes nfin and refuses W.
std::vector<std::string> CircuitWriter::device(const Line& line, const Subcircuit& circuit) {
    auto tokens = line.tokens;
    if (std::tolower(static_cast<unsigned char>(tokens.front().front())) == 'm') tokens.front().insert(0, "N");
    tokens.erase(std::remove_if(tokens.begin() + 1, tokens.end(),
                                [](const std::string& token) { return starts_with(lower(token), "w="); }),
                 tokens.end());

    // model flavour check
    auto model = lower(last_name(tokens));
    if (!ends_with(model, expected))
        throw Error(fmt::format("{}:{}: device {} of {} uses model '{}', but cell {} needs *{}", file.string(),
                                line.number, line.tokens.front(), circuit.name, model, cell, expected));
    return tokens;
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

    // ports up to the parameters
    CellNetlist result;
    result.name = found->second.name;
    for (const auto& token : found->second.header) {
        if (is_parameter(token) || lower(token) == "params:") break;
        result.ports.push_back(token);
    }

    // cell and its callees
    CircuitWriter writer{file, cell, expected, result.text};
    for (const auto* circuit : call_order(table, found->first, file)) writer.write(*circuit);
    return result;
}

}  // namespace haloop::kit
