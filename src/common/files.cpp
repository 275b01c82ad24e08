#include "common/files.h"

#include "common/error.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cerrno>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace justa {

std::string read_text(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(path, "cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_atomic(const std::string &path, const std::string &text) {
    namespace fs = std::filesystem;
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    fs::path temporary = target;
    temporary += ".tmp." + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            throw InputError(temporary.string(), "cannot be written");
        out << text;
        out.flush();
        if (!out)
            throw InputError(temporary.string(), "write failed");
    }
    fs::rename(temporary, target);
}

std::vector<std::string> files_under(const std::string &folder, const std::string &extension) {
    std::vector<std::string> files;
    for (auto &entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == extension)
            files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    return files;
}

std::vector<std::string> split_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::string line;
    std::istringstream in(text);
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> split_words(const std::string &line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string trim(const std::string &text) {
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos)
        return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

std::string lower(std::string text) {
    for (char &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool starts_with(const std::string &text, const std::string &prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool parse_number(const std::string &word, double &value) {
    if (word.empty())
        return false;
    char *end = nullptr;
    errno = 0;
    double parsed = std::strtod(word.c_str(), &end);
    if (errno != 0 || end != word.c_str() + word.size())
        return false;
    if (!std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

}  // namespace justa
