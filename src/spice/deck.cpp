#include "spice/deck.hpp"

#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"
#include "text.hpp"

namespace haloop::spice {

namespace {

using text::trim;
using text::lower;

std::string join(const std::set<std::string>& names)
{
    std::string text;
    for (const auto& name : names) {
        text += (text.empty() ? "" : ", ") + name;
    }
    return text;
}

void check_fields(const std::map<std::string, std::string>& fields, const std::set<std::string>& used,
                  const std::set<std::string>& unfilled)
{
    if (!unfilled.empty()) {
        throw Error("template fields without a value: " + join(unfilled));
    }

    // unused values
    std::set<std::string> unused;
    for (const auto& [key, value] : fields) {
        if (used.count(key) == 0) {
            unused.insert(key);
        }
    }
    if (!unused.empty()) {
        throw Error("values not used by the template: " + join(unused));
    }
}

}  // namespace

std::string number(double value, int digits)
{
    if (digits < 1 || digits > 17) {
        throw Error("number: digits must be 1 to 17, not " + std::to_string(digits));
    }
    if (!std::isfinite(value)) {
        throw Error("number: a deck value must be finite");
    }

    // negative zero as 0
    if (value == 0) {
        value = 0;
    }

    // to_chars ignores the locale
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, digits);
    if (result.ec != std::errc()) {
        throw Error("number: cannot format value");
    }
    return std::string(buffer, result.ptr);
}

std::string fill(const std::string& text, const std::map<std::string, std::string>& fields)
{
    std::string filled;
    std::set<std::string> used;
    std::set<std::string> unfilled;

    // field names
    std::size_t position = 0;
    while (true) {
        const auto open = text.find("{{", position);
        if (open == std::string::npos) {
            filled.append(text, position, std::string::npos);
            break;
        }
        const auto close = text.find("}}", open + 2);
        if (close == std::string::npos) {
            throw Error("template field at offset " + std::to_string(open) + " has no closing }}");
        }
        const auto key = trim(text.substr(open + 2, close - open - 2));
        if (key.empty()) {
            throw Error("template field at offset " + std::to_string(open) + " has no name");
        }

        // field value
        filled.append(text, position, open - position);
        const auto field = fields.find(key);
        if (field == fields.end()) {
            unfilled.insert(key);
        } else {
            filled += field->second;
            used.insert(key);
        }
        position = close + 2;
    }

    check_fields(fields, used, unfilled);
    return filled;
}

void check_template(const std::string& text, const std::string& name)
{
    std::istringstream stream(text);
    std::string line;
    std::getline(stream, line);

    // ngspice takes the first line as the title whatever it holds, so a card there is lost.
    const auto title = trim(line);
    if (title.empty()) {
        throw Error("template " + name + " must start with a title line, not an empty line");
    }
    if (title.front() == '.') {
        throw Error("template " + name + " must start with a title line, not the card " + title);
    }

    // A run in a .control block would simulate the circuit a second time in batch mode.
    int line_number = 1;
    while (std::getline(stream, line)) {
        ++line_number;
        const auto card = lower(trim(line));
        if (card.rfind(".control", 0) == 0 || card.rfind(".endc", 0) == 0) {
            throw Error("template " + name + " line " + std::to_string(line_number) + ": a .control block is not allowed");
        }
    }
}

std::filesystem::path source_file(const std::string& relative)
{
    return std::filesystem::path(HALOOP_SOURCE_DIR) / relative;
}

std::string read_template(const std::string& name)
{
    if (name.empty() || name.find("..") != std::string::npos || name.front() == '/') {
        throw Error("template name " + name + " must be a file under templates/");
    }

    // template text
    const auto path = std::filesystem::path(HALOOP_SOURCE_DIR) / "templates" / name;
    std::ifstream file(path, std::ios::binary);
    if (!file) {
        throw Error("cannot read template " + path.string());
    }
    std::ostringstream text;
    text << file.rdbuf();

    check_template(text.str(), name);
    return text.str();
}

}  // namespace haloop::spice
