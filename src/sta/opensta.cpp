#include "sta/opensta.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include <sys/wait.h>

#include <nlohmann/json.hpp>

#include "error.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "sta/views.hpp"
#include "text.hpp"

namespace haloop::sta {

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

const json& section(const json& report, const std::string& name)
{
    if (!report.contains(name)) {
        throw Error("the OpenSTA report has no " + name);
    }
    return report.at(name);
}

double number(const json& object, const std::string& name, const std::string& where)
{
    if (!object.is_object() || !object.contains(name)) {
        throw Error(where + " has no " + name);
    }
    const auto& value = object.at(name);
    if (!value.is_number() || !std::isfinite(value.get<double>())) {
        throw Error(where + " gives " + name + " as " + value.dump() + ", not a finite number");
    }
    return value.get<double>();
}

std::string word(const json& object, const std::string& name, const std::string& where)
{
    if (!object.is_object() || !object.contains(name) || !object.at(name).is_string()) {
        throw Error(where + " has no " + name);
    }
    return object.at(name).get<std::string>();
}

// Tcl word, specials escaped
std::string tcl_word(const std::string& text)
{
    std::string word;
    for (const char character : text) {
        if (std::string("\\{}[]$\";# \t\n").find(character) != std::string::npos) {
            word += '\\';
        }
        word += character;
    }
    return word.empty() ? "{}" : word;
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

json read_json(const std::string& text)
{
    if (text::trim(text).empty()) {
        throw Error("the OpenSTA report is empty");
    }
    json report;
    try {
        report = json::parse(text);
    } catch (const json::exception& error) {
        throw Error(std::string("the OpenSTA report is not valid JSON: ") + error.what());
    }
    if (!report.is_object()) {
        throw Error("the OpenSTA report is not a JSON object");
    }
    return report;
}

// one path per edge
std::vector<StaPath> read_paths(const json& paths)
{
    if (!paths.is_array()) {
        throw Error("the OpenSTA report's paths are not a list");
    }
    std::vector<StaPath> result;
    for (const auto& entry : paths) {
        const auto name = word(entry, "edge", "a path");
        if (name != "rise" && name != "fall") {
            throw Error("a path has the unknown edge " + name);
        }

        // figures in ps
        const auto where = "the " + name + " path";
        StaPath path;
        path.edge = bus::parse_edge(name);
        path.path = number(entry, "path_ps", where);
        path.stage = number(entry, "stage_ps", where);
        path.wire = number(entry, "wire_ps", where);
        path.far_slew = number(entry, "far_slew_ps", where);

        // second path of an edge
        for (const auto& other : result) {
            if (other.edge == path.edge) {
                throw Error("the OpenSTA report has two " + name + " paths");
            }
        }
        result.push_back(path);
    }
    return result;
}

// violations checked against counts
std::vector<Violation> read_violations(const json& report)
{
    const auto& violations = section(report, "violations");
    if (!violations.is_array()) {
        throw Error("the OpenSTA report's violations are not a list");
    }

    // listed violations
    std::vector<Violation> result;
    std::map<std::string, long> listed{{"max_capacitance", 0}, {"max_slew", 0}};
    for (const auto& entry : violations) {
        Violation violation;
        violation.check = word(entry, "check", "a violation");
        if (listed.count(violation.check) == 0) {
            throw Error("a violation has the unknown check \"" + violation.check + "\"");
        }
        violation.pin = word(entry, "pin", "a violation");
        const auto where = "the " + violation.check + " violation on " + violation.pin;
        violation.limit = number(entry, "limit", where);
        violation.value = number(entry, "value", where);
        ++listed[violation.check];
        result.push_back(violation);
    }

    // count check
    const auto& counts = section(report, "violation_counts");
    for (const auto& [check, count] : listed) {
        if (!counts.is_object() || !counts.contains(check) || !counts.at(check).is_number_integer()) {
            throw Error("the OpenSTA report has no " + check + " violation count");
        }
        const auto expected = counts.at(check).get<long>();
        if (expected != count) {
            throw Error("OpenSTA counts " + std::to_string(expected) + " " + check + " violations but lists " +
                        std::to_string(count));
        }
    }
    return result;
}

std::vector<std::string> warnings(const std::string& log)
{
    std::vector<std::string> found;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        if (text::starts_with(line, "Warning") || text::starts_with(line, "Error")) {
            found.push_back(line);
        }
    }
    return found;
}

// Tcl variables, then tcl/sta.tcl
void write_script(const StaRun& run, const fs::path& folder, const fs::path& report)
{
    std::string libraries;
    for (const auto& file : run.liberty) {
        libraries += " " + tcl_word(fs::absolute(file).string());
    }

    // file and name variables
    std::string text;
    text += "set liberty_files [list" + libraries + "]\n";
    text += "set verilog_file " + tcl_word(fs::absolute(run.verilog).string()) + "\n";
    text += "set spef_file " + tcl_word(fs::absolute(run.spef).string()) + "\n";
    text += "set sdc_file " + tcl_word(fs::absolute(run.sdc).string()) + "\n";
    text += "set top_module " + tcl_word(top_module) + "\n";
    text += "set victim_net " + tcl_word(run.victim) + "\n";
    text += "set driver_pin " + tcl_word(run.driver_pin) + "\n";
    text += "set receiver_pin " + tcl_word(run.receiver_pin) + "\n";
    text += "set input_port " + tcl_word(run.input_port) + "\n";
    text += "set output_port " + tcl_word(run.output_port) + "\n";
    text += "set report_file " + tcl_word(fs::absolute(report).string()) + "\n";
    text += "source " + tcl_word(spice::source_file("tcl/sta.tcl").string()) + "\n";

    // script file
    std::ofstream file(folder / "run.tcl", std::ios::binary | std::ios::trunc);
    file << text;
    file.close();
    if (!file) {
        throw Error("cannot write " + (folder / "run.tcl").string());
    }
}

// first error line on failure
void check_exit(int status, const fs::path& log, const std::string& see)
{
    if (WIFSIGNALED(status)) {
        throw Error("OpenSTA was killed by signal " + std::to_string(WTERMSIG(status)) + see);
    }
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string first;
        std::istringstream lines(read_text(log));
        for (std::string line; std::getline(lines, line) && first.empty();) {
            if (text::starts_with(line, "Error")) {
                first = " (" + text::trim(line) + ")";
            }
        }
        throw Error("OpenSTA exited with status " + std::to_string(WEXITSTATUS(status)) + first + see);
    }
}

}  // namespace

