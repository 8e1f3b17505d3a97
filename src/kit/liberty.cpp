#include "kit/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <regex>
#include <set>
#include <string_view>

#include <fmt/format.h>
#include <zlib.h>

#include "error.hpp"
#include "text.hpp"
#include "kit/netlist.hpp"

namespace haloop::kit {

namespace {

using text::lower;
using text::upper;

std::string read_file(const std::filesystem::path& file) {
    // gzread passes a plain file through unchanged, so one reader serves .lib and .lib.gz.
    gzFile stream = gzopen(file.string().c_str(), "rb");
    if (!stream) throw Error(fmt::format("cannot read Liberty {}", file.string()));
    gzbuffer(stream, 1 << 18);

    // read in 1 MiB chunks
    std::string text;
    std::vector<char> chunk(1 << 20);
    while (true) {
        int count = gzread(stream, chunk.data(), static_cast<unsigned>(chunk.size()));
        if (count < 0) {
            int code = 0;
            std::string message = gzerror(stream, &code);
            gzclose(stream);
            throw Error(fmt::format("cannot read Liberty {}: {}", file.string(), message));
        }
        if (count == 0) break;
        text.append(chunk.data(), static_cast<std::size_t>(count));
    }
    gzclose(stream);
    return text;
}

// group parser

enum class Kind { word, string, open, close, begin, end, colon, semicolon, comma, eof };

struct Token {
    Kind kind = Kind::eof;
    std::string_view text;
    int line = 0;
    bool newline = false;  // a line break lies between this token and the one before
};

struct Attribute {
    std::string_view name;
    std::vector<std::string_view> values;
    int line = 0;
};

struct Group {
    std::string_view type;
    std::vector<std::string_view> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(std::string_view name) const {
        for (const auto& entry : attributes)
            if (entry.name == name) return &entry;
        return nullptr;
    }
};

std::string describe(const Token& token) {
    switch (token.kind) {
        case Kind::eof: return "end of file";
        case Kind::string: return fmt::format("\"{}\"", token.text);
        default: return fmt::format("'{}'", token.text);
    }
}

class Parser {
public:
    Parser(const std::string& text, const std::filesystem::path& file, const std::set<std::string>& cells)
        : text_(text), file_(file), cells_(cells) {}

    Group parse() {
        Group root;
        while (peek().kind != Kind::eof) {
            if (peek().kind == Kind::end) fail(peek().line, "'}' closes no group");
            statement(&root);
        }
        return root;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", file_.string(), line, message));
    }

    // blanks, comments and continuations
    void skip(bool& newline) {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                newline = true;
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\') {
                auto after = position_ + 1;
                while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
                    ++after;
                if (after < text_.size() && text_[after] != '\n') return;
                position_ = after;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int start = line_;
                auto close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) fail(start, "comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + static_cast<std::ptrdiff_t>(position_),
                                                     text_.begin() + static_cast<std::ptrdiff_t>(close), '\n'));
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    Token lex() {
        Token token;
        skip(token.newline);
        token.line = line_;
        if (position_ >= text_.size()) return token;

        char c = text_[position_];
        if (auto kind = punctuation(c)) {
            token.kind = *kind;
            token.text = std::string_view(text_).substr(position_++, 1);
            return token;
        }
        if (c == '"') return lex_string(token);
        return lex_word(token);
    }

    static std::optional<Kind> punctuation(char c) {
        switch (c) {
            case '(': return Kind::open;
            case ')': return Kind::close;
            case '{': return Kind::begin;
            case '}': return Kind::end;
            case ':': return Kind::colon;
            case ';': return Kind::semicolon;
            case ',': return Kind::comma;
            default: return std::nullopt;
        }
    }

    Token lex_string(Token token) {
        auto start = ++position_;
        while (position_ < text_.size() && text_[position_] != '"') {
            if (text_[position_] == '\\') ++position_;
            if (position_ < text_.size() && text_[position_] == '\n') ++line_;
            ++position_;
        }
        if (position_ >= text_.size()) fail(token.line, "string is not closed");
        token.kind = Kind::string;
        token.text = std::string_view(text_).substr(start, position_ - start);
        ++position_;
        return token;
    }

