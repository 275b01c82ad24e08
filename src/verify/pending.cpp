#include "verify/pending.h"

#include "common/error.h"
#include "common/files.h"
#include "common/toml_file.h"

#include <filesystem>
#include <regex>

namespace justa {

std::vector<PendingRow> read_pending_text(const std::string &text, const std::string &where) {
    std::vector<PendingRow> rows;
    int number = 0;
    for (auto &line : split_lines(text)) {
        ++number;
        std::string stripped = trim(line);
        if (stripped.empty() || stripped[0] == '#')
            continue;
        auto words = split_words(stripped);
        if (words.size() < 4)
            throw InputError(where, number, "row " + words[0] + " needs a reason of three words or more");
        PendingRow row;
        row.key = words[0];
        row.reason = trim(stripped.substr(words[0].size()));
        row.line = number;
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow> &rows) {
    // signoff's own accuracy checks, by key, and our gates, by the words of a project row
    static const std::regex signoff_check(R"(^[^:]+:(reference|arcs)(:.*)?$)");
    static const std::regex own_gate(R"((unseen|timed.?path|kit.?median|median.?error|paths?:))", std::regex::icase);
    std::vector<PendingRow> found;
    for (auto &row : rows) {
        bool own = starts_with(row.key, "brief:") || starts_with(row.key, "next:");
        if (std::regex_match(row.key, signoff_check) || (own && std::regex_search(row.key, own_gate)))
            found.push_back(row);
    }
    return found;
}

bool key_matches(const std::string &pattern, const std::string &key) {
    size_t star = pattern.find('*');
    if (star == std::string::npos)
        return pattern == key;
    if (key.compare(0, star, pattern, 0, star) != 0)
        return false;
    std::string rest = pattern.substr(star + 1);
    for (size_t start = star; start <= key.size(); ++start)
        if (key_matches(rest, key.substr(start)))
            return true;
    return false;
}

std::vector<Miss> unlisted(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses) {
    std::vector<Miss> found;
    for (auto &miss : misses) {
        bool listed = false;
        for (auto &row : rows)
            listed = listed || key_matches(row.key, miss.key);
        if (!listed)
            found.push_back(miss);
    }
    return found;
}

std::vector<PendingRow> stale(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses, const std::string &prefix) {
    std::vector<PendingRow> found;
    for (auto &row : rows) {
        if (!starts_with(row.key, prefix))
            continue;
        bool failing = false;
        for (auto &miss : misses)
            failing = failing || miss.key == row.key;
        if (!failing)
            found.push_back(row);
    }
    return found;
}

std::string row_cell(const PendingRow &row, const std::string &prefix) {
    if (!starts_with(row.key, prefix))
        return "";
    std::string rest = row.key.substr(prefix.size());
    return rest.substr(0, rest.find('/'));
}

std::vector<PendingRow> unjudged_pin_load_rows(const std::vector<PendingRow> &rows, const std::set<std::string> &checked) {
    std::vector<PendingRow> found;
    for (auto &row : rows)
        if (starts_with(row.key, pin_load_prefix) && !checked.count(row_cell(row, pin_load_prefix)))
            found.push_back(row);
    return found;
}

Configuration read_configuration(const std::string &path) {
    auto table = parse_toml(path);
    Configuration configuration;
    configuration.name = std::filesystem::path(path).stem().string();
    if (auto name = table["name"]) {
        auto text = name.value<std::string>();
        if (!text || text->empty())
            throw InputError(path, line_of(*name.node()), "name must be a word");
        configuration.name = *text;
    }
    auto corners = table["corner"].as_array();
    if (!corners || corners->empty())
        throw InputError(path, "has no [[corner]]");
    for (auto &entry : *corners) {
        auto corner = entry.as_table();
        auto name = corner ? (*corner)["name"].value<std::string>() : std::nullopt;
        if (!name)
            throw InputError(path, line_of(entry), "a [[corner]] without a name");
        configuration.corners.push_back(*name);
    }
    auto cells = table["library"]["cells"].as_array();
    if (!cells || cells->empty())
        throw InputError(path, "has no [library] cells");
    for (auto &entry : *cells) {
        auto cell = entry.value<std::string>();
        if (!cell)
            throw InputError(path, line_of(entry), "a cell of [library] is not a name");
        configuration.cells.push_back(*cell);
    }
    return configuration;
}

std::vector<std::string> left_out_keys(const std::string &cell, const std::string &corner,
                                       const std::vector<Configuration> &configurations) {
    std::vector<std::string> keys;
    for (auto &configuration : configurations)
        for (auto &judged : configuration.corners)
            if (judged == corner)
                keys.push_back(configuration.name + ":liberty:" + cell + "/" + corner + "/present");
    if (keys.empty())
        throw InputError(corner, "no signoff configuration judges this corner, so a cell left out of it has no key");
    return keys;
}

std::vector<std::string> gate_errors(const std::vector<PendingRow> &rows, const std::vector<Miss> &left_out,
                                     const std::vector<Miss> &pin_load_misses, const std::set<std::string> &checked,
                                     const std::vector<Configuration> &configurations, const std::string &where) {
    const std::string &prefix = pin_load_prefix;
    std::set<std::string> known;
    for (auto &configuration : configurations)
        known.insert(configuration.cells.begin(), configuration.cells.end());

    std::vector<std::string> errors;
    for (auto &row : accuracy_rows(rows))
        errors.push_back(where + ":" + std::to_string(row.line) + ": accuracy check " + row.key + " may not stand on the pending list");
    for (auto &misses : {left_out, pin_load_misses})
        for (auto &miss : unlisted(rows, misses))
            errors.push_back(miss.key + " (" + miss.summary + ") is not in " + where);
    for (auto &row : stale(rows, pin_load_misses, prefix))
        if (checked.count(row_cell(row, prefix)))
            errors.push_back(where + ":" + std::to_string(row.line) + ": " + row.key + " no longer misses; remove the row");
    for (auto &row : rows)
        if (starts_with(row.key, prefix) && !known.count(row_cell(row, prefix)))
            errors.push_back(where + ":" + std::to_string(row.line) + ": " + row.key + " names a cell that no configuration holds");
    return errors;
}

}  // namespace justa
