#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/deck.hpp"

namespace haloop::spice {

// Each loaded file's digest is kept in digests, so that a batch hashes its OSDI library once.
std::string deck_key(const Deck& deck, const std::string& spiceinit, const std::string& version,
                     std::map<std::filesystem::path, std::string>& digests);

// cache/ab/KEY.meas by key prefix
std::filesystem::path entry_path(const std::filesystem::path& cache, const std::string& key);

// Written under a temporary name and renamed, so that an interrupted write leaves no entry.
void store(const std::filesystem::path& cache, const std::string& key, const std::vector<std::string>& lines);

std::optional<std::string> read_text(const std::filesystem::path& path);

// An exclusive lock on one key in the cache's locks folder, held while its deck runs. Another process that needs
// the same deck waits for the entry instead of running it too. The constructor blocks.
class KeyLock {
public:
    KeyLock(const std::filesystem::path& cache, const std::string& key);
    KeyLock(const KeyLock&) = delete;
    KeyLock& operator=(const KeyLock&) = delete;
    ~KeyLock();

private:
    int descriptor = -1;
};

void write_text(const std::filesystem::path& path, const std::string& text);

}  // namespace haloop::spice
