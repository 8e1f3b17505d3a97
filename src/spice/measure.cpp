#include "spice/measure.hpp"

#include <charconv>
#include <cmath>
#include <optional>
#include <sstream>

#include "error.hpp"
#include "text.hpp"

namespace haloop::spice {

namespace {

using text::trim;
using text::lower;
using text::starts_with;

std::vector<std::string> words(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) {
        result.push_back(word);
    }
    return result;
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        lines.push_back(line);
    }
    return lines;
}

// ngspice reports a failed measure in three forms, "Error: measure  s  trig(TARG) : ...", ".meas tran s ...
// failed!" and "measure 's'  failed". The name comes back in lower case.
std::optional<std::string> failed_measure(const std::string& line)
{
    const auto text = lower(trim(line));

    if (starts_with(text, "error:")) {
        const auto rest = words(text.substr(6));
        if (rest.size() >= 2 && rest[0] == "measure") {
            return rest[1];
        }
        return std::nullopt;
    }

    // failed card
    const auto parts = words(text);
    if (parts.empty()) {
        return std::nullopt;
    }
    const auto& card = parts.front();
    const bool meas_card = card == ".meas" || card == ".measure" || card == "meas" || card == "measure";
    if (meas_card && text.find("failed!") != std::string::npos) {
        return parts.size() >= 3 ? parts[2] : std::string();
    }

    // quoted name
    if (card == "measure" && text.find("failed") != std::string::npos) {
        const auto open = text.find('\'');
        const auto close = open == std::string::npos ? open : text.find('\'', open + 1);
        if (close != std::string::npos) {
            return text.substr(open + 1, close - open - 1);
        }
        return std::string();
    }
    return std::nullopt;
}

std::optional<double> read_number(std::string text)
{
    if (!text.empty() && text.front() == '+') {
        text.erase(0, 1);
        // from_chars takes a minus, which must not follow the plus.
        if (!text.empty() && text.front() == '-')
            return std::nullopt;
    }
    double value = 0;
    const auto end = text.data() + text.size();
    const auto result = std::from_chars(text.data(), end, value);
    if (result.ec != std::errc() || result.ptr != end || !std::isfinite(value)) {
        return std::nullopt;
    }
    return value;
}

std::string format(double value)
{
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, result.ptr);
}

struct Printed {
    std::string name;  // as the caller spells it
    double value = 0;
};

std::optional<Printed> printed_measure(const std::string& line, const std::map<std::string, std::string>& spelling)
{
    // failure line
    const auto failed = failed_measure(line);
    if (failed) {
        const auto name = spelling.find(*failed);
        if (name != spelling.end()) {
            throw Error("measure " + name->second + " failed: " + trim(line));
        }
        return std::nullopt;
    }

    // name before the equals
    const auto equals = line.find('=');
    if (equals == std::string::npos) {
        return std::nullopt;
    }
    const auto left = trim(line.substr(0, equals));
    if (left.empty() || left.find_first_of(" \t") != std::string::npos) {
        return std::nullopt;
    }
    const auto name = spelling.find(lower(left));
    if (name == spelling.end()) {
        return std::nullopt;
    }

    // value after it
    const auto right = words(line.substr(equals + 1));
    const auto value = right.empty() ? std::nullopt : read_number(right.front());
    if (!value) {
        throw Error("measure " + name->second + " has no valid value: " + trim(line));
    }
    return Printed{name->second, *value};
}

}  // namespace

std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected,
                                             std::vector<std::string>& lines)
{
    // ngspice prints measure names in lower case.
    std::map<std::string, std::string> spelling;
    for (const auto& name : expected) {
        spelling.emplace(lower(name), name);
    }

    // printed values
    std::map<std::string, double> values;
    lines.clear();
    for (const auto& line : split_lines(log)) {
        const auto printed = printed_measure(line, spelling);
        if (!printed) {
            continue;
        }
        const auto known = values.find(printed->name);
        if (known != values.end() && known->second != printed->value) {
            throw Error("measure " + printed->name + " printed twice with different values, " +
                        format(known->second) + " and " + format(printed->value));
        }
        values[printed->name] = printed->value;
        lines.push_back(line);
    }

    // missing measures
    std::string missing;
    for (const auto& [key, name] : spelling) {
        if (values.count(name) == 0) {
            missing += (missing.empty() ? "" : ", ") + name;
        }
    }
    if (!missing.empty()) {
        throw Error("measure missing from the log: " + missing);
    }
    return values;
}

std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& expected)
{
    std::vector<std::string> lines;
    return parse_measures(log, expected, lines);
}

std::vector<std::string> error_lines(const std::string& log)
{
    static const std::vector<std::string> prefixes = {"Error", "ERROR", "Fatal"};
    static const std::vector<std::string> markers = {
        "simulation(s) aborted",
        "Timestep too small",
        "Unable to open input file",
        "no such command",
        "is not a valid",
        "Undefined parameter",
        "Too few parameters for subcircuit",
        "Too many parameters for subcircuit",
    };

    std::vector<std::string> found;
    for (const auto& line : split_lines(log)) {
        // left to parse_measures
        if (failed_measure(line)) {
            continue;
        }

        // error prefixes and markers
        const auto text = trim(line);
        bool bad = lower(text).find("error:") != std::string::npos;
        for (const auto& prefix : prefixes) {
            bad = bad || starts_with(text, prefix);
        }
        for (const auto& marker : markers) {
            bad = bad || text.find(marker) != std::string::npos;
        }
        if (bad) {
            found.push_back(text);
        }
    }
    return found;
}

}  // namespace haloop::spice
