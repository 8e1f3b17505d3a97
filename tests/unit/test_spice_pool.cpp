#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <fcntl.h>
#include <openssl/evp.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include "spice/pool.hpp"

using namespace haloop::spice;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

class Scratch {
public:
    Scratch()
    {
        auto pattern = (fs::temp_directory_path() / "haloop_spice_XXXXXX").string();
        if (mkdtemp(pattern.data()) == nullptr) {
            throw std::runtime_error("mkdtemp failed");
        }
        folder = pattern;
    }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;
    ~Scratch()
    {
        std::error_code error;
        fs::remove_all(folder, error);
    }

    fs::path folder;
};

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// a stand-in for ngspice that echoes the deck's title as ngspice does, obeys "* print", "* sleep",
// "* pid", "* title", "* notitle", "* kill" and "* exit" comments in the deck,
// and appends a line to runs.txt for each batch run
PoolSettings fake_settings(const fs::path& folder)
{
    const auto script = folder / "fake_ngspice";
    write_text(script, "#!/bin/sh\n"
                       "if [ \"$1\" = \"-v\" ]; then\n"
                       "  echo '******'\n"
                       "  echo '** ngspice-45 : fake'\n"
                       "  exit 0\n"
                       "fi\n"
                       "echo run >> '" + (folder / "runs.txt").string() + "'\n"
                       "if grep -q '^\\* pid' \"$2\"; then echo $$ > '" + (folder / "pid.txt").string() + "'; fi\n"
                       "other=$(sed -n 's/^\\* title //p' \"$2\")\n"
                       "if [ -n \"$other\" ]; then echo \"Circuit: $other\"\n"
                       "elif ! grep -q '^\\* notitle' \"$2\"; then echo \"Circuit: $(head -n 1 \"$2\" | tr A-Z a-z)\"; fi\n"
                       "echo \"omp=$OMP_NUM_THREADS init=${SPICE_USERINIT_DIR-unset}\"\n"
                       "pause=$(sed -n 's/^\\* sleep //p' \"$2\")\n"
                       "if [ -n \"$pause\" ]; then sleep \"$pause\"; fi\n"
                       "sed -n 's/^\\* print //p' \"$2\"\n"
                       "if grep -q '^\\* kill' \"$2\"; then kill -9 $$; fi\n"
                       "code=$(sed -n 's/^\\* exit //p' \"$2\")\n"
                       "exit ${code:-0}\n");
    fs::permissions(script, fs::perms::owner_all);

    PoolSettings settings;
    settings.ngspice = script.string();
    settings.run_root = folder / "runs";
    settings.cache = folder / "cache";
    settings.progress = false;
    return settings;
}

int run_count(const fs::path& folder)
{
    std::ifstream file(folder / "runs.txt");
    int count = 0;
    for (std::string line; std::getline(file, line);) {
        ++count;
    }
    return count;
}

// entries only, not the lock files of the keys that ran
int cache_entries(const fs::path& cache)
{
    int count = 0;
    if (fs::exists(cache)) {
        for (const auto& entry : fs::recursive_directory_iterator(cache)) {
            count += entry.is_regular_file() && entry.path().parent_path().filename() != "locks" ? 1 : 0;
        }
    }
    return count;
}

Deck fake_deck(const std::string& name, const std::string& extra = "")
{
    return {name, "fake deck\n* print delay = 5.822985e-11 targ= 1.1e-10 trig= 6e-11\n" + extra + ".end\n", {},
            {"delay"}};
}

}  // namespace

