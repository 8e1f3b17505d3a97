#include "spice/cache.hpp"

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <openssl/evp.h>
#include <sys/file.h>
#include <unistd.h>

#include "error.hpp"
#include "spice/pool.hpp"
#include "text.hpp"

namespace haloop::spice {

namespace {

using text::trim;

namespace fs = std::filesystem;

// Raised whenever an older entry can no longer be trusted. Entries of format 1 were written while two processes
// could share a run folder, and any of them may hold another deck's figures.
constexpr const char* cache_format = "2";

struct Split {
    std::string title;
    std::string body;
};

Split split_title(const std::string& text)
{
    const auto end = text.find('\n');
    if (end == std::string::npos || trim(text.substr(0, end)).empty()) {
        throw Error("a deck must start with a title line and hold more below it");
    }
    return {trim(text.substr(0, end)), text.substr(end + 1)};
}

class Sha256 {
public:
    Sha256() : context(EVP_MD_CTX_new())
    {
        if (context == nullptr || EVP_DigestInit_ex(context, EVP_sha256(), nullptr) != 1) {
            EVP_MD_CTX_free(context);
            throw Error("cannot start a SHA-256 digest");
        }
    }
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;
    ~Sha256() { EVP_MD_CTX_free(context); }

    void add(const char* data, std::size_t size)
    {
        if (EVP_DigestUpdate(context, data, size) != 1) {
            throw Error("SHA-256 digest failed");
        }
    }

    // A label and the length go first, so that no two sets of parts give the same stream.
    void add_part(const std::string& label, const std::string& bytes)
    {
        const auto head = label + " " + std::to_string(bytes.size()) + "\n";
        add(head.data(), head.size());
        add(bytes.data(), bytes.size());
    }

    std::string hex()
    {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context, digest, &size) != 1) {
            throw Error("SHA-256 digest failed");
        }
        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int index = 0; index < size; ++index) {
            text += digits[digest[index] >> 4];
            text += digits[digest[index] & 15];
        }
        return text;
    }

private:
    EVP_MD_CTX* context;
};

std::string file_digest(const fs::path& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file || fs::is_directory(path)) {
        throw Error("loaded file " + path.string() + " is missing or unreadable");
    }
    // digest in 64 KiB blocks
    Sha256 digest;
    std::vector<char> buffer(1 << 16);
    while (file) {
        file.read(buffer.data(), static_cast<std::streamsize>(buffer.size()));
        digest.add(buffer.data(), static_cast<std::size_t>(file.gcount()));
    }
    if (file.bad()) {
        throw Error("cannot read loaded file " + path.string());
    }
    return digest.hex();
}

std::atomic<unsigned long> temporary_count{0};

// removed where a step fails
void write_synced(const fs::path& path, const std::string& text)
{
    const int file = open(path.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0644);
    if (file < 0) {
        throw Error("cannot create " + path.string() + ": " + std::strerror(errno));
    }
    // write until done
    std::size_t written = 0;
    while (written < text.size()) {
        const auto count = write(file, text.data() + written, text.size() - written);
        if (count < 0 && errno == EINTR) {
            continue;
        }
        if (count <= 0) {
            const int error = errno;
            close(file);
            unlink(path.c_str());
            throw Error("cannot write " + path.string() + ": " + std::strerror(error));
        }
        written += static_cast<std::size_t>(count);
    }

    // sync and close
    if (fsync(file) != 0 || close(file) != 0) {
        const int error = errno;
        unlink(path.c_str());
        throw Error("cannot write " + path.string() + ": " + std::strerror(error));
    }
}

}  // namespace

std::string deck_key(const Deck& deck, const std::string& spiceinit, const std::string& version,
                     std::map<fs::path, std::string>& digests)
{
    Sha256 digest;
    digest.add_part("format", cache_format);
    digest.add_part("deck", split_title(deck.text).body);

    // loaded files by digest
    for (const auto& path : deck.loads) {
        auto known = digests.find(path);
        if (known == digests.end()) {
            known = digests.emplace(path, file_digest(path)).first;
        }
        digest.add_part("load", known->second);
    }

    // spiceinit and version
    digest.add_part("spiceinit", spiceinit);
    digest.add_part("version", version);
    return digest.hex();
}

std::string cache_key(const Deck& deck, const std::string& spiceinit, const std::string& version)
{
    std::map<fs::path, std::string> digests;
    return deck_key(deck, spiceinit, version, digests);
}

std::string titled_text(const Deck& deck, const std::string& key)
{
    const auto split = split_title(deck.text);
    return split.title + " key " + key + "\n" + split.body;
}

fs::path entry_path(const fs::path& cache, const std::string& key)
{
    return cache / key.substr(0, 2) / (key + ".meas");
}

KeyLock::KeyLock(const fs::path& cache, const std::string& key)
{
    // lock file
    const auto folder = cache / "locks";
    fs::create_directories(folder);
    const auto path = folder / (key + ".lock");
    descriptor = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor < 0) {
        throw Error("can't open the lock " + path.string() + ": " + std::strerror(errno));
    }

    // blocking flock
    while (flock(descriptor, LOCK_EX) != 0) {
        if (errno != EINTR) {
            const int code = errno;
            close(descriptor);
            throw Error("can't lock " + path.string() + ": " + std::strerror(code));
        }
    }
}

KeyLock::~KeyLock()
{
    close(descriptor);
}

void store(const fs::path& cache, const std::string& key, const std::vector<std::string>& lines)
{
    // temporary name
    const auto entry = entry_path(cache, key);
    const auto folder = entry.parent_path();
    fs::create_directories(folder);
    const auto temporary = folder / (key + ".meas.tmp." + std::to_string(getpid()) + "." +
                                     std::to_string(temporary_count++));

    // entry text
    std::string text;
    for (const auto& line : lines) {
        text += line + "\n";
    }

    // sync, then rename
    write_synced(temporary, text);
    if (rename(temporary.c_str(), entry.c_str()) != 0) {
        const int error = errno;
        unlink(temporary.c_str());
        throw Error("cannot rename " + temporary.string() + ": " + std::strerror(error));
    }
}

std::optional<std::string> read_text(const fs::path& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file) {
        return std::nullopt;
    }
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
    file.close();
    if (!file) {
        throw Error("cannot write " + path.string());
    }
}

}  // namespace haloop::spice
