#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "spice/pool.hpp"

// a file in a temporary folder of the test's own; ctest runs test cases in parallel, so each
// source file names its folder
inline std::filesystem::path scratch_file(const std::string& folder, const std::string& name, const std::string& text)
{
    auto path = std::filesystem::temp_directory_path() / folder;
    std::filesystem::create_directories(path);
    path /= name;
    std::ofstream(path) << text;
    return path;
}

// a pool whose run folders and cache lie in a new temporary folder, removed afterwards
struct ScratchPool {
    std::filesystem::path path;
    haloop::spice::PoolSettings settings;

    explicit ScratchPool(const std::string& stem)
    {
        auto pattern = (std::filesystem::temp_directory_path() / (stem + "_XXXXXX")).string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
        settings.run_root = path / "runs";
        settings.cache = path / "cache";
        settings.progress = false;
    }
    ~ScratchPool() { std::filesystem::remove_all(path); }
    ScratchPool(const ScratchPool&) = delete;
    ScratchPool& operator=(const ScratchPool&) = delete;
};