TEST_CASE("spice cache entry is dropped when a loaded file changes")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);
    const auto model = scratch.folder / "model.pm";
    write_text(model, ".model nmos_rvt nmos level=72\n");
    auto deck = fake_deck("m6_1000_a_rc_rise");
    deck.loads = {model};

    const auto first = run_all({deck}, settings);
    REQUIRE(first.at(0).ok);
    CHECK_FALSE(first.at(0).cached);
    CHECK(first.at(0).measures.at("delay") == 5.822985e-11);
    CHECK(cache_entries(settings.cache) == 1);
    CHECK(cached_count({deck, fake_deck("new")}, settings) == 1);

    const auto second = run_all({deck}, settings);
    REQUIRE(second.at(0).ok);
    CHECK(second.at(0).cached);
    CHECK(second.at(0).measures.at("delay") == 5.822985e-11);
    CHECK(run_count(scratch.folder) == 1);

    write_text(model, ".model nmos_rvt nmos level=72 nfin=2\n");
    CHECK(cached_count({deck}, settings) == 0);
    const auto third = run_all({deck}, settings);
    REQUIRE(third.at(0).ok);
    CHECK_FALSE(third.at(0).cached);
    CHECK(third.at(0).key != first.at(0).key);
    CHECK(run_count(scratch.folder) == 2);
}

TEST_CASE("spice killed run fails and leaves no cache entry")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);

    const auto results = run_all({fake_deck("killed", "* kill\n")}, settings);
    CHECK_FALSE(results.at(0).ok);
    CHECK_THAT(results.at(0).reason, ContainsSubstring("signal 9"));
    CHECK_THAT(results.at(0).reason, ContainsSubstring(results.at(0).log.string()));
    CHECK(results.at(0).measures.empty());
    CHECK(cache_entries(settings.cache) == 0);
}

TEST_CASE("spice run that exits non-zero fails and is not cached")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);
    const auto deck = fake_deck("exit", "* exit 3\n");

    const auto first = run_all({deck}, settings);
    CHECK_FALSE(first.at(0).ok);
    CHECK_THAT(first.at(0).reason, ContainsSubstring("status 3"));
    CHECK(cache_entries(settings.cache) == 0);

    const auto second = run_all({deck}, settings);
    CHECK_FALSE(second.at(0).ok);
    CHECK_FALSE(second.at(0).cached);
    CHECK(run_count(scratch.folder) == 2);
}

TEST_CASE("spice run that prints an error or misses a measure fails")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);
    auto missing = fake_deck("missing");
    missing.measures.push_back("glitch");

    const auto results =
        run_all({fake_deck("error", "* print doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"), missing}, settings);
    CHECK_FALSE(results.at(0).ok);
    CHECK_THAT(results.at(0).reason, ContainsSubstring("Timestep too small"));
    CHECK_FALSE(results.at(1).ok);
    CHECK_THAT(results.at(1).reason, ContainsSubstring("glitch"));
    CHECK(cache_entries(settings.cache) == 0);
}

TEST_CASE("spice equal decks in one batch run once")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 3;

    const auto results = run_all({fake_deck("first"), fake_deck("other", "* print vmax = 0.7\n"), fake_deck("second")},
                                 settings);
    REQUIRE(results.size() == 3);
    CHECK(results.at(0).name == "first");
    CHECK(results.at(1).name == "other");
    CHECK(results.at(2).name == "second");
    for (const auto& result : results) {
        CHECK(result.ok);
        CHECK(result.measures.at("delay") == 5.822985e-11);
    }
    CHECK(results.at(0).key == results.at(2).key);
    CHECK(run_count(scratch.folder) == 2);
}

TEST_CASE("spice run folder holds the spiceinit and a clean environment")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 1;
    settings.osdi = scratch.folder / "bsimcmg.osdi";
    write_text(settings.osdi, "library bytes");
    setenv("SPICE_USERINIT_DIR", scratch.folder.c_str(), 1);
    setenv("OMP_NUM_THREADS", "8", 1);

    const auto first = run_all({fake_deck("environment")}, settings);
    unsetenv("SPICE_USERINIT_DIR");
    unsetenv("OMP_NUM_THREADS");
    REQUIRE(first.at(0).ok);
    CHECK(first.at(0).log == scratch.folder / "runs" / "w0" / "environment.log");
    CHECK(read_text(scratch.folder / "runs" / "w0" / ".spiceinit") ==
          "set num_threads=1\nosdi " + settings.osdi.string() + "\n");
    CHECK_THAT(read_text(first.at(0).log), ContainsSubstring("omp=1 init=unset"));

    write_text(settings.osdi, "other library bytes");
    const auto second = run_all({fake_deck("environment")}, settings);
    CHECK_FALSE(second.at(0).cached);
    CHECK(second.at(0).key != first.at(0).key);
}

