#include "spice/pool.hpp"

#include <cerrno>
#include <cstring>
#include <string>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "error.hpp"

namespace haloop::spice {

namespace {

namespace fs = std::filesystem;

// a count of run folders
constexpr int run_folder_limit = 256;

}  // namespace

HeldFolder::HeldFolder(const fs::path& root)
{
    for (int index = 0; index < run_folder_limit; ++index) {
        // lock file of the folder
        const auto candidate = root / ("w" + std::to_string(index));
        fs::create_directories(candidate);
        const auto lock_path = candidate / "lock";
        const int file = open(lock_path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (file < 0) {
            throw Error("cannot open " + lock_path.string() + ": " + std::strerror(errno));
        }

        // first free folder
        if (flock(file, LOCK_EX | LOCK_NB) == 0) {
            descriptor = file;
            path = candidate;
            return;
        }
        const int error = errno;
        close(file);
        if (error != EWOULDBLOCK && error != EINTR) {
            throw Error("cannot lock " + lock_path.string() + ": " + std::strerror(error));
        }
    }
    throw Error("every run folder w0 to w" + std::to_string(run_folder_limit - 1) + " under " + root.string() +
                " is held by another process");
}

HeldFolder::~HeldFolder()
{
    close(descriptor);
}

}  // namespace haloop::spice
