#include "spice/cache.h"

#include "common/error.h"
#include "common/files.h"

#include <cctype>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <sys/stat.h>
#include <vector>
#include <xxhash.h>

namespace justa {

namespace {

namespace fs = std::filesystem;

const std::string entry_tag = "justa-cache";
const std::string entry_format = "1";

std::string hex_of(XXH128_hash_t hash) {
    static const char digits[] = "0123456789abcdef";
    XXH128_canonical_t canonical;
    XXH128_canonicalFromHash(&canonical, hash);
    std::string text;
    for (unsigned char byte : canonical.digest) {
        text += digits[byte >> 4];
        text += digits[byte & 15];
    }
    return text;
}

std::string digest_of(const std::string &text) {
    return hex_of(XXH3_128bits(text.data(), text.size()));
}

// DECK SCANNING

struct Word {
    size_t begin = 0;
    size_t end = 0;
    std::string text;  // without its quotes
};

std::vector<Word> words_of(const std::string &line) {
    std::vector<Word> words;
    size_t at = 0;
    while (at < line.size()) {
        while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at])))
            ++at;
        if (at == line.size())
            break;
        Word word;
        word.begin = at;
        char quote = line[at];
        if (quote == '"' || quote == '\'') {
            size_t close = line.find(quote, at + 1);
            word.end = close == std::string::npos ? line.size() : close + 1;
            word.text = line.substr(at + 1, (close == std::string::npos ? line.size() : close) - at - 1);
        } else {
            while (at < line.size() && !std::isspace(static_cast<unsigned char>(line[at])))
                ++at;
            word.end = at;
            word.text = line.substr(word.begin, at - word.begin);
        }
        at = word.end;
        words.push_back(word);
    }
    return words;
}

// ngspice takes any directive that begins with .inc as an include. A .lib line with one word opens a
// section and names no file.
std::optional<Word> file_named_by(const std::string &line) {
    auto words = words_of(line);
    if (words.size() < 2)
        return std::nullopt;
    std::string directive = lower(words[0].text);
    if (starts_with(directive, ".inc"))
        return words[1];
    if (directive == ".lib" && words.size() >= 3)
        return words[1];
    return std::nullopt;
}

struct Scan {
    std::string text;                // paths blanked
    std::vector<std::string> paths;  // as written
};

Scan scan(const std::string &text) {
    Scan result;
    size_t start = 0;
    while (start < text.size()) {
        size_t stop = text.find('\n', start);
        if (stop == std::string::npos)
            stop = text.size();
        std::string line = text.substr(start, stop - start);
        if (auto file = file_named_by(line)) {
            result.paths.push_back(file->text);
            line = line.substr(0, file->begin) + "FILE" + line.substr(file->end);
        }
        result.text += line;
        if (stop < text.size())
            result.text += '\n';
        start = stop + 1;
    }
    return result;
}

// FILE DIGESTS

struct FileDigest {
    dev_t device = 0;
    ino_t inode = 0;
    off_t size = 0;
    timespec modified{};
    std::string digest;
    std::vector<fs::path> references;  // absolute, in line order
};

std::mutex memo_lock;
std::map<std::string, FileDigest> memo;

bool same_file(const FileDigest &known, const struct stat &status) {
    return known.device == status.st_dev && known.inode == status.st_ino && known.size == status.st_size &&
           known.modified.tv_sec == status.st_mtim.tv_sec && known.modified.tv_nsec == status.st_mtim.tv_nsec;
}

fs::path resolve(const std::string &written, const fs::path &base) {
    fs::path path(written);
    if (path.is_relative())
        path = base / path;
    return path.lexically_normal();
}

FileDigest digest_file(const fs::path &path, const std::string &from) {
    struct stat status;
    if (::stat(path.c_str(), &status) != 0)
        throw InputError(from, "includes " + path.string() + ", which does not exist");
    if (!S_ISREG(status.st_mode))
        throw InputError(from, "includes " + path.string() + ", which is not a file");

    {
        std::lock_guard<std::mutex> hold(memo_lock);
        auto found = memo.find(path.string());
        if (found != memo.end() && same_file(found->second, status))
            return found->second;
    }

    FileDigest file;
    file.device = status.st_dev;
    file.inode = status.st_ino;
    file.size = status.st_size;
    file.modified = status.st_mtim;
    Scan contents = scan(read_text(path.string()));
    file.digest = digest_of(contents.text);
    for (auto &written : contents.paths)
        file.references.push_back(resolve(written, path.parent_path()));

    // File times tick in jiffies, so two writes of one size within the same tick look alike. A file
    // changed in the last two seconds is read again on every use to avoid a stale digest.
    timespec now{};
    ::clock_gettime(CLOCK_REALTIME, &now);
    if (now.tv_sec > status.st_mtim.tv_sec + 1) {
        std::lock_guard<std::mutex> hold(memo_lock);
        memo[path.string()] = file;
    }
    return file;
}

