#include "common/error.h"
#include "verify/pending.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

std::vector<PendingRow> rows_of(const std::vector<std::string> &keys) {
    std::vector<PendingRow> rows;
    int line = 0;
    for (auto &key : keys)
        rows.push_back({key, "waits for the next release", ++line});
    return rows;
}

std::vector<std::string> keys_of(const std::vector<PendingRow> &rows) {
    std::vector<std::string> keys;
    for (auto &row : rows)
        keys.push_back(row.key);
    return keys;
}

}  // namespace

TEST_CASE("pending rows", "[pending]") {
    std::string text = "# open items\n"
                       "\n"
                       "justa:liberty:cell/corner/present   cells are not all written yet\n"
                       "   # indented comment\n"
                       "brief:salatch  the sense amplifier latch is not drawn\n";
    auto rows = read_pending_text(text, "pending.txt");

    REQUIRE(rows.size() == 2);
    CHECK(rows[0].key == "justa:liberty:cell/corner/present");
    CHECK(rows[0].reason == "cells are not all written yet");
    CHECK(rows[0].line == 3);
    CHECK(rows[1].key == "brief:salatch");
    CHECK(rows[1].line == 5);
}

TEST_CASE("a pending row needs a reason of three words", "[pending]") {
    std::string text = "# open items\n"
                       "brief:salatch  the latch is not drawn\n"
                       "brief:kit-median  not yet\n";
    CHECK(read_pending_text("brief:kit-median  not yet drawn\n", "pending.txt").size() == 1);
    CHECK_THROWS_MATCHES(read_pending_text(text, "pending.txt"), InputError,
                         MessageMatches(ContainsSubstring("pending.txt:3: row brief:kit-median needs a reason of three words or more")));
    CHECK_THROWS_MATCHES(read_pending_text("brief:salatch\n", "pending.txt"), InputError,
                         MessageMatches(ContainsSubstring("pending.txt:1: row brief:salatch needs a reason of three words or more")));
}

TEST_CASE("accuracy checks may not stand on the list", "[pending]") {
    auto flagged = keys_of(accuracy_rows(rows_of({"justa:reference", "justa:arcs:foo", "brief:unseen-points",
                                                  "brief:timed-paths", "brief:kit-median",
                                                  "justa:liberty:cell/corner/present", "brief:salatch",
                                                  "next:sg13g2-twins"})));
    CHECK(flagged == std::vector<std::string>{"justa:reference", "justa:arcs:foo", "brief:unseen-points",
                                              "brief:timed-paths", "brief:kit-median"});
}

// LISTED MISSES

TEST_CASE("a miss of our own check must be listed, and a listed row must still miss", "[pending]") {
    const std::string prefix = "brief:pin-load:";
    std::vector<Miss> misses = {{prefix + "cell_a/A/rise/inv_1", "-3.24%"}, {prefix + "cell_b/S0/fall/inv_2", "+3.10%"}};

    SECTION("both listed") {
        auto rows = rows_of({"brief:salatch", prefix + "cell_b/S0/fall/inv_2", prefix + "cell_a/A/rise/inv_1"});
        CHECK(unlisted(rows, misses).empty());
        CHECK(stale(rows, misses, prefix).empty());
    }
    SECTION("one not listed, in either order") {
        auto rows = rows_of({prefix + "cell_a/A/rise/inv_1"});
        auto missing = unlisted(rows, misses);
        REQUIRE(missing.size() == 1);
        CHECK(missing[0].key == prefix + "cell_b/S0/fall/inv_2");
        std::vector<Miss> reversed = {misses[1], misses[0]};
        missing = unlisted(rows, reversed);
        REQUIRE(missing.size() == 1);
        CHECK(missing[0].key == prefix + "cell_b/S0/fall/inv_2");
    }
    SECTION("a row for an item that passes is stale") {
        auto rows = rows_of({prefix + "cell_a/A/rise/inv_1", prefix + "cell_b/S0/fall/inv_2", prefix + "cell_a/A/fall/inv_1"});
        CHECK(keys_of(stale(rows, misses, prefix)) == std::vector<std::string>{prefix + "cell_a/A/fall/inv_1"});
    }
    SECTION("a near key does not list a miss") {
        auto rows = rows_of({prefix + "cell_a/A/rise/inv_2", prefix + "cell_b/S0/fall/inv_2"});
        CHECK(unlisted(rows, misses).size() == 1);
        CHECK(stale(rows, misses, prefix).size() == 1);
    }
    SECTION("no miss and no row") {
        CHECK(unlisted(rows_of({"brief:salatch"}), {}).empty());
        CHECK(stale(rows_of({"brief:salatch"}), {}, prefix).empty());
    }
}
