#include "study/files.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "spice/deck.hpp"
#include "text.hpp"

namespace haloop::study {

std::string read_file(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("can't read {}", path.string()));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file)
        throw Error(fmt::format("can't write {}", path.string()));
}

std::string lengths_text(const std::vector<double>& lengths)
{
    std::string text;
    for (size_t k = 0; k < lengths.size(); ++k)
        text += (k == 0 ? "" : k + 1 == lengths.size() ? " and " : ", ") + spice::number(lengths[k]);
    return text + " um";
}

std::string source_commit()
{
    std::FILE* pipe = popen("git describe --always --dirty --abbrev=12 2>/dev/null", "r");
    if (!pipe)
        throw Error("cannot run git to name the commit of the report");
    std::string text;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    int status = pclose(pipe);
    text = text::trim(text);
    if (status != 0 || text.empty())
        throw Error("git cannot name the commit of the report, so it is not written");
    return text;
}

std::string commit_name()
{
    try {
        return "commit " + source_commit();
    } catch (const Error&) {
        return "a tree that git does not name";
    }
}

}  // namespace haloop::study