TEST_CASE("spice missing ngspice or model card fails the run")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    auto deck = fake_deck("nomodel");
    deck.loads = {scratch.folder / "absent.pm"};

    const auto missing_file = run_all({deck}, settings);
    CHECK_FALSE(missing_file.at(0).ok);
    CHECK_THAT(missing_file.at(0).reason, ContainsSubstring("absent.pm"));

    settings.ngspice = (scratch.folder / "no_ngspice").string();
    const auto missing_program = run_all({fake_deck("noprogram")}, settings);
    CHECK_FALSE(missing_program.at(0).ok);
    CHECK_THAT(missing_program.at(0).reason, ContainsSubstring("not found"));
    CHECK(run_count(scratch.folder) == 0);
}

namespace {

// the key of cache format 1, which hashed the whole deck text and no format part
std::string format_one_key(const Deck& deck, const std::string& spiceinit, const std::string& version)
{
    std::string stream;
    for (const auto& [label, bytes] : std::vector<std::pair<std::string, std::string>>{
             {"deck", deck.text}, {"spiceinit", spiceinit}, {"version", version}}) {
        stream += label + " " + std::to_string(bytes.size()) + "\n" + bytes;
    }
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    EVP_Digest(stream.data(), stream.size(), digest, &size, EVP_sha256(), nullptr);
    std::string text;
    for (unsigned int index = 0; index < size; ++index) {
        static const char digits[] = "0123456789abcdef";
        text += digits[digest[index] >> 4];
        text += digits[digest[index] & 15];
    }
    return text;
}

std::string pool_deck_name(int pool, int index)
{
    return "pool" + std::to_string(pool) + "_deck" + std::to_string(index);
}

// waits on a file by count of polls, never on the clock alone
bool appears(const fs::path& path, int polls)
{
    for (int poll = 0; poll < polls; ++poll) {
        if (fs::exists(path) && fs::file_size(path) > 0) {
            return true;
        }
        usleep(5000);
    }
    return false;
}

// the process group of the stand-in once it has written its pid, or 0 if it never did
pid_t started_group(const fs::path& pid_file)
{
    pid_t group = 0;
    if (appears(pid_file, 4000)) {
        std::ifstream(pid_file) >> group;
    }
    return group;
}

// a live process of the group; a zombie has ended, whether or not its new parent has reaped it
bool group_alive(pid_t group)
{
    for (const auto& entry : fs::directory_iterator("/proc")) {
        std::ifstream file(entry.path() / "stat");
        std::string line;
        if (!std::getline(file, line) || line.rfind(')') == std::string::npos) {
            continue;
        }
        std::istringstream fields(line.substr(line.rfind(')') + 1));
        char state = 0;
        pid_t parent = 0, process_group = 0;
        if (fields >> state >> parent >> process_group && process_group == group && state != 'Z') {
            return true;
        }
    }
    return false;
}

bool group_gone(pid_t group, int polls)
{
    for (int poll = 0; poll < polls; ++poll) {
        if (!group_alive(group)) {
            return true;
        }
        usleep(5000);
    }
    return false;
}

}  // namespace

TEST_CASE("spice cache key covers the text below the title and not the title")
{
    const Deck first{"first", "haloop bus first\nr1 a 0 1k\n.end\n", {}, {"delay"}};
    const Deck renamed{"second", "haloop bus second\nr1 a 0 1k\n.end\n", {}, {"delay"}};
    const Deck changed{"first", "haloop bus first\nr1 a 0 2k\n.end\n", {}, {"delay"}};

    const auto key = cache_key(first, "set num_threads=1\n", "** ngspice-45");
    CHECK(key.size() == 64);
    CHECK(cache_key(renamed, "set num_threads=1\n", "** ngspice-45") == key);
    CHECK(cache_key(changed, "set num_threads=1\n", "** ngspice-45") != key);
    CHECK(titled_text(first, key) == "haloop bus first key " + key + "\nr1 a 0 1k\n.end\n");

    CHECK_THROWS_WITH(cache_key({"empty", "", {}, {}}, "", ""), ContainsSubstring("title"));
    CHECK_THROWS_WITH(titled_text({"untitled", "\nr1 a 0 1k\n", {}, {}}, key), ContainsSubstring("title"));
}

