#pragma once

#include <nlohmann/json.hpp>
#include <string>

namespace justa {

nlohmann::json read_json(const std::string &path);
void write_json(const std::string &path, const nlohmann::json &value);

}  // namespace justa
