#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/deck.hpp"

namespace haloop::spice {

// the OSDI library of a batch is hashed once, not once per deck
std::string deck_key(const Deck& deck, const std::string& spiceinit, const std::string& version,
                     std::map<std::filesystem::path, std::string>& digests);

std::filesystem::path entry_path(const std::filesystem::path& cache, const std::string& key);

// written under a temporary name and renamed, so an interrupted write leaves no entry
void store(const std::filesystem::path& cache, const std::string& key, const std::vector<std::string>& lines);

std::optional<std::string> read_text(const std::filesystem::path& path);

// an exclusive lock on one key in the cache's locks folder, held while its deck runs, so that another process
// that needs the same deck waits for the entry instead of running it too; the constructor blocks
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