    // A colon inside brackets belongs to a bus range (A[3:0]) and does not end the word.
    Token lex_word(Token token) {
        auto start = position_;
        int depth = 0;
        while (position_ < text_.size()) {
            char d = text_[position_];
            if (d == '[') ++depth;
            if (d == ']') --depth;
            if (std::isspace(static_cast<unsigned char>(d)) || d == '(' || d == ')' || d == '{' || d == '}' ||
                d == ';' || d == ',' || d == '"' || (d == ':' && depth <= 0))
                break;
            if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') break;
            ++position_;
        }
        token.kind = Kind::word;
        token.text = std::string_view(text_).substr(start, position_ - start);
        return token;
    }

    const Token& peek() {
        if (!ahead_) {
            lookahead_ = lex();
            ahead_ = true;
        }
        return lookahead_;
    }

    Token next() {
        peek();
        ahead_ = false;
        return lookahead_;
    }

    // A null parent stands for a cell that is not wanted. Its text is checked but not kept.
    void statement(Group* parent) {
        auto name = next();
        if (name.kind != Kind::word) fail(name.line, fmt::format("expected a name, found {}", describe(name)));

        // simple attribute
        auto separator = next();
        if (separator.kind == Kind::colon) {
            simple_attribute(name, parent);
            return;
        }
        if (separator.kind != Kind::open)
            fail(separator.line, fmt::format("expected ':' or '(' after {}, found {}", name.text, describe(separator)));

        // complex attribute or group
        auto arguments = argument_list(name);
        if (peek().kind != Kind::begin) {
            complex_attribute(name, std::move(arguments), parent);
            return;
        }
        next();
        group_body(name, std::move(arguments), parent);
    }

    void simple_attribute(const Token& name, Group* parent) {
        Attribute attribute{name.text, {}, name.line};
        while ((peek().kind == Kind::word || peek().kind == Kind::string) &&
               (attribute.values.empty() || !peek().newline))
            attribute.values.push_back(next().text);
        if (attribute.values.empty()) fail(name.line, fmt::format("attribute {} has no value", name.text));
        if (peek().kind == Kind::semicolon) next();
        if (parent) parent->attributes.push_back(std::move(attribute));
    }

    std::vector<std::string_view> argument_list(const Token& name) {
        std::vector<std::string_view> arguments;
        while (true) {
            auto token = next();
            if (token.kind == Kind::close) break;
            if (token.kind == Kind::comma) continue;
            if (token.kind == Kind::word || token.kind == Kind::string) {
                arguments.push_back(token.text);
                continue;
            }
            if (token.kind == Kind::eof) fail(name.line, fmt::format("'(' after {} is not closed", name.text));
            fail(token.line, fmt::format("unexpected {} in the arguments of {}", describe(token), name.text));
        }
        return arguments;
    }

    void complex_attribute(const Token& name, std::vector<std::string_view> arguments, Group* parent) {
        if (peek().kind == Kind::semicolon) {
            next();
        } else if (!peek().newline && peek().kind != Kind::end && peek().kind != Kind::eof) {
            fail(peek().line, fmt::format("expected ';' after {} (...), found {}", name.text, describe(peek())));
        }
        if (parent) parent->attributes.push_back({name.text, std::move(arguments), name.line});
    }

    void group_body(const Token& name, std::vector<std::string_view> arguments, Group* parent) {
        Group group{name.text, std::move(arguments), {}, {}, name.line};
        bool keep = parent && !(group.type == "cell" && !group.names.empty() &&
                                !cells_.count(std::string(group.names.front())));
        while (peek().kind != Kind::end) {
            if (peek().kind == Kind::eof)
                fail(group.line, fmt::format("group {} ({}) is not closed", group.type,
                                             group.names.empty() ? "" : group.names.front()));
            statement(keep ? &group : nullptr);
        }
        next();
        if (keep) parent->groups.push_back(std::move(group));
    }

    const std::string& text_;
    const std::filesystem::path& file_;
    const std::set<std::string>& cells_;
    std::size_t position_ = 0;
    int line_ = 1;
    Token lookahead_;
    bool ahead_ = false;
};

// attribute values

// drops backslash-newline continuations
std::string clean(std::string_view value) {
    if (value.find('\\') == std::string_view::npos) return std::string(value);
    std::string result;
    result.reserve(value.size());
    for (std::size_t i = 0; i < value.size(); ++i) {
        if (value[i] == '\\') {
            auto after = i + 1;
            while (after < value.size() && (value[after] == ' ' || value[after] == '\t' || value[after] == '\r'))
                ++after;
            if (after < value.size() && value[after] == '\n') {
                i = after;
                continue;
            }
        }
        result += value[i];
    }
    return result;
}

std::string_view trim(std::string_view text) {
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.front()))) text.remove_prefix(1);
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.remove_suffix(1);
    return text;
}

