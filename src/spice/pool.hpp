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

// Ten times the most time points that a run of the CI sample or of the convergence study took (reference manual,
// "Pool and cache").
inline constexpr int default_point_limit = 97840;

struct PoolSettings {
    int jobs = 2;
    int point_limit = default_point_limit;  // a count, never a time
    std::filesystem::path run_root = "build/runs";  // each worker locks the first free run_root/wK
    std::filesystem::path cache = "build/cache";
    std::string ngspice = "ngspice";
    std::filesystem::path osdi;                      // loaded by each run folder's .spiceinit
    bool progress = true;
};

// run root from $SIGNOFF_DIR/runs
PoolSettings pool_settings(int jobs, const std::filesystem::path& osdi);

// Thrown by run_all after SIGTERM or SIGINT, once every ngspice child has ended.
class Stopped : public std::exception {
public:
    explicit Stopped(int signal);
    const char* what() const noexcept override { return message.c_str(); }
    int signal = 0;

private:
    std::string message;
};

// Holds the first of root/w0 to root/w255 that no process holds, by an exclusive flock on its file named lock.
// The kernel drops the lock when its holder ends, so a crash blocks nothing.
class HeldFolder {
public:
    explicit HeldFolder(const std::filesystem::path& root);
    HeldFolder(const HeldFolder&) = delete;
    HeldFolder& operator=(const HeldFolder&) = delete;
    ~HeldFolder();

    std::filesystem::path path;
    int descriptor = -1;
};

// Gives the wait status of a program other than ngspice. The stop signals end it as they end ngspice and then
// throw Stopped. A program that can't be found or started throws.
int run_tool(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
             const std::filesystem::path& log);

// SIGTERM and SIGINT kill the ngspice children of every pool and make run_all throw Stopped. With no pool running
// they end the process as before, and a signal that is ignored stays ignored.
void stop_runs_on_signals();

// Results come in deck order, with at most jobs runs at a time. A failed run is reported, never cached and never
// given a value. Each run that ends well adds a line to times.csv in the run root.
std::vector<Result> run_all(const std::vector<Deck>& decks, const PoolSettings& settings);

// The deck's facts go in the last field as key=value separated by spaces, with the run's time points last where
// they are known. Seconds are wall time.
inline constexpr const char* run_time_header = "name,seconds,workers,facts";
std::string run_time_line(const Deck& deck, double seconds, int workers, std::optional<int> points = std::nullopt);

// Before the .end line a transient deck gains the measure "reached" (its last time point), and every deck gains a
// .control block holding only "stop after" one point past the limit, so that ngspice pauses the run there. The
// block has no run command, so batch mode simulates once.
Deck bounded_deck(const Deck& deck, int limit);

// from the Data Rows line
std::optional<int> point_count(const std::string& log);

// 0 when ngspice cannot run
std::size_t cached_count(const std::vector<Deck>& decks, const PoolSettings& settings);

std::vector<bool> cached_flags(const std::vector<Deck>& decks, const PoolSettings& settings);

// the key's ngspice -v line
std::string ngspice_version(const PoolSettings& settings);

// version line without its asterisks
std::string version_text(const std::string& line);

// SHA-256 over the cache format, the deck text below its title line, the bytes of each loaded file, the .spiceinit
// text and ngspice's version line, in this order.
std::string cache_key(const Deck& deck, const std::string& spiceinit, const std::string& version);

// key appended to the title
std::string titled_text(const Deck& deck, const std::string& key);

// echoed title (Circuit line)
std::string log_title(const std::string& log);

}  // namespace haloop::spice
