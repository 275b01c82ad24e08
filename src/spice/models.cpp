#include "spice/models.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"

#include <filesystem>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <vector>
#include <xxhash.h>
#include <fmt/format.h>

namespace justa {

namespace {

namespace fs = std::filesystem;

// A statement with its continuation lines, as written
struct Statement {
    std::string kind;  // param, option, subckt, model or other
    std::string name;  // lower case, for subckt and model
    std::string text;
};

struct Reader {
    std::vector<Statement> statements;
    std::vector<std::string> opened;  // files in reading order, to stop a loop of includes
};

std::vector<std::string> tokens_of(const std::string &text) {
    std::vector<std::string> tokens;
    std::string token;
    for (char c : text) {
        if (std::isspace(static_cast<unsigned char>(c)) || std::string("=(){}'\",").find(c) != std::string::npos) {
            if (!token.empty())
                tokens.push_back(lower(token));
            token.clear();
        } else {
            token += c;
        }
    }
    if (!token.empty())
        tokens.push_back(lower(token));
    return tokens;
}

// Lines joined with their + continuations; comment lines dropped
std::vector<std::pair<int, std::string>> logical_lines(const std::string &text) {
    std::vector<std::pair<int, std::string>> lines;
    int number = 0;
    for (auto &line : split_lines(text)) {
        ++number;
        std::string bare = trim(line);
        if (bare.empty() || bare[0] == '*')
            continue;
        if (bare[0] == '+' && !lines.empty()) {
            lines.back().second += "\n" + line;
            continue;
        }
        lines.emplace_back(number, line);
    }
    return lines;
}

void read_file(Reader &reader, const fs::path &path, const std::string &section);

void read_lines(Reader &reader, const std::vector<std::pair<int, std::string>> &lines, size_t from, size_t to,
                const fs::path &path) {
    std::string where = path.string();
    for (size_t k = from; k < to; ++k) {
        auto &[number, text] = lines[k];
        auto words = split_words(text);
        std::string directive = lower(words.at(0));
        std::string at = fmt::format("{}:{}", where, number);

        if (directive == ".subckt") {
            if (words.size() < 2)
                throw InputError(at, ".subckt has no name");
            Statement block{"subckt", lower(words[1]), text};
            int depth = 1;
            size_t end = k + 1;
            for (; end < to && depth > 0; ++end) {
                std::string inner = lower(split_words(lines[end].second).at(0));
                if (inner == ".subckt")
                    ++depth;
                else if (inner == ".ends")
                    --depth;
                block.text += "\n" + lines[end].second;
            }
            if (depth > 0)
                throw InputError(at, ".subckt " + words[1] + " has no .ends");
            reader.statements.push_back(block);
            k = end - 1;
        } else if (directive == ".model") {
            if (words.size() < 2)
                throw InputError(at, ".model has no name");
            reader.statements.push_back({"model", lower(words[1]), text});
        } else if (directive == ".param") {
            reader.statements.push_back({"param", "", text});
        } else if (starts_with(directive, ".option")) {
            reader.statements.push_back({"option", "", text});
        } else if (starts_with(directive, ".inc")) {
            auto file = included_file(text);
            if (!file)
                throw InputError(at, ".include names no file");
            read_file(reader, path.parent_path() / *file, "");
        } else if (directive == ".lib") {
            auto file = included_file(text);
            if (!file)
                throw InputError(at, ".lib inside a section must name a file and a section");
            read_file(reader, path.parent_path() / *file, lower(words.back()));
        } else if (directive == ".end") {
            break;
        } else if (directive == ".ends" || directive == ".endl") {
            throw InputError(at, directive + " without its opening line");
        } else {
            reader.statements.push_back({"other", "", text});
        }
    }
}

void read_file(Reader &reader, const fs::path &path, const std::string &section) {
    std::string name = fs::weakly_canonical(path).string() + (section.empty() ? "" : " " + section);
    for (auto &open : reader.opened)
        if (open == name)
            throw InputError(path.string(), "is included again from itself");
    reader.opened.push_back(name);

    auto lines = logical_lines(read_text(path.string()));
    size_t from = 0, to = lines.size();
    if (!section.empty()) {
        bool found = false;
        for (size_t k = 0; k < lines.size() && !found; ++k) {
            auto words = split_words(lines[k].second);
            if (words.size() == 2 && lower(words[0]) == ".lib" && lower(words[1]) == section) {
                from = k + 1;
                found = true;
            }
        }
        if (!found)
            throw InputError(path.string(), "has no section " + section);
        to = from;
        while (to < lines.size() && lower(split_words(lines[to].second).at(0)) != ".endl")
            ++to;
        if (to == lines.size())
            throw InputError(path.string(), "section " + section + " has no .endl");
    }
    read_lines(reader, lines, from, to, path);
    reader.opened.pop_back();
}

// The name an element line instances, for the kinds whose model must be defined
std::string instanced(const std::string &line) {
    std::vector<std::string> words;
    for (auto &word : split_words(line)) {
        if (word.find('=') != std::string::npos)
            break;
        words.push_back(word);
    }
    if (words.empty())
        return "";
    char kind = char(std::tolower(static_cast<unsigned char>(words[0][0])));
    if (kind == 'x' && words.size() >= 2)
        return lower(words.back());
    if (kind == 'm' && words.size() >= 6)
        return lower(words[5]);
    return "";
}

// The kit's files are read once a process; decks of many cells share them
const Reader &section_of(const std::string &library, const std::string &section) {
    static std::mutex lock;
    static std::map<std::string, std::unique_ptr<Reader>> read;
    std::lock_guard<std::mutex> hold(lock);
    auto &known = read[library + "\n" + section];
    if (!known) {
        auto reader = std::make_unique<Reader>();
        read_file(*reader, library, section);
        known = std::move(reader);
    }
    return *known;
}

}  // namespace

std::string model_subset(const std::string &library, const std::string &section, const std::string &netlist_text) {
    const Reader &reader = section_of(library, lower(section));

    std::map<std::string, const Statement *> defined;
    for (auto &statement : reader.statements)
        if (statement.kind == "subckt" || statement.kind == "model")
            defined[statement.name] = &statement;

    // NAMES THE NETLIST USES
    auto netlist_lines = logical_lines(netlist_text);
    std::set<std::string> own;
    for (auto &[number, text] : netlist_lines) {
        auto words = split_words(text);
        if (lower(words[0]) == ".subckt" && words.size() >= 2)
            own.insert(lower(words[1]));
    }
    std::set<std::string> needed;
    std::vector<std::string> waiting;
    for (auto &[number, text] : netlist_lines) {
        std::string name = instanced(text);
        if (!name.empty() && !own.count(name) && !defined.count(name))
            throw InputError(fmt::format("line {} of the netlist", number),
                             name + " is defined neither there nor in section " + section + " of " + library);
        for (auto &token : tokens_of(text))
            if (defined.count(token) && needed.insert(token).second)
                waiting.push_back(token);
    }

    // NAMES THOSE DEFINITIONS USE
    while (!waiting.empty()) {
        std::string name = waiting.back();
        waiting.pop_back();
        for (auto &token : tokens_of(defined.at(name)->text))
            if (defined.count(token) && needed.insert(token).second)
                waiting.push_back(token);
    }

    std::string text = "* section " + section + " of " + fs::path(library).filename().string() + ", cut down by justa to the devices of one netlist\n";
    text += ".lib " + section + "\n";
    for (auto &statement : reader.statements)
        if (statement.kind == "param" || statement.kind == "option" || statement.kind == "other" ||
            needed.count(statement.name))
            text += statement.text + "\n";
    return text + ".endl " + section + "\n";
}

std::string model_subset_file(const std::string &library, const std::string &section, const std::string &netlist,
                              const std::string &folder) {
    std::string text = model_subset(library, section, read_text(netlist));
    XXH64_hash_t digest = XXH3_64bits(text.data(), text.size());
    std::string path = fmt::format("{}/models/{}-{:016x}.spice", folder, lower(section), digest);
    if (!fs::exists(path)) {
        fs::create_directories(fs::path(path).parent_path());
        write_atomic(path, text);
    }
    return path;
}

}  // namespace justa
