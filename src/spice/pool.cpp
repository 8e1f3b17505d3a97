#include "spice/pool.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <memory>
#include <mutex>
#include <optional>
#include <sstream>
#include <system_error>
#include <thread>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "error.hpp"
#include "text.hpp"
#include "spice/batch.hpp"
#include "spice/cache.hpp"
#include "spice/child.hpp"
#include "spice/measure.hpp"

namespace haloop::spice {

namespace {

using text::lower;
using text::trim;

namespace fs = std::filesystem;

std::string log_name(const std::string& name)
{
    std::string text;
    for (const char character : name) {
        const bool plain = std::isalnum(static_cast<unsigned char>(character)) || character == '_' ||
                           character == '-' || character == '.' || character == '+';
        text += plain ? character : '_';
    }
    if (text.empty() || text.front() == '.') {
        text = "deck" + text;
    }
    return text + ".log";
}

struct Group {
    std::string key;
    std::vector<std::size_t> members;
    std::vector<std::string> measures;  // union over the members
};

// One line goes out in a single write, so that the lines of several processes don't interleave.
void record_time(const fs::path& root, const std::string& line)
{
    fs::create_directories(root);
    const auto path = root / "times.csv";

    // header on a new file
    const int created = open(path.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_APPEND | O_CLOEXEC, 0644);
    std::string text = line + "\n";
    if (created >= 0) {
        text = std::string(run_time_header) + "\n" + text;
        close(created);
    }

    // single append write
    const int file = open(path.c_str(), O_WRONLY | O_APPEND | O_CLOEXEC);
    if (file < 0) {
        throw Error("cannot open " + path.string() + ": " + std::strerror(errno));
    }
    ssize_t count = 0;
    do {
        count = write(file, text.data(), text.size());
    } while (count < 0 && errno == EINTR);
    const int error = errno;
    close(file);
    if (count != static_cast<ssize_t>(text.size())) {
        throw Error("cannot write " + path.string() + ": " + std::strerror(error));
    }
}

// bound stop message
constexpr const char* bound_message = "condition met: stop";

std::string bound_reason(const std::string& text, int limit, const std::string& see)
{
    std::string reached = "a time the log does not give";
    try {
        reached = number(parse_measures(text, {"reached"}).at("reached") * 1e12, 4) + " ps";
    } catch (const Error&) {
    }
    return fmt::format("the run passed its bound of {} time points, at {} of simulated time{}", limit, reached, see);
}

// The first check in this order that fails gives the reason. Empty when the exit and the log are both sound.
std::string judge_log(const Exit& exit, const std::string& text, const std::string& title, const std::string& program,
                      int limit, const std::string& see)
{
    const auto errors = error_lines(text);
    const auto shown = log_title(text);

    std::string reason;
    if (caught_stop_signal() != 0) {
        reason = "stopped by signal " + std::to_string(caught_stop_signal()) + see;
    } else if (exit.error != 0) {
        reason = "cannot run " + program + ": " + std::strerror(exit.error) + see;
    } else if (text.find(bound_message) != std::string::npos) {
        reason = bound_reason(text, limit, see);
    } else if (WIFSIGNALED(exit.status)) {
        reason = "ngspice was killed by signal " + std::to_string(WTERMSIG(exit.status)) + see;
    } else if (!errors.empty()) {
        reason = "ngspice printed an error (" + errors.front() + ")" + see;
    } else if (!WIFEXITED(exit.status) || WEXITSTATUS(exit.status) != 0) {
        reason = "ngspice exited with status " + std::to_string(WEXITSTATUS(exit.status)) + see;
    } else if (shown.empty()) {
        reason = "the log shows no deck title" + see;
    } else if (lower(shown) != lower(title)) {  // ngspice prints the title in lower case
        reason = "the log shows the title \"" + shown + "\", not this deck's \"" + title + "\"" + see;
    }
    return reason;
}

// one call of run_all
class Pool {
public:
    Pool(const std::vector<Deck>& decks, const PoolSettings& settings, const Batch& batch,
         std::vector<Result>& results)
        : decks(decks), settings(settings), batch(batch), results(results)
    {
    }

