#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>

// a committed test input under tests/cases; a missing file fails the test
inline std::string read_case(const std::string& name)
{
    std::ifstream file(std::string(HALOOP_TEST_CASES) + "/" + name);
    REQUIRE(file.good());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}