TEST_CASE("spice log title is read from the circuit line")
{
    CHECK(log_title("\nNote: No compatibility mode selected!\n\nCircuit: haloop bus m6 key 12ab\n\nDoing analysis\n") ==
          "haloop bus m6 key 12ab");
    CHECK(log_title("Error: incomplete or empty netlist\n").empty());
    CHECK(log_title("").empty());
}

TEST_CASE("spice entry of cache format 1 is not read")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);
    const auto deck = fake_deck("old");

    // an entry of format 1 that holds another deck's figure
    const auto old_key = format_one_key(deck, "set num_threads=1\n", "** ngspice-45 : fake");
    fs::create_directories(settings.cache / old_key.substr(0, 2));
    write_text(settings.cache / old_key.substr(0, 2) / (old_key + ".meas"),
               "delay = 9.9e-11 targ= 1.1e-10 trig= 6e-11\n");

    const auto results = run_all({deck}, settings);
    REQUIRE(results.at(0).ok);
    CHECK_FALSE(results.at(0).cached);
    CHECK(results.at(0).key != old_key);
    CHECK(results.at(0).measures.at("delay") == 5.822985e-11);
    CHECK(run_count(scratch.folder) == 1);
}

TEST_CASE("spice log that shows another deck's title or none fails and is not cached")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);

    const auto results = run_all({fake_deck("foreign", "* title haloop bus other key 0123\n"),
                                  fake_deck("silent", "* notitle\n")},
                                 settings);
    CHECK_FALSE(results.at(0).ok);
    CHECK_THAT(results.at(0).reason, ContainsSubstring("haloop bus other key 0123"));
    CHECK_THAT(results.at(0).reason, ContainsSubstring("fake deck key " + results.at(0).key));
    CHECK(results.at(0).measures.empty());
    CHECK_FALSE(results.at(1).ok);
    CHECK_THAT(results.at(1).reason, ContainsSubstring("no deck title"));
    CHECK(cache_entries(settings.cache) == 0);
}

TEST_CASE("spice a held run folder is not entered, and a released one is taken again")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 1;

    fs::create_directories(settings.run_root / "w0");
    const auto lock_path = settings.run_root / "w0" / "lock";
    const int holder = open(lock_path.c_str(), O_RDWR | O_CREAT, 0644);
    REQUIRE(holder >= 0);
    REQUIRE(flock(holder, LOCK_EX | LOCK_NB) == 0);

    const auto held = run_all({fake_deck("held")}, settings);
    REQUIRE(held.at(0).ok);
    CHECK(held.at(0).log == settings.run_root / "w1" / "held.log");
    CHECK_FALSE(fs::exists(settings.run_root / "w0" / "deck.sp"));

    close(holder);
    const auto released = run_all({fake_deck("released", "* print vmax = 0.7\n")}, settings);
    REQUIRE(released.at(0).ok);
    CHECK(released.at(0).log == settings.run_root / "w0" / "released.log");
}

