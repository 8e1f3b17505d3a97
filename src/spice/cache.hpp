#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/deck.hpp"

namespace haloop::spice {

// the cache key of a deck. Each loaded file's digest is kept in digests, so a batch hashes its OSDI library once
std::string deck_key(const Deck& deck, const std::string& spiceinit, const std::string& version,
                     std::map<std::filesystem::path, std::string>& digests);

// cache/ab/KEY.meas, where ab are the key's first two digits
std::filesystem::path entry_path(const std::filesystem::path& cache, const std::string& key);

// written under a temporary name and renamed, so an interrupted write leaves no entry
void store(const std::filesystem::path& cache, const std::string& key, const std::vector<std::string>& lines);

// the whole file, or none where it can't be opened
std::optional<std::string> read_text(const std::filesystem::path& path);

// an exclusive lock on one key in the cache's locks folder, held while its deck runs. Another process that needs
// the same deck waits for the entry instead of running it too. The constructor blocks
class KeyLock {
public:
    KeyLock(const std::filesystem::path& cache, const std::string& key);
    KeyLock(const KeyLock&) = delete;
    KeyLock& operator=(const KeyLock&) = delete;
    ~KeyLock();

private:
    int descriptor = -1;
};

// replaces the file's contents and throws where the write fails
void write_text(const std::filesystem::path& path, const std::string& text);

}  // namespace haloop::spice
