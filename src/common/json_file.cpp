#include "common/json_file.h"

#include "common/error.h"
#include "common/files.h"

namespace justa {

nlohmann::json read_json(const std::string &path) {
    try {
        return nlohmann::json::parse(read_text(path));
    } catch (const nlohmann::json::parse_error &error) {
        throw InputError(path, error.what());
    }
}

void write_json(const std::string &path, const nlohmann::json &value) { write_atomic(path, value.dump(1) + "\n"); }

}  // namespace justa
