#include "spice/child.hpp"

#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <sstream>
#include <system_error>

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include "error.hpp"
#include "spice/pool.hpp"

extern char** environ;

namespace haloop::spice {

namespace {

namespace fs = std::filesystem;

// ngspice children of every pool
constexpr int child_slot_count = 256;
std::atomic<pid_t> child_slots[child_slot_count];
std::atomic<int> stop_signal{0};
std::atomic<int> running_pools{0};

void on_stop_signal(int signal)
{
    // children killed
    stop_signal.store(signal);
    for (auto& slot : child_slots) {
        const pid_t child = slot.load();
        if (child > 0) {
            kill(-child, SIGKILL);
        }
    }

    // Outside a pool the signal ends the process as it would have without this handler.
    if (running_pools.load() == 0) {
        struct sigaction action {};
        action.sa_handler = SIG_DFL;
        sigemptyset(&action.sa_mask);
        sigaction(signal, &action, nullptr);
        raise(signal);
    }
}

// first free slot, or none
std::atomic<pid_t>* claim_slot(pid_t child)
{
    for (auto& candidate : child_slots) {
        pid_t free = 0;
        if (candidate.compare_exchange_strong(free, child)) {
            return &candidate;
        }
    }
    return nullptr;
}

Exit spawn_child(pid_t& child, std::vector<char*>& argv, const fs::path& folder, const fs::path& log,
                 const std::vector<char*>& environment, int lock)
{
    // stdin null, output to log
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    if (lock >= 0) {
        posix_spawn_file_actions_adddup2(&actions, lock, 3);
    }

    // own process group
    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP);
    posix_spawnattr_setpgroup(&attributes, 0);

    // spawn unless stopped
    Exit exit;
    if (stop_signal.load() != 0) {
        exit.error = ECANCELED;
    }
    if (exit.error == 0) {
        exit.error = posix_spawn(&child, argv.front(), &actions, &attributes, argv.data(), environment.data());
    }
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
    return exit;
}

void wait_child(pid_t child, Exit& exit)
{
    // The handler sets the stop before it reads the slots, so either it sees this child or this thread sees the
    // stop.
    std::atomic<pid_t>* const slot = claim_slot(child);
    if (slot == nullptr || stop_signal.load() != 0) {
        kill(-child, SIGKILL);
    }

    // wait and release
    while (waitpid(child, &exit.status, 0) < 0) {
        if (errno != EINTR) {
            exit.error = errno;
            break;
        }
    }
    if (slot != nullptr) {
        slot->store(0);
    }
    if (slot == nullptr && exit.error == 0) {
        exit.error = EAGAIN;
    }
}

}  // namespace

int caught_stop_signal()
{
    return stop_signal.load();
}

PoolGuard::PoolGuard()
{
    ++running_pools;
}

PoolGuard::~PoolGuard()
{
    --running_pools;
}

std::optional<std::string> find_program(const std::string& program)
{
    const auto runnable = [](const fs::path& path) {
        std::error_code error;
        return fs::is_regular_file(path, error) && access(path.c_str(), X_OK) == 0;
    };

    if (program.empty()) {
        return std::nullopt;
    }
    if (program.find('/') != std::string::npos) {
        const auto path = fs::absolute(program);
        return runnable(path) ? std::optional<std::string>(path.string()) : std::nullopt;
    }

    // PATH search
    const char* search = std::getenv("PATH");
    std::istringstream folders(search != nullptr ? search : "/usr/local/bin:/usr/bin:/bin");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const auto path = fs::absolute(fs::path(folder.empty() ? "." : folder) / program);
        if (runnable(path)) {
            return path.string();
        }
    }
    return std::nullopt;
}

Exit run_program(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log,
                 const std::vector<char*>& environment, int lock)
{
    // argument vector
    std::vector<char*> argv;
    for (const auto& argument : arguments) {
        argv.push_back(const_cast<char*>(argument.c_str()));
    }
    argv.push_back(nullptr);

    // spawn and wait
    pid_t child = 0;
    Exit exit = spawn_child(child, argv, folder, log, environment, lock);
    if (exit.error == 0) {
        wait_child(child, exit);
    }
    return exit;
}

Stopped::Stopped(int signal) : signal(signal), message("stopped by signal " + std::to_string(signal)) {}

void stop_runs_on_signals()
{
    struct sigaction action {};
    action.sa_handler = on_stop_signal;
    sigemptyset(&action.sa_mask);
    action.sa_flags = SA_RESTART;
    for (const int signal : {SIGTERM, SIGINT}) {
        // A signal ignored by the parent stays ignored, as a shell's background job expects.
        struct sigaction current {};
        if (sigaction(signal, nullptr, &current) == 0 && current.sa_handler == SIG_IGN) {
            continue;
        }
        if (sigaction(signal, &action, nullptr) != 0) {
            throw Error(std::string("cannot catch signal ") + std::to_string(signal) + ": " + std::strerror(errno));
        }
    }
}

int run_tool(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log)
{
    if (arguments.empty()) {
        throw Error("no program to run");
    }
    // program and environment
    const auto program = find_program(arguments.front());
    if (!program) {
        throw Error(arguments.front() + " not found");
    }
    std::vector<char*> environment;
    for (char** variable = environ; *variable != nullptr; ++variable) {
        environment.push_back(*variable);
    }
    environment.push_back(nullptr);

    // The child changes folder before it opens the log, so both paths must be absolute.
    auto command = arguments;
    command.front() = *program;
    const auto exit = run_program(command, fs::absolute(folder), fs::absolute(log), environment);
    if (stop_signal.load() != 0) {
        throw Stopped(stop_signal.load());
    }
    if (exit.error != 0) {
        throw Error("cannot run " + *program + ": " + std::strerror(exit.error) + ", see " + log.string());
    }
    return exit.status;
}

}  // namespace haloop::spice
