#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace haloop::study {

std::string read_file(const std::filesystem::path& path);

void write_file(const std::filesystem::path& path, const std::string& text);

// 400, 475 and 550 um
std::string lengths_text(const std::vector<double>& lengths);

// git describe of the tree, ending in -dirty when it holds changes, and refused when git can't name it
std::string source_commit();

// "commit 454c096", or words saying that git can't name the tree. It never refuses, because a view's header comment
// checks nothing
std::string commit_name();

}  // namespace haloop::study