    void report(std::size_t index, const std::string& text);
    std::vector<Group> group_by_key();
    std::vector<const Group*> take_cache_hits(const std::vector<Group>& groups);
    void run_pending(const std::vector<const Group*>& pending);

private:
    bool take_entry(const Group& group);
    void run_worker(const std::vector<const Group*>& pending, std::atomic<std::size_t>& next);
    void run_group(const Group& group, const HeldFolder& folder);
    std::string run_deck(const Group& group, const HeldFolder& folder, const fs::path& log,
                         std::optional<int>& points);
    std::string take_measures(const Group& group, const std::string& text, const std::string& see);
    void record_run(const Deck& deck, double seconds, std::optional<int> points);
    void finish_group(const Group& group, const fs::path& log, const std::string& reason, double seconds);
    void fail_group(const Group& group, const std::string& reason, const std::string& status);

    const std::vector<Deck>& decks;
    const PoolSettings& settings;
    const Batch& batch;
    std::vector<Result>& results;

    // progress lines
    std::mutex output;
    std::size_t finished = 0;
};

void Pool::report(std::size_t index, const std::string& text)
{
    std::lock_guard<std::mutex> lock(output);
    ++finished;
    if (settings.progress) {
        std::cerr << fmt::format("[{}/{}] {} {}\n", finished, decks.size(), decks[index].name, text);
    }
}

// decks grouped by cache key
std::vector<Group> Pool::group_by_key()
{
    std::vector<Group> groups;
    std::map<std::string, std::size_t> group_of_key;
    std::map<fs::path, std::string> digests;
    for (std::size_t index = 0; index < decks.size(); ++index) {
        const auto& deck = decks[index];

        // cache key
        try {
            results[index].key = batch.key(deck, digests);
        } catch (const Error& error) {
            results[index].reason = error.what();
            report(index, "failed");
            continue;
        }

        // group of the key
        const auto [known, added] = group_of_key.emplace(results[index].key, groups.size());
        if (added) {
            groups.push_back({results[index].key, {}, {}});
        }
        auto& group = groups[known->second];
        group.members.push_back(index);

        // measure union
        for (const auto& name : deck.measures) {
            bool listed = false;
            for (const auto& other : group.measures) {
                listed = listed || lower(other) == lower(name);
            }
            if (!listed) {
                group.measures.push_back(name);
            }
        }
    }
    return groups;
}

// An entry that lacks a measure counts as a miss, so that the group runs again.
bool Pool::take_entry(const Group& group)
{
    const auto entry = entry_path(settings.cache, group.key);
    const auto text = read_text(entry);
    if (!text) {
        return false;
    }
    try {
        parse_measures(*text, group.measures);
        for (const auto index : group.members) {
            results[index].measures = parse_measures(*text, decks[index].measures);
            results[index].ok = true;
            results[index].cached = true;
            results[index].log = entry;
        }
        return true;
    } catch (const Error&) {
        for (const auto index : group.members) {
            results[index] = Result{decks[index].name, false, false, "", {}, group.key, {}};
        }
        return false;
    }
}

std::vector<const Group*> Pool::take_cache_hits(const std::vector<Group>& groups)
{
    std::vector<const Group*> pending;
    for (const auto& group : groups) {
        if (take_entry(group)) {
            for (const auto index : group.members) {
                report(index, "cached");
            }
        } else {
            pending.push_back(&group);
        }
    }
    return pending;
}

// worker threads
void Pool::run_pending(const std::vector<const Group*>& pending)
{
    std::atomic<std::size_t> next{0};
    const auto work = [&]() { run_worker(pending, next); };

    // thread start
    const auto count = std::min<std::size_t>(static_cast<std::size_t>(settings.jobs), pending.size());
    std::vector<std::thread> threads;
    for (std::size_t worker = 0; worker < count; ++worker) {
        try {
            threads.emplace_back(work);
        } catch (const std::system_error&) {
            break;
        }
    }
    for (auto& thread : threads) {
        thread.join();
    }

    // work here without threads
    if (threads.empty() && count > 0) {
        work();
    }
}

void Pool::run_worker(const std::vector<const Group*>& pending, std::atomic<std::size_t>& next)
{
    // run folder setup
    std::unique_ptr<HeldFolder> folder;
    std::string setup_error;
    try {
        folder = std::make_unique<HeldFolder>(batch.root);
        write_text(folder->path / ".spiceinit", batch.spiceinit);
    } catch (const std::exception& error) {
        setup_error = error.what();
    }

    // pending groups
    for (auto index = next++; index < pending.size(); index = next++) {
        if (const int signal = caught_stop_signal(); signal != 0) {
            fail_group(*pending[index], "not run, stopped by signal " + std::to_string(signal), "not run");
        } else if (setup_error.empty()) {
            run_group(*pending[index], *folder);
        } else {
            fail_group(*pending[index], "cannot set up a run folder: " + setup_error, "failed");
        }
    }
}

void Pool::run_group(const Group& group, const HeldFolder& folder)
{
    // Another process may have run the deck since the pool looked, or be running it now. The key is locked and
    // the cache read again.
    std::optional<KeyLock> held;
    try {
        held.emplace(settings.cache, group.key);
    } catch (const std::exception& error) {
        fail_group(group, error.what(), "failed");
        return;
    }
    if (const int signal = caught_stop_signal(); signal != 0) {
        fail_group(group, "not run, stopped by signal " + std::to_string(signal), "not run");
        return;
    }
    if (take_entry(group)) {
        for (const auto index : group.members) {
            report(index, "cached by another process");
        }
        return;
    }

    // deck run
    const auto& deck = decks[group.members.front()];
    const auto log = folder.path / log_name(deck.name);
    const auto start = std::chrono::steady_clock::now();
    std::optional<int> points;
    const auto reason = run_deck(group, folder, log, points);

    // run time and results
    const std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
    if (reason.empty()) {
        record_run(deck, seconds.count(), points);
    }
    finish_group(group, log, reason, seconds.count());
}

// times.csv failure only warns
void Pool::record_run(const Deck& deck, double seconds, std::optional<int> points)
{
    try {
        record_time(settings.run_root, run_time_line(deck, seconds, settings.jobs, points));
    } catch (const std::exception& error) {
        std::lock_guard<std::mutex> lock(output);
        std::cerr << "run time of " << deck.name << " not recorded: " << error.what() << "\n";
    }
}

void Pool::finish_group(const Group& group, const fs::path& log, const std::string& reason, double seconds)
{
    const auto& deck = decks[group.members.front()];
    for (const auto index : group.members) {
        auto& result = results[index];
        result.ok = reason.empty();
        result.cached = false;
        result.reason = reason;
        result.log = log;
        if (!result.ok) {
            result.measures.clear();
        }
        auto text = fmt::format("{:.1f} s", seconds);
        if (index != group.members.front()) {
            text += ", same run as " + deck.name;
        }
        report(index, result.ok ? text : text + ", failed");
    }
}

// failure reason, empty when sound
std::string Pool::run_deck(const Group& group, const HeldFolder& folder, const fs::path& log,
                           std::optional<int>& points)
{
    const auto& deck = decks[group.members.front()];
    try {
        // bounded deck with its key
        const auto text_written = titled_text(bounded_deck(deck, settings.point_limit), group.key);
        const auto title = trim(text_written.substr(0, text_written.find('\n')));
        write_text(folder.path / "deck.sp", text_written);

        // ngspice run
        const auto exit =
            run_program({batch.program, "-b", "deck.sp"}, folder.path, log, batch.environment, folder.descriptor);
        const auto text = read_text(log).value_or("");
        const auto see = ", see " + log.string();

        const auto reason = judge_log(exit, text, title, batch.program, settings.point_limit, see);
        if (!reason.empty()) {
            return reason;
        }
        points = point_count(text);
        return take_measures(group, text, see);
    } catch (const std::exception& error) {
        return error.what();
    }
}

std::string Pool::take_measures(const Group& group, const std::string& text, const std::string& see)
{
    // member measures
    std::vector<std::string> lines;
    try {
        parse_measures(text, group.measures, lines);
        for (const auto index : group.members) {
            results[index].measures = parse_measures(text, decks[index].measures);
        }
    } catch (const Error& error) {
        return error.what() + see;
    }

    // cache entry unless stopped
    if (caught_stop_signal() == 0) {
        try {
            store(settings.cache, group.key, lines);
        } catch (const std::exception& error) {
            std::lock_guard<std::mutex> lock(output);
            const auto& deck = decks[group.members.front()];
            std::cerr << "cache entry for " << deck.name << " not written: " << error.what() << "\n";
        }
    }
    return "";
}

void Pool::fail_group(const Group& group, const std::string& reason, const std::string& status)
{
    for (const auto member : group.members) {
        results[member].reason = reason;
        report(member, status);
    }
}

}  // namespace

std::string log_title(const std::string& log)
{
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        const auto text = trim(line);
        if (text::starts_with(text, "Circuit:")) {
            return trim(text.substr(8));
        }
    }
    return "";
}