bool to_number(std::string_view text, double& value) {
    text = trim(text);
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty()) return false;
    auto [end, code] = std::from_chars(text.data(), text.data() + text.size(), value);
    return code == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

struct Context {
    const std::filesystem::path& file;
    std::string where;

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}{}", file.string(), line, where.empty() ? "" : where + ": ", message));
    }
};

double number(const Attribute& attribute, const Context& context) {
    double value = 0;
    if (attribute.values.size() != 1 || !to_number(clean(attribute.values.front()), value))
        context.fail(attribute.line, fmt::format("{} is not a number", attribute.name));
    return value;
}

std::vector<double> numbers(std::string_view list, const Attribute& attribute, const Context& context) {
    std::vector<double> result;
    auto text = clean(list);
    std::string_view rest(text);
    while (true) {
        auto comma = rest.find(',');
        auto piece = trim(rest.substr(0, comma));
        double value = 0;
        if (!to_number(piece, value))
            context.fail(attribute.line, fmt::format("'{}' in {} is not a number", piece, attribute.name));
        result.push_back(value);
        if (comma == std::string_view::npos) break;
        rest.remove_prefix(comma + 1);
    }
    return result;
}

std::string word(const Group& group, std::string_view name) {
    auto* attribute = group.attribute(name);
    if (!attribute || attribute->values.empty()) return {};
    std::string result = clean(attribute->values.front());
    for (std::size_t i = 1; i < attribute->values.size(); ++i) result += " " + clean(attribute->values[i]);
    return result;
}

// header fields

double scale(std::string unit, const std::vector<std::pair<std::string, double>>& units) {
    unit = lower(trim(unit));
    for (const auto& [name, factor] : units)
        if (unit == name) return factor;
    return 0;
}

double time_unit(const Group& library, const Context& context) {
    auto* attribute = library.attribute("time_unit");
    if (!attribute || attribute->values.empty()) context.fail(library.line, "header field time_unit is missing");
    auto text = clean(attribute->values.front());
    auto split = text.find_first_not_of("0123456789.+-eE");
    double value = 0;
    double factor = 0;
    if (split != std::string::npos && to_number(std::string_view(text).substr(0, split), value))
        factor = scale(text.substr(split), {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12},
                                            {"fs", 1e-15}});
    if (factor == 0) context.fail(attribute->line, fmt::format("time_unit '{}' is not understood", text));
    return value * factor;
}

double capacitance_unit(const Group& library, const Context& context) {
    auto* attribute = library.attribute("capacitive_load_unit");
    if (!attribute) context.fail(library.line, "header field capacitive_load_unit is missing");
    double value = 0;
    double factor = 0;
    if (attribute->values.size() == 2 && to_number(clean(attribute->values[0]), value))
        factor = scale(clean(attribute->values[1]), {{"f", 1}, {"mf", 1e-3}, {"uf", 1e-6}, {"nf", 1e-9},
                                                      {"pf", 1e-12}, {"ff", 1e-15}});
    if (factor == 0) context.fail(attribute->line, "capacitive_load_unit is not understood");
    return value * factor;
}

Header read_header(const Group& library, const Context& context) {
    auto field = [&](std::string_view name) {
        auto* attribute = library.attribute(name);
        if (!attribute) context.fail(library.line, fmt::format("header field {} is missing", name));
        return number(*attribute, context);
    };

    Header header;
    header.library = library.names.empty() ? "" : clean(library.names.front());
    header.nom_voltage = field("nom_voltage");
    header.nom_temperature = field("nom_temperature");
    header.time_unit = time_unit(library, context);
    header.capacitance_unit = capacitance_unit(library, context);
    header.input_threshold_rise = field("input_threshold_pct_rise");
    header.input_threshold_fall = field("input_threshold_pct_fall");
    header.output_threshold_rise = field("output_threshold_pct_rise");
    header.output_threshold_fall = field("output_threshold_pct_fall");
    header.slew_lower_rise = field("slew_lower_threshold_pct_rise");
    header.slew_lower_fall = field("slew_lower_threshold_pct_fall");
    header.slew_upper_rise = field("slew_upper_threshold_pct_rise");
    header.slew_upper_fall = field("slew_upper_threshold_pct_fall");

    // slew derate defaults to 1
    if (library.attribute("slew_derate_from_library")) header.slew_derate = field("slew_derate_from_library");
    return header;
}

