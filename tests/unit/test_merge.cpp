#include "common/error.h"
#include "verify/merge.h"
#include "verify/pending.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/merge/";

// One corner of two cells: cell_a passes, and cell_b's report is the one named
std::vector<MergedCell> two_cells(const std::string &report_b) {
    return {{"cell_a", cases + "cell_a.lib", cases + "cell_a.unseen.json"}, {"cell_b", cases + "cell_b.lib", cases + report_b}};
}

}  // namespace

TEST_CASE("a cell that missed its unseen points is left out of the merge and fails the gate unless listed", "[merge]") {
    auto merged = merge_library("corner_a", cases + "header.lib", two_cells("cell_b_fails.unseen.json"));
    CHECK_THAT(merged.text, ContainsSubstring("cell (cell_a)"));
    CHECK_THAT(merged.text, !ContainsSubstring("cell (cell_b)"));
    CHECK(merged.text.substr(merged.text.size() - 2) == "}\n");
    REQUIRE(merged.left_out.size() == 1);
    CHECK(merged.left_out[0].first == "cell_b");
    CHECK(merged.left_out[0].second == "worst unseen-point error 6.3% in B->Y cell_fall");

    std::vector<Miss> left_out;
    auto full = read_configuration(cases + "full.toml");
    for (auto &key : left_out_keys("cell_b", "corner_a", {full}))
        left_out.push_back({key, merged.left_out[0].second});
    REQUIRE(left_out.size() == 1);
    CHECK(left_out[0].key == "justa_full:liberty:cell_b/corner_a/present");
    auto unlisted = gate_errors({}, left_out, {}, {}, {full}, "pending");
    REQUIRE(unlisted.size() == 1);
    CHECK_THAT(unlisted[0], ContainsSubstring("justa_full:liberty:cell_b/corner_a/present") && ContainsSubstring("6.3%"));
    CHECK(gate_errors({{"justa_full:liberty:cell_b/corner_a/present", "misses by 6.3% in B to Y cell_fall", 1}}, left_out, {}, {},
                      {full}, "pending")
              .empty());
}

TEST_CASE("both cells passing are both merged, in the order given", "[merge]") {
    std::vector<MergedCell> cells{{"cell_a", cases + "cell_a.lib", cases + "cell_a.unseen.json"}};
    auto merged = merge_library("corner_a", cases + "header.lib", cells);
    CHECK(merged.left_out.empty());
    CHECK(merged.text == "library (justa_corner_a) {\n  time_unit : \"1ns\";\n  cell (cell_a) {\n    area : 1;\n  }\n}\n");
}

TEST_CASE("a garbled, missing, one-arc or foreign unseen report fails the merge instead of leaving the cell out", "[merge]") {
    auto header = cases + "header.lib";
    CHECK_THROWS_AS(merge_library("corner_a", header, two_cells("cell_b_garbled.unseen.json")), InputError);
    CHECK_THROWS_MATCHES(merge_library("corner_a", header, two_cells("cell_b_missing.unseen.json")), InputError,
                         MessageMatches(ContainsSubstring("cell_b_missing.unseen.json")));
    CHECK_THROWS_MATCHES(merge_library("corner_a", header, two_cells("cell_b_one_arc.unseen.json")), InputError,
                         MessageMatches(ContainsSubstring("checks B:Y alone, so it cannot stand for the cell")));
    CHECK_THROWS_MATCHES(merge_library("corner_a", header, two_cells("cell_b_other_corner.unseen.json")), InputError,
                         MessageMatches(ContainsSubstring("is not the report of cell_b at corner_a")));
    CHECK_THROWS_MATCHES(merge_library("corner_a", cases + "no_header.lib", two_cells("cell_b_fails.unseen.json")), InputError,
                         MessageMatches(ContainsSubstring("no_header.lib")));
}