std::vector<Result> run_all(const std::vector<Deck>& decks, const PoolSettings& settings)
{
    if (settings.jobs < 1) {
        throw Error("jobs must be at least 1, not " + std::to_string(settings.jobs));
    }

    // named results
    std::vector<Result> results(decks.size());
    for (std::size_t index = 0; index < decks.size(); ++index) {
        results[index].name = decks[index].name;
    }
    if (decks.empty()) {
        return results;
    }
    const PoolGuard guard;

    // ngspice missing or broken
    const Batch batch(settings);
    Pool pool(decks, settings, batch, results);
    if (!batch.failure.empty()) {
        for (std::size_t index = 0; index < decks.size(); ++index) {
            results[index].reason = batch.failure;
            results[index].log = batch.version_log;
            pool.report(index, "failed");
        }
        return results;
    }

    // cache hits, then runs
    const auto groups = pool.group_by_key();
    const auto pending = pool.take_cache_hits(groups);
    pool.run_pending(pending);
    if (const int signal = caught_stop_signal(); signal != 0) {
        throw Stopped(signal);
    }
    return results;
}

std::string run_time_line(const Deck& deck, double seconds, int workers, std::optional<int> points)
{
    std::string facts;
    for (const auto& [key, value] : deck.facts) {
        facts += (facts.empty() ? "" : " ") + key + "=" + number(value);
    }
    if (points) {
        facts += (facts.empty() ? "" : " ") + std::string("points=") + std::to_string(*points);
    }
    return deck.name + "," + number(seconds, 4) + "," + std::to_string(workers) + "," + facts;
}