namespace {

// each list of decks runs in a child process of its own, all released at once; each child writes a line
// "name ok cached delay" for every result to poolN.txt in the folder
void run_pools_at_once(const std::vector<std::vector<Deck>>& pools, const PoolSettings& settings,
                       const fs::path& folder)
{
    int gate[2];
    REQUIRE(pipe(gate) == 0);
    std::vector<pid_t> children;
    for (std::size_t pool = 0; pool < pools.size(); ++pool) {
        const pid_t child = fork();
        REQUIRE(child >= 0);
        if (child == 0) {
            close(gate[1]);
            char byte;
            while (read(gate[0], &byte, 1) > 0) {
            }
            int code = 0;
            try {
                std::ofstream out(folder / ("pool" + std::to_string(pool) + ".txt"));
                for (const auto& result : run_all(pools[pool], settings)) {
                    out << result.name << " " << result.ok << " " << result.cached << " "
                        << (result.ok ? result.measures.at("delay") : 0.0) << "\n";
                }
            } catch (...) {
                code = 1;
            }
            _exit(code);
        }
        children.push_back(child);
    }
    close(gate[0]);
    close(gate[1]);
    for (const auto child : children) {
        int status = 0;
        REQUIRE(waitpid(child, &status, 0) == child);
        REQUIRE(WIFEXITED(status));
        REQUIRE(WEXITSTATUS(status) == 0);
    }
}

}  // namespace

TEST_CASE("spice two pools started at once in one folder each get their own decks' figures")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 2;
    constexpr int pools = 2;
    constexpr int decks_per_pool = 24;

    // every deck prints a delay of its own, and sleeps so that the pools overlap
    const auto deck_of = [](int pool, int index) {
        std::ostringstream text;
        text << "pool " << pool << " deck " << index << "\n* sleep 0.02\n* print delay = " << (100 * pool + index + 1)
             << "e-12 targ= 1e-10 trig= 5e-11\n.end\n";
        return Deck{pool_deck_name(pool, index), text.str(), {}, {"delay"}};
    };

    std::vector<std::vector<Deck>> decks(pools);
    for (int pool = 0; pool < pools; ++pool) {
        for (int index = 0; index < decks_per_pool; ++index) {
            decks[pool].push_back(deck_of(pool, index));
        }
    }
    run_pools_at_once(decks, settings, scratch.folder);

    for (int pool = 0; pool < pools; ++pool) {
        std::ifstream in(scratch.folder / ("pool" + std::to_string(pool) + ".txt"));
        int count = 0;
        std::string name;
        int ok = 0, cached = 0;
        double delay = 0;
        while (in >> name >> ok >> cached >> delay) {
            INFO(name);
            CHECK(name == pool_deck_name(pool, count));
            CHECK(ok == 1);
            CHECK(delay == Catch::Approx((100 * pool + count + 1) * 1e-12).epsilon(1e-6));
            ++count;
        }
        CHECK(count == decks_per_pool);
    }
    CHECK(run_count(scratch.folder) == pools * decks_per_pool);
    CHECK(cache_entries(settings.cache) == pools * decks_per_pool);
}

TEST_CASE("spice two pools started at once on the same decks run each deck once")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 2;
    constexpr int pools = 2;
    constexpr int decks_per_pool = 6;

    // the same decks in both pools, each slow enough that the pools meet on it
    std::vector<Deck> decks;
    for (int index = 0; index < decks_per_pool; ++index) {
        std::ostringstream text;
        text << "shared deck " << index << "\n* sleep 0.2\n* print delay = " << (index + 1)
             << "e-12 targ= 1e-10 trig= 5e-11\n.end\n";
        decks.push_back(Deck{"shared_" + std::to_string(index), text.str(), {}, {"delay"}});
    }

    run_pools_at_once(std::vector<std::vector<Deck>>(pools, decks), settings, scratch.folder);

    int cached = 0;
    for (int pool = 0; pool < pools; ++pool) {
        std::ifstream in(scratch.folder / ("pool" + std::to_string(pool) + ".txt"));
        int count = 0, ok = 0, from_cache = 0;
        std::string name;
        double delay = 0;
        while (in >> name >> ok >> from_cache >> delay) {
            INFO(name);
            CHECK(name == "shared_" + std::to_string(count));
            CHECK(ok == 1);
            CHECK(delay == Catch::Approx((count + 1) * 1e-12).epsilon(1e-6));
            cached += from_cache;
            ++count;
        }
        CHECK(count == decks_per_pool);
    }
    CHECK(run_count(scratch.folder) == decks_per_pool);
    CHECK(cached == decks_per_pool);
    CHECK(cache_entries(settings.cache) == decks_per_pool);
}