// lookup tables

struct Template {
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
};

bool is_load(const std::string& variable) {
    return variable == "total_output_net_capacitance" || variable == "related_out_total_output_net_capacitance";
}

std::map<std::string, Template> read_templates(const Group& library, const Context& context) {
    std::map<std::string, Template> result;
    for (const auto& group : library.groups) {
        if (group.type != "lu_table_template" || group.names.empty()) continue;
        Template entry;
        entry.variable_1 = word(group, "variable_1");
        entry.variable_2 = word(group, "variable_2");
        if (auto* index = group.attribute("index_1"); index && !index->values.empty())
            entry.index_1 = numbers(index->values.front(), *index, context);
        if (auto* index = group.attribute("index_2"); index && !index->values.empty())
            entry.index_2 = numbers(index->values.front(), *index, context);
        result[clean(group.names.front())] = std::move(entry);
    }
    return result;
}

void check_index(const std::vector<double>& index, const Group& group, const Context& context) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1])) context.fail(group.line, fmt::format("{} index does not rise", group.type));
}

Template table_template(const Group& group, const std::map<std::string, Template>& templates,
                        const Context& context) {
    if (group.names.empty()) return {};
    auto name = clean(group.names.front());
    auto found = templates.find(name);
    if (found != templates.end()) return found->second;
    if (name != "scalar")
        context.fail(group.line, fmt::format("{} uses template {}, which is not defined", group.type, name));
    return {};
}

void check_shape(const Table& table, const Group& group, const Attribute& values, const Context& context) {
    std::size_t rows = std::max<std::size_t>(1, table.index_1.size());
    std::size_t columns = std::max<std::size_t>(1, table.index_2.size());
    if (table.values.size() != rows)
        context.fail(values.line, fmt::format("{} has {} rows of values for {} index_1 points", group.type,
                                              table.values.size(), rows));
    for (const auto& row : table.values)
        if (row.size() != columns)
            context.fail(values.line, fmt::format("{} has a row of {} values for {} index_2 points", group.type,
                                                  row.size(), columns));
    check_index(table.index_1, group, context);
    check_index(table.index_2, group, context);
}

void turn(Table& table) {
    std::size_t rows = table.values.size();
    std::size_t columns = table.values.front().size();
    std::vector<std::vector<double>> turned(columns, std::vector<double>(rows));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j) turned[j][i] = table.values[i][j];
    table.values = std::move(turned);
    std::swap(table.index_1, table.index_2);
}

Table read_table(const Group& group, const std::map<std::string, Template>& templates, const Context& context) {
    Template shape = table_template(group, templates, context);

    // index axes
    Table table;
    table.index_1 = shape.index_1;
    table.index_2 = shape.index_2;
    if (auto* index = group.attribute("index_1"); index && !index->values.empty())
        table.index_1 = numbers(index->values.front(), *index, context);
    if (auto* index = group.attribute("index_2"); index && !index->values.empty())
        table.index_2 = numbers(index->values.front(), *index, context);

    // value rows
    auto* values = group.attribute("values");
    if (!values || values->values.empty()) context.fail(group.line, fmt::format("{} has no values", group.type));
    for (auto row : values->values) table.values.push_back(numbers(row, *values, context));

    // one-axis row as a column
    if (table.index_2.empty() && table.values.size() == 1 && table.index_1.size() > 1) {
        std::vector<std::vector<double>> column;
        for (double value : table.values.front()) column.push_back({value});
        table.values = std::move(column);
    }

    check_shape(table, group, *values, context);

    // load-first templates turned
    if (is_load(shape.variable_1)) turn(table);
    return table;
}

// cell groups

TimingArc read_timing(const Group& group, const std::map<std::string, Template>& templates,
                      const Context& context) {
    // arc attributes
    TimingArc arc;
    arc.related_pin = word(group, "related_pin");
    arc.timing_sense = word(group, "timing_sense");
    arc.timing_type = word(group, "timing_type");
    arc.when = word(group, "when");
    arc.sdf_cond = word(group, "sdf_cond");

    // delay and transition tables
    for (const auto& table : group.groups) {
        if (table.type == "cell_rise") arc.cell_rise = read_table(table, templates, context);
        if (table.type == "cell_fall") arc.cell_fall = read_table(table, templates, context);
        if (table.type == "rise_transition") arc.rise_transition = read_table(table, templates, context);
        if (table.type == "fall_transition") arc.fall_transition = read_table(table, templates, context);
    }
    return arc;
}

