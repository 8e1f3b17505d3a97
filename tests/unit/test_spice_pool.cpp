#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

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

// a stand-in for ngspice that obeys "* print", "* kill" and "* exit" comments in the deck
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
                       "echo \"omp=$OMP_NUM_THREADS init=${SPICE_USERINIT_DIR-unset}\"\n"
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

int cache_entries(const fs::path& cache)
{
    int count = 0;
    if (fs::exists(cache)) {
        for (const auto& entry : fs::recursive_directory_iterator(cache)) {
            count += entry.is_regular_file() ? 1 : 0;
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
