#pragma once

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

// Misses that no row lists
std::vector<Miss> unlisted(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses);

// Rows under a prefix that list no miss, so must be removed
std::vector<PendingRow> stale(const std::vector<PendingRow> &rows, const std::vector<Miss> &misses, const std::string &prefix);

}  // namespace justa