struct KeyState {
    XXH3_state_t *state = nullptr;
    std::map<std::string, size_t> reached;

    void feed(const std::string &text) { XXH3_128bits_update(state, text.data(), text.size()); }
};

// A file reached again, or through a loop, adds its first place in the order instead of its digest
void visit(KeyState &key, const std::vector<fs::path> &references, const std::string &from) {
    for (auto &reference : references) {
        std::error_code error;
        fs::path identity = fs::canonical(reference, error);
        if (error)
            throw InputError(from, "includes " + reference.string() + ", which does not exist");
        auto found = key.reached.find(identity.string());
        if (found != key.reached.end()) {
            key.feed("again " + std::to_string(found->second) + "\n");
            continue;
        }
        key.reached.emplace(identity.string(), key.reached.size());
        FileDigest file = digest_file(reference, from);
        key.feed("file " + file.digest + "\n");
        visit(key, file.references, reference.string());
    }
}

// ENTRIES

std::mutex report_lock;
std::set<std::string> reported;

void report_damage(const std::string &path, const std::string &problem) {
    std::lock_guard<std::mutex> hold(report_lock);
    if (reported.insert(path).second)
        std::cerr << "justa: cache entry " << path << " " << problem << "; the deck runs again\n";
}

std::mutex store_lock;

const char *text_of(const char *value) {
    return value == nullptr ? "" : value;
}

}  // namespace

// FOLDER

std::string cache_folder() {
    return cache_folder([](const char *name) { return std::getenv(name); });
}

std::string cache_folder(const std::function<const char *(const char *)> &environment) {
    std::string own = text_of(environment("JUSTA_CACHE"));
    if (!own.empty())
        return own;
    std::string shared = text_of(environment("XDG_CACHE_HOME"));
    if (!shared.empty())
        return shared + "/justa";
    std::string home = text_of(environment("HOME"));
    if (!home.empty())
        return home + "/.cache/justa";
    return "";
}

// KEY

std::string cache_key(const std::string &deck, const std::string &version) {
    std::unique_ptr<XXH3_state_t, XXH_errorcode (*)(XXH3_state_t *)> state(XXH3_createState(), XXH3_freeState);
    if (!state)
        throw RunError("cannot allocate a hash state for the result cache");
    XXH3_128bits_reset(state.get());
    KeyState key;
    key.state = state.get();

    Scan top = scan(deck);
    key.feed("deck " + std::to_string(top.text.size()) + "\n");
    key.feed(top.text);

    std::vector<fs::path> references;
    fs::path here = fs::current_path();
    for (auto &written : top.paths)
        references.push_back(resolve(written, here));
    visit(key, references, "deck");

    key.feed("ngspice " + version + "\n");
    return hex_of(XXH3_128bits_digest(state.get()));
}

// LOAD AND STORE

std::optional<std::string> included_file(const std::string &line) {
    if (auto file = file_named_by(line))
        return file->text;
    return std::nullopt;
}

std::string cache_path(const std::string &folder, const std::string &key) {
    return folder + "/" + key.substr(0, 2) + "/" + key;
}

std::optional<std::string> cache_load(const std::string &folder, const std::string &key) {
    std::string path = cache_path(folder, key);
    std::error_code error;
    if (!fs::exists(path, error))
        return std::nullopt;

    std::string text;
    try {
        text = read_text(path);
    } catch (const std::exception &) {
        report_damage(path, "cannot be read");
        return std::nullopt;
    }

    size_t end = text.find('\n');
    if (end == std::string::npos) {
        report_damage(path, "has no header line");
        return std::nullopt;
    }
    auto words = split_words(text.substr(0, end));
    if (words.size() != 3 || words[0] != entry_tag || words[1] != entry_format || words[2].size() != 32) {
        report_damage(path, "has a header that does not parse");
        return std::nullopt;
    }
    std::string body = text.substr(end + 1);
    if (digest_of(body) != words[2]) {
        report_damage(path, "does not match its checksum");
        return std::nullopt;
    }
    return body;
}

void cache_store(const std::string &folder, const std::string &key, const std::string &log) {
    // write_atomic names its temporary file by process, so two threads storing one key must take turns
    std::lock_guard<std::mutex> hold(store_lock);
    write_atomic(cache_path(folder, key), entry_tag + " " + entry_format + " " + digest_of(log) + "\n" + log);
}

}  // namespace justa
