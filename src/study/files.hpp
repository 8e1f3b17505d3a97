#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace haloop::study {

// a whole file, or an error naming it
std::string read_file(const std::filesystem::path& path);

// written whole, or refused
void write_file(const std::filesystem::path& path, const std::string& text);

// 400, 475 and 550 um
std::string lengths_text(const std::vector<double>& lengths);

// git describe of the working tree, with -dirty when it holds changes, refused when git cannot name it
std::string source_commit();

// "commit 454c096" for a view's header comment, or words saying that git can't name the tree
std::string commit_name();

}  // namespace haloop::study