Cell read_cell_group(const Group& group, const std::map<std::string, Template>& templates,
                     const std::filesystem::path& file) {
    // name and area
    Cell cell;
    cell.name = clean(group.names.front());
    if (auto* attribute = group.attribute("area"))
        cell.area = number(*attribute, Context{file, fmt::format("cell {}", cell.name)});

    // power and signal pins
    for (const auto& member : group.groups) {
        if (member.type == "pg_pin" && !member.names.empty())
            cell.pg_pins.push_back({clean(member.names.front()), word(member, "pg_type"), word(member, "voltage_name")});
        if (member.type != "pin") continue;
        for (auto name : member.names) {
            Pin pin;
            pin.name = clean(name);
            Context context{file, fmt::format("cell {} pin {}", cell.name, pin.name)};
            pin.direction = word(member, "direction");
            pin.function = word(member, "function");
            pin.related_power_pin = word(member, "related_power_pin");
            pin.related_ground_pin = word(member, "related_ground_pin");
            cell.pin_order.push_back(pin.name);
            if (auto* attribute = member.attribute("capacitance")) pin.capacitance = number(*attribute, context);
            if (auto* attribute = member.attribute("max_capacitance"))
                pin.max_capacitance = number(*attribute, context);
            for (const auto& timing : member.groups)
                if (timing.type == "timing") pin.timing.push_back(read_timing(timing, templates, context));
            cell.pins[pin.name] = std::move(pin);
        }
    }
    return cell;
}

// finding the file

// cell (NAME) by text search
bool holds_cell(const std::string& text, const std::string& cell) {
    auto identifier = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
    auto space = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; };
    for (auto at = text.find(cell); at != std::string::npos; at = text.find(cell, at + 1)) {
        // closing bracket after the name
        auto after = at + cell.size();
        if (after < text.size() && text[after] == '"') ++after;
        while (after < text.size() && space(text[after])) ++after;
        if (after >= text.size() || text[after] != ')') continue;

        // cell ( before the name
        auto before = at;
        if (before > 0 && text[before - 1] == '"') --before;
        while (before > 0 && space(text[before - 1])) --before;
        if (before == 0 || text[before - 1] != '(') continue;
        --before;
        while (before > 0 && space(text[before - 1])) --before;
        if (before < 4 || text.compare(before - 4, 4, "cell") != 0) continue;
        if (before > 4 && identifier(text[before - 5])) continue;
        return true;
    }
    return false;
}

std::string join(const std::vector<std::filesystem::path>& files) {
    std::string result;
    for (const auto& file : files) result += (result.empty() ? "" : ", ") + file.string();
    return result;
}

struct Dated {
    std::string date;
    std::filesystem::path file;
};

// dated files by group
std::map<std::string, std::vector<Dated>> dated_groups(const std::filesystem::path& folder,
                                                       const std::string& threshold, const std::string& corner) {
    std::map<std::string, std::vector<Dated>> groups;
    static const std::regex pattern(R"(asap7sc7p5t_([A-Za-z0-9]+)_(RVT|LVT|SLVT|SRAM)_(TT|FF|SS)_nldm_([0-9]+)\.lib(\.gz)?)");
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        std::smatch match;
        auto name = entry.path().filename().string();
        if (!std::regex_match(name, match, pattern)) continue;
        if (match[2] != threshold || match[3] != corner) continue;
        groups[match[1]].push_back({match[4], entry.path()});
    }
    return groups;
}

// newest file of each group
std::vector<std::filesystem::path> newest_dates(
    std::map<std::string, std::vector<Dated>>& groups,
    std::map<std::filesystem::path, std::vector<std::filesystem::path>>& older) {
    std::vector<std::filesystem::path> newest;
    for (auto& [group, files] : groups) {
        // Dates are digit strings, so a longer one is the later.
        std::sort(files.begin(), files.end(), [](const Dated& a, const Dated& b) {
            if (a.date.size() != b.date.size()) return a.date.size() > b.date.size();
            return a.date != b.date ? a.date > b.date : a.file < b.file;
        });
        if (files.size() > 1 && files[0].date == files[1].date)
            throw Error(fmt::format("two Liberty files of group {} have the same date: {}, {}", group,
                                    files[0].file.string(), files[1].file.string()));
        newest.push_back(files.front().file);
        for (std::size_t i = 1; i < files.size(); ++i) older[files.front().file].push_back(files[i].file);
    }
    return newest;
}

}  // namespace