TEST_CASE("spice pool sent SIGTERM during a run ends its ngspice and caches nothing")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 1;
    const auto pid_file = scratch.folder / "pid.txt";

    const pid_t child = fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        int code = 0;
        try {
            stop_runs_on_signals();
            run_all({fake_deck("long", "* pid\n* sleep 60\n"), fake_deck("next", "* print vmax = 0.7\n")}, settings);
        } catch (const Stopped& stopped) {
            code = 128 + stopped.signal;
        } catch (...) {
            code = 1;
        }
        _exit(code);
    }

    const pid_t ngspice = started_group(pid_file);
    if (ngspice <= 0) {
        kill(child, SIGKILL);
    }
    REQUIRE(ngspice > 0);
    CHECK(group_alive(ngspice));

    REQUIRE(kill(child, SIGTERM) == 0);
    int status = 0;
    REQUIRE(waitpid(child, &status, 0) == child);
    REQUIRE(WIFEXITED(status));
    CHECK(WEXITSTATUS(status) == 128 + SIGTERM);

    // the stand-in and the sleep it started were one process group
    CHECK(group_gone(ngspice, 2000));
    CHECK(cache_entries(settings.cache) == 0);
    CHECK(run_count(scratch.folder) == 1);
}

TEST_CASE("spice folder of a killed pool stays held while its orphaned ngspice runs")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.jobs = 1;
    const auto pid_file = scratch.folder / "pid.txt";

    // SIGKILL cannot be caught, so the child's ngspice lives on with the folder's lock
    const pid_t child = fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        run_all({fake_deck("orphan", "* pid\n* sleep 60\n")}, settings);
        _exit(0);
    }
    const pid_t orphan = started_group(pid_file);
    kill(child, SIGKILL);
    int status = 0;
    waitpid(child, &status, 0);
    REQUIRE(orphan > 0);
    CHECK(group_alive(orphan));

    const auto results = run_all({fake_deck("after", "* print vmax = 0.7\n")}, settings);
    kill(-orphan, SIGKILL);
    REQUIRE(results.at(0).ok);
    CHECK(results.at(0).log == settings.run_root / "w1" / "after.log");
    CHECK(group_gone(orphan, 2000));
}

TEST_CASE("spice stop handler leaves an ignored signal ignored")
{
    const pid_t child = fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        signal(SIGINT, SIG_IGN);
        signal(SIGTERM, SIG_DFL);
        stop_runs_on_signals();
        struct sigaction interrupt {}, terminate {};
        sigaction(SIGINT, nullptr, &interrupt);
        sigaction(SIGTERM, nullptr, &terminate);
        const bool kept = interrupt.sa_handler == SIG_IGN;
        const bool caught = terminate.sa_handler != SIG_DFL && terminate.sa_handler != SIG_IGN;
        _exit(kept && caught ? 0 : 1);
    }
    int status = 0;
    REQUIRE(waitpid(child, &status, 0) == child);
    CHECK(WIFEXITED(status));
    CHECK(WEXITSTATUS(status) == 0);
}

TEST_CASE("spice runs that end well leave their time in times.csv and failed or cached ones leave none")
{
    Scratch scratch;
    const auto settings = fake_settings(scratch.folder);
    auto deck = fake_deck("m6_1000_a_rlc_rise");
    deck.facts = {{"sections", 4}, {"stop_ps", 950}, {"rlc", 1}};

    REQUIRE(run_all({deck, fake_deck("killed", "* kill\n")}, settings).at(0).ok);
    REQUIRE(run_all({deck}, settings).at(0).cached);
    const auto text = read_text(settings.run_root / "times.csv");
    std::istringstream lines(text);
    std::string header, line, rest;
    REQUIRE(std::getline(lines, header));
    CHECK(header == run_time_header);
    REQUIRE(std::getline(lines, line));
    CHECK_THAT(line, ContainsSubstring("m6_1000_a_rlc_rise,"));
    CHECK_THAT(line, ContainsSubstring(",2,sections=4 stop_ps=950 rlc=1"));
    CHECK_FALSE(std::getline(lines, rest));
}

