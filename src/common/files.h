#pragma once

#include <string>
#include <vector>

namespace justa {

std::string read_text(const std::string &path);

// Written under a temporary name and renamed, so a failed run leaves nothing half written
void write_atomic(const std::string &path, const std::string &text);

// Every file under folder, at any depth, whose name ends in extension (".log"), in sorted order
std::vector<std::string> files_under(const std::string &folder, const std::string &extension);

std::vector<std::string> split_lines(const std::string &text);
std::vector<std::string> split_words(const std::string &line);
std::string trim(const std::string &text);
std::string lower(std::string text);
bool starts_with(const std::string &text, const std::string &prefix);

// A strict number: the whole word must parse
bool parse_number(const std::string &word, double &value);

}  // namespace justa