double Table::at(double x1, double x2) const {
    if (values.empty() || values.front().empty()) throw Error("lookup in an empty table");

    // interval and fraction per axis
    auto locate = [](const std::vector<double>& axis, std::size_t count, double x) {
        if (axis.size() != count || count < 2) return std::pair<std::size_t, double>{0, 0.0};
        auto upper = std::upper_bound(axis.begin() + 1, axis.end() - 1, x);
        auto i = static_cast<std::size_t>(upper - axis.begin()) - 1;
        return std::pair<std::size_t, double>{i, (x - axis[i]) / (axis[i + 1] - axis[i])};
    };
    auto [i, t1] = locate(index_1, values.size(), x1);
    auto [j, t2] = locate(index_2, values.front().size(), x2);
    auto i1 = std::min(i + 1, values.size() - 1);
    auto j1 = std::min(j + 1, values.front().size() - 1);

    // bilinear blend
    return (1 - t1) * (1 - t2) * values[i][j] + (1 - t1) * t2 * values[i][j1] + t1 * (1 - t2) * values[i1][j] +
           t1 * t2 * values[i1][j1];
}

Library read_liberty(const std::filesystem::path& file, const std::vector<std::string>& cells) {
    auto text = read_file(file);
    std::set<std::string> wanted(cells.begin(), cells.end());
    auto root = Parser(text, file, wanted).parse();

    // library group
    auto library = std::find_if(root.groups.begin(), root.groups.end(),
                                [](const Group& group) { return group.type == "library"; });
    if (library == root.groups.end()) throw Error(fmt::format("{}: no library group", file.string()));

    // header and templates
    Library result;
    result.file = file;
    Context context{file, {}};
    result.header = read_header(*library, context);
    auto templates = read_templates(*library, context);

    // wanted cells
    for (const auto& group : library->groups) {
        if (group.type != "cell" || group.names.empty()) continue;
        auto cell = read_cell_group(group, templates, file);
        result.cells[cell.name] = std::move(cell);
    }

    // missing cell check
    for (const auto& name : cells)
        if (!result.cells.count(name)) throw Error(fmt::format("cell {} is not in {}", name, file.string()));
    return result;
}

LibertyChoice find_liberty(const std::string& cell, const std::string& process,
                           const std::filesystem::path& folder) {
    // threshold and corner
    static const std::map<std::string, std::string> thresholds = {{"R", "RVT"}, {"L", "LVT"}, {"SL", "SLVT"}};
    auto threshold = thresholds.at(flavour(cell));
    auto corner = upper(process);
    if (corner != "TT" && corner != "FF" && corner != "SS")
        throw Error(fmt::format("process '{}' is not TT, FF or SS", process));

    // dated groups
    std::error_code code;
    if (!std::filesystem::is_directory(folder, code))
        throw Error(fmt::format("Liberty folder {} does not exist", folder.string()));
    auto groups = dated_groups(folder, threshold, corner);
    if (groups.empty())
        throw Error(fmt::format("no Liberty for {} {} in {}", threshold, corner, folder.string()));

    // newest file holding the cell
    std::map<std::filesystem::path, std::vector<std::filesystem::path>> older;
    auto newest = newest_dates(groups, older);
    std::vector<std::filesystem::path> holding;
    for (const auto& file : newest)
        if (holds_cell(read_file(file), cell)) holding.push_back(file);
    if (holding.empty()) throw Error(fmt::format("cell {} is in none of {}", cell, join(newest)));
    if (holding.size() > 1) throw Error(fmt::format("cell {} is in more than one Liberty: {}", cell, join(holding)));

    return {holding.front(), older[holding.front()]};
}

std::filesystem::path kit_liberty_folder() {
    const char* home = std::getenv("FLOW_HOME");
    if (!home || !*home) throw Error("FLOW_HOME is not set, so the kit's Liberty cannot be found");
    return std::filesystem::path(home) / "platforms" / "asap7" / "lib" / "NLDM";
}

}  // namespace haloop::kit