TEST_CASE("spice bounded deck stops one point past the limit, before its .end")
{
    const Deck transient{"rc", "haloop bus rc\nr1 a 0 1k\n.TRAN 5p 1n\n.meas tran delay max v(a)\n.end\n", {}, {"delay"},
                         {}};
    CHECK(bounded_deck(transient, 100000).text ==
          "haloop bus rc\nr1 a 0 1k\n.TRAN 5p 1n\n.meas tran delay max v(a)\n"
          ".meas tran reached max time\n.control\nstop after 100001\n.endc\n.end\n");

    // an AC deck gains no transient measure, and a deck with no .end gains the block last
    const Deck sweep{"ac", "haloop loop ac\n.ac lin 3 1e9 3e9\n.end\n", {}, {}, {}};
    CHECK(bounded_deck(sweep, 5).text == "haloop loop ac\n.ac lin 3 1e9 3e9\n.control\nstop after 6\n.endc\n.end\n");
    const Deck open{"open", "haloop open\nr1 a 0 1k\n", {}, {}, {}};
    CHECK(bounded_deck(open, 1).text == "haloop open\nr1 a 0 1k\n.control\nstop after 2\n.endc\n");
    const Deck unended{"unended", "haloop unended\nr1 a 0 1k", {}, {}, {}};
    CHECK(bounded_deck(unended, 1).text == "haloop unended\nr1 a 0 1k\n.control\nstop after 2\n.endc\n");

    CHECK_THROWS_WITH(bounded_deck(transient, 0), ContainsSubstring("at least 1"));
    CHECK_THROWS_WITH(bounded_deck(transient, -5), ContainsSubstring("-5"));
}

TEST_CASE("spice point count is read from the row line of a run that ended")
{
    CHECK(point_count("Doing analysis\nNo. of Data Rows : 934\n  Measurements\n") == 934);
    CHECK_FALSE(point_count("1 : condition met: stop  after 62\nrun simulation interrupted\n").has_value());
    CHECK_THROWS_WITH(point_count("No. of Data Rows : many\n"), ContainsSubstring("many"));
    CHECK_THROWS_WITH(point_count("No. of Data Rows : 93x\n"), ContainsSubstring("93x"));
    CHECK_THROWS_WITH(point_count("No. of Data Rows 934\n"), ContainsSubstring("934"));
}

TEST_CASE("spice a run time line names the run's time points last")
{
    Deck deck = fake_deck("m6_1000_a_rc_rise");
    deck.facts = {{"length_um", 1000}};
    CHECK(run_time_line(deck, 1.5, 2, 934) == "m6_1000_a_rc_rise,1.5,2,length_um=1000 points=934");
    CHECK(run_time_line(deck, 1.5, 2) == "m6_1000_a_rc_rise,1.5,2,length_um=1000");
    deck.facts.clear();
    CHECK(run_time_line(deck, 1.5, 2, 7) == "m6_1000_a_rc_rise,1.5,2,points=7");
}

TEST_CASE("spice a log that shows the bound's stop fails with the bound and the time reached")
{
    Scratch scratch;
    auto settings = fake_settings(scratch.folder);
    settings.point_limit = 4;
    const auto results = run_all({fake_deck("bounded", "* print 1 : condition met: stop  after 5\n"
                                                       "* print reached             =  1.234500e-10 at= 1.2345e-10\n")},
                                 settings);
    CHECK_FALSE(results.at(0).ok);
    CHECK_THAT(results.at(0).reason, ContainsSubstring("bound of 4 time points, at 123.5 ps"));
    CHECK(cache_entries(settings.cache) == 0);
    CHECK_FALSE(fs::exists(settings.run_root / "times.csv"));

    // with no time in the log the reason says so, and still fails
    const auto unknown = run_all({fake_deck("unknown", "* print 1 : condition met: stop  after 5\n")}, settings);
    CHECK_THAT(unknown.at(0).reason, ContainsSubstring("a time the log does not give"));
}
