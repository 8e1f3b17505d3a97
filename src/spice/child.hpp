#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace haloop::spice {

struct Exit {
    int error = 0;  // errno when the program could not be started
    int status = 0;
};

std::optional<std::string> find_program(const std::string& program);

// The child leads a process group of its own, so that a stop kills whatever it started too. A lock, where given,
// is inherited as descriptor 3 and keeps the run folder held while the child lives.
Exit run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
                 const std::filesystem::path& log, const std::vector<char*>& environment, int lock = -1);

// caught stop signal, else 0
int caught_stop_signal();

// While one lives, the stop signals end the children and not the process.
class PoolGuard {
public:
    PoolGuard();
    PoolGuard(const PoolGuard&) = delete;
    PoolGuard& operator=(const PoolGuard&) = delete;
    ~PoolGuard();
};

}  // namespace haloop::spice