Deck bounded_deck(const Deck& deck, int limit)
{
    if (limit < 1) {
        throw Error("a run's bound must be at least 1 time point, not " + std::to_string(limit));
    }

    // last .end line, any .tran
    const auto& text = deck.text;
    std::size_t end = text.size();
    bool transient = false;
    for (std::size_t start = 0; start < text.size();) {
        const auto stop = std::min(text.find('\n', start), text.size());
        std::istringstream words(text.substr(start, stop - start));
        std::string word;
        words >> word;
        word = lower(word);
        transient = transient || word == ".tran";
        if (word == ".end") {
            end = start;
        }
        start = stop + 1;
    }

    // bound block
    std::string block = end == text.size() && !text.empty() && text.back() != '\n' ? "\n" : "";
    if (transient) {
        block += ".meas tran reached max time\n";
    }
    block += ".control\nstop after " + std::to_string(static_cast<long long>(limit) + 1) + "\n.endc\n";

    auto bounded = deck;
    bounded.text.insert(end, block);
    return bounded;
}

std::optional<int> point_count(const std::string& log)
{
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        const auto text = trim(line);
        if (!text::starts_with(text, "No. of Data Rows")) {
            continue;
        }
        const auto colon = text.find(':');
        std::size_t used = 0;
        int count = -1;
        try {
            count = std::stoi(text.substr(colon + 1), &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (colon == std::string::npos || used == 0 || trim(text.substr(colon + 1 + used)) != "" || count < 0) {
            throw Error("ngspice printed a row count that can't be read: " + text);
        }
        return count;
    }
    return std::nullopt;
}

std::vector<bool> cached_flags(const std::vector<Deck>& decks, const PoolSettings& settings)
{
    std::vector<bool> flags(decks.size(), false);
    if (decks.empty()) {
        return flags;
    }

    // batch setup
    const PoolGuard guard;
    const Batch batch(settings);
    if (!batch.failure.empty()) {
        return flags;
    }

    // entry of each deck
    std::map<fs::path, std::string> digests;
    for (std::size_t index = 0; index < decks.size(); ++index) {
        try {
            const auto text = read_text(entry_path(settings.cache, batch.key(decks[index], digests)));
            if (text) {
                parse_measures(*text, decks[index].measures);
                flags[index] = true;
            }
        } catch (const Error&) {
            continue;
        }
    }
    return flags;
}

std::size_t cached_count(const std::vector<Deck>& decks, const PoolSettings& settings)
{
    const auto flags = cached_flags(decks, settings);
    return static_cast<std::size_t>(std::count(flags.begin(), flags.end(), true));
}

PoolSettings pool_settings(int jobs, const std::filesystem::path& osdi)
{
    PoolSettings settings;
    settings.jobs = jobs;
    if (const char* folder = std::getenv("SIGNOFF_DIR"); folder && *folder)
        settings.run_root = std::filesystem::path(folder) / "runs";
    settings.osdi = osdi;
    return settings;
}

}  // namespace haloop::spice
