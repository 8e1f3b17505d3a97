#include "spice/batch.hpp"

#include <algorithm>
#include <cstdint>
#include <cstring>
#include <sstream>
#include <system_error>

#include <unistd.h>

#include "error.hpp"
#include "spice/cache.hpp"
#include "spice/child.hpp"

extern char** environ;

namespace haloop::spice {

namespace fs = std::filesystem;

Batch::Batch(const PoolSettings& settings)
    : root(fs::absolute(settings.run_root)), point_limit(settings.point_limit)
{
    // run root and spiceinit
    fs::create_directories(root);
    version_log = root / "ngspice-version.log";
    spiceinit = "set num_threads=1\n";
    if (!settings.osdi.empty()) {
        osdi = fs::absolute(settings.osdi);
        spiceinit += "osdi " + osdi.string() + "\n";
    }

    set_environment();
    find_ngspice(settings);
}

// child environment
void Batch::set_environment()
{
    for (char** variable = environ; *variable != nullptr; ++variable) {
        const std::string text = *variable;
        if (text.rfind("OMP_NUM_THREADS=", 0) != 0 && text.rfind("SPICE_USERINIT_DIR=", 0) != 0) {
            variables.push_back(text);
        }
    }
    variables.push_back("OMP_NUM_THREADS=1");
    for (auto& variable : variables) {
        environment.push_back(variable.data());
    }
    environment.push_back(nullptr);
}

// ngspice and its version
void Batch::find_ngspice(const PoolSettings& settings)
{
    const auto see = ", see " + version_log.string();
    const auto found = find_program(settings.ngspice);
    if (!found) {
        const auto reason = "ngspice (" + settings.ngspice + ") not found";
        write_text(version_log, reason + "\n");
        failure = reason + see;
        return;
    }
    program = *found;

    // Two processes may start together, so each writes its own file and renames it.
    const auto own_log = root / ("ngspice-version.log." + std::to_string(getpid()) + "." +
                                 std::to_string(reinterpret_cast<std::uintptr_t>(this)));
    const auto exit = run_program({program, "-v"}, root, own_log, environment);
    const auto printed = read_text(own_log).value_or("");
    std::error_code ignored;
    fs::rename(own_log, version_log, ignored);
    if (exit.error != 0) {
        failure = "cannot start " + program + ": " + std::strerror(exit.error) + see;
        return;
    }

    // version line
    std::istringstream text(printed);
    for (std::string line; std::getline(text, line);) {
        if (line.find("ngspice") != std::string::npos) {
            version = line;
            break;
        }
    }
    if (version.empty()) {
        failure = program + " -v printed no version line" + see;
    }
}

// The key hashes the deck as it runs, so a cached run holds only for the bound it ran under.
std::string Batch::key(const Deck& deck, std::map<fs::path, std::string>& digests) const
{
    auto loaded = bounded_deck(deck, point_limit);
    if (!osdi.empty()) {
        loaded.loads.push_back(osdi);
    }
    return deck_key(loaded, spiceinit, version, digests);
}

std::string ngspice_version(const PoolSettings& settings)
{
    Batch batch(settings);
    if (!batch.failure.empty()) {
        throw Error(batch.failure);
    }
    return batch.version;
}

std::string version_text(const std::string& line)
{
    return line.substr(std::min(line.find_first_not_of("* "), line.size()));
}

}  // namespace haloop::spice
