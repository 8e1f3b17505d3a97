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

// the absolute path of a runnable program, looked up on PATH unless the name holds a slash
std::optional<std::string> find_program(const std::string& program);

// runs a program in folder with its output in log. The child leads a process group of its own, so that a stop
// kills whatever it started too. A lock, where given, is inherited as descriptor 3 and keeps the run folder held
// while the child lives
Exit run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
                 const std::filesystem::path& log, const std::vector<char*>& environment, int lock = -1);

// SIGTERM or SIGINT once caught, else 0
int caught_stop_signal();

// while one lives, the stop signals end the children and not the process
class PoolGuard {
public:
    PoolGuard();
    PoolGuard(const PoolGuard&) = delete;
    PoolGuard& operator=(const PoolGuard&) = delete;
    ~PoolGuard();
};

}  // namespace haloop::spice