const StaPath& StaReport::path(bus::Wave edge) const
{
    for (const auto& candidate : paths) {
        if (candidate.edge == edge) {
            return candidate;
        }
    }
    throw Error("the OpenSTA report has no " + bus::wave_name(edge) + " path");
}

StaReport parse_report(const std::string& text, const std::string& log)
{
    const json report = read_json(text);
    StaReport result;
    result.paths = read_paths(section(report, "paths"));

    // both edges required
    for (const auto edge : {bus::Wave::rise, bus::Wave::fall}) {
        result.path(edge);
    }
    result.violations = read_violations(report);
    result.victim_wire_capacitance = number(report, "victim_wire_capacitance_ff", "the OpenSTA report");
    result.warnings = warnings(log);
    return result;
}

StaReport run_opensta(const StaRun& run, const fs::path& folder, const std::string& program)
{
    // script written
    fs::create_directories(folder);
    const auto log = folder / "sta.log";
    const auto report = folder / "report.json";
    fs::remove(report);
    write_script(run, folder, report);

    // OpenSTA run
    const auto status = spice::run_tool({program, "-no_init", "-exit", "run.tcl"}, folder, log);
    const auto see = ", see " + log.string();
    check_exit(status, log, see);
    if (!fs::exists(report)) {
        throw Error("OpenSTA wrote no report " + report.string() + see);
    }

    // report parsed
    try {
        return parse_report(read_text(report), read_text(log));
    } catch (const Error& error) {
        throw Error(error.what() + see);
    }
}

}  // namespace haloop::sta
