#pragma once

#include <set>
#include <string>
#include <vector>

namespace justa {

struct PendingRow {
    std::string key, reason;
    int line = 0;
};

// Rows of 'KEY  reason'; # starts a comment line. A row with no reason fails.
std::vector<PendingRow> read_pending_text(const std::string &text, const std::string &where);

// An accuracy gate (kit median, unseen points, timed paths) may never stand on the list
std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow> &rows);

// A failed item of one of our own checks, by its pending key
struct Miss {
    std::string key, summary;
};

std::vector<Miss> unlisted(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses);

// Rows under a prefix that list no miss, so must be removed
std::vector<PendingRow> stale(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses, const std::string &prefix);

// The cell of a row under a prefix, the key's part up to its first '/' (brief:pin-load:CELL/PIN/EDGE/DRIVER)
std::string row_cell(const PendingRow &row, const std::string &prefix);

// Rows of the delay-matched pin check, and those whose cell has no report among the checked cells
inline const std::string pin_load_prefix = "brief:pin-load:";
std::vector<PendingRow> unjudged_pin_load_rows(const std::vector<PendingRow> &rows, const std::set<std::string> &checked);

// A row key with * matches any run of characters, as signoff reads it
bool key_matches(const std::string &pattern, const std::string &key);

// SIGNOFF CONFIGURATIONS
// A configuration's name (its 'name' key, or the file's name) and the corners that it judges
struct Configuration {
    std::string name;
    std::vector<std::string> corners;
    std::vector<std::string> cells;  // [library] cells
};

Configuration read_configuration(const std::string &path);

// GATE
// A cell that missed its unseen points is left out of its corner's library and listed as not present,
// once under the name of every configuration that judges the corner. A corner that none judges fails.
std::vector<std::string> left_out_keys(const std::string &cell, const std::string &corner,
                                       const std::vector<Configuration> &configurations);

// What the list fails to answer for: an accuracy row, a left-out cell or a pin-load miss that no row lists,
// a pin-load row of a cell whose report was read (checked) that no longer misses, and a pin-load row of a
// cell that no configuration holds. A row of a known cell with no report here is judged where it has one
// (the full set's gate). Empty when the gate passes.
std::vector<std::string> gate_errors(const std::vector<PendingRow> &rows, const std::vector<Miss> &left_out,
                                     const std::vector<Miss> &pin_load_misses, const std::set<std::string> &checked,
                                     const std::vector<Configuration> &configurations, const std::string &where);

}  // namespace justa
