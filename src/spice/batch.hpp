#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/pool.hpp"

namespace haloop::spice {

// what every run shares
class Batch {
public:
    explicit Batch(const PoolSettings& settings);
    Batch(const Batch&) = delete;
    Batch& operator=(const Batch&) = delete;

    std::string key(const Deck& deck, std::map<std::filesystem::path, std::string>& digests) const;

    std::filesystem::path root;
    int point_limit = 0;
    std::filesystem::path osdi;
    std::filesystem::path version_log;
    std::string spiceinit;
    std::vector<std::string> variables;
    std::vector<char*> environment;  // points into variables
    std::string program;
    std::string version;
    std::string failure;  // why ngspice cannot be used, empty when it can

private:
    void set_environment();
    void find_ngspice(const PoolSettings& settings);
};

}  // namespace haloop::spice
