#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/deck.hpp"

namespace haloop::spice {

struct Result {
    std::string name;
    bool ok = false;
    bool cached = false;
    std::string reason;  // why a run failed
    std::filesystem::path log;
    std::string key;     // SHA-256 cache key
    std::map<std::string, double> measures;
};

struct PoolSettings {
    int jobs = 2;
    std::filesystem::path run_root = "build/runs";  // worker K runs in run_root/wK
    std::filesystem::path cache = "build/cache";
    std::string ngspice = "ngspice";
    std::filesystem::path osdi;                      // loaded by each run folder's .spiceinit
    bool progress = true;
};

// runs every deck, at most jobs at a time, and returns the results in deck order;
// a failed run is reported, never cached and never given a value
std::vector<Result> run_all(const std::vector<Deck>& decks, const PoolSettings& settings);

// how many of the decks run_all would take from the cache; none when ngspice cannot be run
std::size_t cached_count(const std::vector<Deck>& decks, const PoolSettings& settings);

// cache key of a deck: SHA-256 over its text, the bytes of each loaded file,
// the .spiceinit text and ngspice's version line
std::string cache_key(const Deck& deck, const std::string& spiceinit, const std::string& version);

}  // namespace haloop::spice
