#include "common/error.h"
#include "verify/figures.h"
#include "verify/pending.h"
#include "verify/pin_load.h"
#include "verify/unseen.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;
using nlohmann::json;

namespace {

json table(const std::string &kind, double pct, double ps, bool pass, const std::string &related = "A") {
    return {{"table", kind}, {"related", related}, {"output", "Y"}, {"worst_error_pct", pct}, {"worst_error_ps", ps},
            {"worst_slew_interval", 1}, {"worst_load_interval", 2}, {"pass", pass}};
}

json report(const std::vector<json> &tables) {
    bool pass = true;
    for (auto &entry : tables)
        pass = pass && entry.at("pass").get<bool>();
    return {{"cell", "cell_a"}, {"corner", "corner_a"}, {"arc", nullptr}, {"pass", pass}, {"tables", tables}};
}

json pin_check(const std::string &pin, const std::string &edge, double pct, bool pass) {
    return {{"pin", pin}, {"edge", edge}, {"driver", "sky130_fd_sc_hd__inv_1"}, {"error_pct", pct}, {"pass", pass}};
}

std::vector<PendingRow> rows_of(const std::vector<std::string> &keys) {
    std::vector<PendingRow> rows;
    int line = 0;
    for (auto &key : keys)
        rows.push_back({key, "stands open with its measured error", ++line});
    return rows;
}

}  // namespace

// UNSEEN VERDICT

TEST_CASE("the unseen verdict names the failed table with the largest error, in both orders", "[gate]") {
    auto six = table("cell_rise", -6.0, -12.0, false), seven = table("cell_fall", 7.0, 14.0, false);
    CHECK(unseen_verdict(report({six, seven}), "r.json").summary == "worst unseen-point error 7.0% in A->Y cell_fall");
    CHECK(unseen_verdict(report({seven, six}), "r.json").summary == "worst unseen-point error 7.0% in A->Y cell_fall");
    CHECK_FALSE(unseen_verdict(report({seven, six}), "r.json").pass);

    // A failed table is named over a passing one with a larger error
    auto passing = table("rise_transition", 9.0, 1.0, true);
    CHECK_THAT(unseen_verdict(report({passing, six}), "r.json").summary, ContainsSubstring("cell_rise"));
}

TEST_CASE("of equal unseen errors the first table is named", "[gate]") {
    auto first = table("cell_rise", 6.0, 12.0, false, "S0"), second = table("cell_rise", -6.0, -12.0, false, "S1");
    CHECK_THAT(unseen_verdict(report({first, second}), "r.json").summary, ContainsSubstring("S0->Y"));
    CHECK_THAT(unseen_verdict(report({second, first}), "r.json").summary, ContainsSubstring("S1->Y"));
}

TEST_CASE("a passing unseen report, and garbled ones that fail", "[gate]") {
    auto good = unseen_verdict(report({table("cell_rise", 1.0, 2.0, true)}), "r.json");
    CHECK(good.pass);
    CHECK(good.summary == "pass");

    CHECK_THROWS_MATCHES(unseen_verdict(report({}), "r.json"), InputError, MessageMatches(ContainsSubstring("r.json: holds no table")));
    CHECK_THROWS_MATCHES(unseen_verdict(json{{"arc", nullptr}, {"pass", true}}, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: ") && ContainsSubstring("'tables' not found")));
    auto torn = report({table("cell_rise", 1.0, 2.0, true)});
    torn["tables"][0].erase("worst_error_pct");
    CHECK_THROWS_MATCHES(unseen_verdict(torn, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: ") && ContainsSubstring("'worst_error_pct' not found")));
    auto contradicts = report({table("cell_rise", 9.0, 18.0, false)});
    contradicts["pass"] = true;
    CHECK_THROWS_MATCHES(unseen_verdict(contradicts, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: says pass is true against its tables")));
}

TEST_CASE("a one-arc unseen report never stands for its cell", "[gate]") {
    auto one_arc = report({table("cell_rise", 1.0, 2.0, true, "S0")});
    one_arc["arc"] = "S0:Y";
    CHECK_THROWS_MATCHES(unseen_verdict(one_arc, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: checks S0:Y alone, so it cannot stand for the cell")));
    CHECK(unseen_verdict(one_arc, "r.json", ArcName{"S0", "Y"}).pass);
    CHECK_THROWS_MATCHES(unseen_verdict(one_arc, "r.json", ArcName{"S4", "Y"}), InputError,
                         MessageMatches(ContainsSubstring("r.json: checks S0:Y, not S4:Y alone")));

    // A whole cell's report does not answer for one arc, and a report that says neither is garbled
    auto whole = report({table("cell_rise", 1.0, 2.0, true, "S0")});
    CHECK_THROWS_MATCHES(unseen_verdict(whole, "r.json", ArcName{"S0", "Y"}), InputError,
                         MessageMatches(ContainsSubstring("r.json: checks the whole cell, not S0:Y alone")));
    whole.erase("arc");
    CHECK_THROWS_MATCHES(unseen_verdict(whole, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: ") && ContainsSubstring("'arc' not found")));
    whole["arc"] = 7;
    CHECK_THROWS_MATCHES(unseen_verdict(whole, "r.json"), InputError,
                         MessageMatches(ContainsSubstring("r.json: arc must be null or RELATED:OUTPUT")));
}

// PIN-LOAD MISSES

TEST_CASE("pin-load misses by their pending keys", "[gate]") {
    json pins{{"cell", "cell_a"},
              {"pass", false},
              {"checks", {pin_check("A", "rise", -3.24, false), pin_check("A", "fall", 1.0, true)}}};
    auto misses = pin_load_misses(pins, "p.json");
    REQUIRE(misses.size() == 1);
    CHECK(misses[0].key == "brief:pin-load:cell_a/A/rise/inv_1");
    CHECK(misses[0].summary == "-3.24%");

    json empty{{"cell", "cell_a"}, {"pass", true}, {"checks", json::array()}};
    CHECK_THROWS_MATCHES(pin_load_misses(empty, "p.json"), InputError, MessageMatches(ContainsSubstring("p.json: holds no pin")));
    json contradicts = pins;
    contradicts["pass"] = true;
    CHECK_THROWS_MATCHES(pin_load_misses(contradicts, "p.json"), InputError,
                         MessageMatches(ContainsSubstring("p.json: says pass against its checks")));
    json torn = pins;
    torn["checks"][0].erase("edge");
    CHECK_THROWS_MATCHES(pin_load_misses(torn, "p.json"), InputError,
                         MessageMatches(ContainsSubstring("p.json: ") && ContainsSubstring("'edge' not found")));
}

// GATE

TEST_CASE("the gate over the pending list", "[gate]") {
    Configuration fresh{"justa", {"corner_a"}, {"cell_a", "cell_b"}};
    std::vector<Miss> left_out;
    for (auto &key : left_out_keys("cell_a", "corner_a", {fresh}))
        left_out.push_back({key, "worst unseen-point error 7.0% in A->Y cell_fall"});
    std::vector<Miss> misses = {{"brief:pin-load:cell_a/A/rise/inv_1", "-3.24%"}};

    SECTION("every miss listed") {
        auto rows = rows_of({"justa:liberty:cell_a/corner_a/present", "brief:pin-load:cell_a/A/rise/inv_1", "brief:salatch"});
        CHECK(gate_errors(rows, left_out, misses, {"cell_a"}, {fresh}, "pending").empty());
    }
    SECTION("a left-out cell not listed") {
        auto errors = gate_errors(rows_of({"brief:pin-load:cell_a/A/rise/inv_1"}), left_out, misses, {"cell_a"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("justa:liberty:cell_a/corner_a/present"));
    }
    SECTION("a pin-load miss not listed") {
        auto errors = gate_errors(rows_of({"justa:liberty:cell_a/corner_a/present"}), left_out, misses, {"cell_a"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("-3.24%"));
    }
    SECTION("a pin-load row that no longer misses") {
        auto rows = rows_of({"brief:pin-load:cell_a/A/rise/inv_1", "brief:pin-load:cell_a/B/fall/inv_2"});
        auto errors = gate_errors(rows, {}, misses, {"cell_a"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("pending:2: brief:pin-load:cell_a/B/fall/inv_2 no longer misses"));
    }
    SECTION("a pin-load row of a cell with no report here is left to the gate that reads one") {
        auto rows = rows_of({"brief:pin-load:cell_a/A/rise/inv_1", "brief:pin-load:cell_b/B/fall/inv_2"});
        CHECK(gate_errors(rows, {}, misses, {"cell_a"}, {fresh}, "pending").empty());
        auto errors = gate_errors(rows, {}, misses, {"cell_a", "cell_b"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("pending:2: brief:pin-load:cell_b/B/fall/inv_2 no longer misses"));
    }
    SECTION("a pin-load row of a cell that no configuration holds") {
        auto rows = rows_of({"brief:pin-load:cell_a/A/rise/inv_1", "brief:pin-load:cell_c/B/fall/inv_2"});
        auto errors = gate_errors(rows, {}, misses, {"cell_a"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("pending:2: brief:pin-load:cell_c/B/fall/inv_2 names a cell that no configuration holds"));
    }
    SECTION("an accuracy gate on the list") {
        auto errors = gate_errors(rows_of({"brief:unseen-points"}), {}, {}, {"cell_a"}, {fresh}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("may not stand on the pending list"));
    }
}

// LEFT-OUT KEYS

TEST_CASE("a left-out cell is keyed by the configuration that judges its corner", "[gate]") {
    auto fresh = read_configuration("signoff/justa.toml"), aged = read_configuration("signoff/justa_aged.toml");
    REQUIRE(fresh.name == "justa");
    REQUIRE(aged.name == "justa_aged");
    const std::string cell = "sky130_fd_sc_hd__clkinv_8", corner = "age1e8_worst_398K_1v62";
    REQUIRE(std::find(aged.corners.begin(), aged.corners.end(), corner) != aged.corners.end());

    auto keys = left_out_keys(cell, corner, {fresh, aged});
    REQUIRE(keys == std::vector<std::string>{"justa_aged:liberty:" + cell + "/" + corner + "/present"});
    std::vector<Miss> left_out{{keys[0], "worst unseen-point error 7.0% in A->Y cell_fall"}};

    SECTION("listed under its own configuration") {
        CHECK(gate_errors(rows_of({"justa_aged:liberty:" + cell + "/" + corner + "/present"}), left_out, {}, {cell}, {fresh, aged}, "pending").empty());
    }
    SECTION("listed under the other configuration") {
        auto errors = gate_errors(rows_of({"justa:liberty:" + cell + "/" + corner + "/present"}), left_out, {}, {cell}, {fresh, aged}, "pending");
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors[0], ContainsSubstring("justa_aged:liberty:" + cell + "/" + corner + "/present (worst unseen-point"));
    }
    SECTION("listed under a pattern that covers both") {
        CHECK(gate_errors(rows_of({"justa*:liberty:" + cell + "/*/present"}), left_out, {}, {cell}, {fresh, aged}, "pending").empty());
    }
}

TEST_CASE("a corner judged by two configurations needs a row under each", "[gate]") {
    Configuration sample{"justa_aged", {"corner_b"}, {"cell_a"}};
    auto full = read_configuration("tests/cases/signoff_named.toml");
    REQUIRE(full.name == "justa_slow");
    REQUIRE(full.corners == std::vector<std::string>{"corner_a", "corner_b"});

    auto keys = left_out_keys("cell_a", "corner_b", {sample, full});
    REQUIRE(keys == std::vector<std::string>{"justa_aged:liberty:cell_a/corner_b/present", "justa_slow:liberty:cell_a/corner_b/present"});
    std::vector<Miss> left_out;
    for (auto &key : keys)
        left_out.push_back({key, "worst unseen-point error 7.0% in A->Y cell_fall"});

    auto errors = gate_errors(rows_of({"justa_aged:liberty:cell_a/corner_b/present"}), left_out, {}, {"cell_a"}, {sample, full}, "pending");
    REQUIRE(errors.size() == 1);
    CHECK_THAT(errors[0], ContainsSubstring("justa_slow:liberty:cell_a/corner_b/present"));
    CHECK(gate_errors(rows_of({"justa_slow:liberty:cell_a/corner_b/present", "justa_aged:liberty:cell_a/corner_b/present"}),
                      left_out, {}, {"cell_a"}, {sample, full}, "pending")
              .empty());
}

TEST_CASE("a corner that no configuration judges, and garbled configurations, fail", "[gate]") {
    Configuration fresh{"justa", {"corner_a"}, {"cell_a", "cell_b"}};
    CHECK_THROWS_MATCHES(left_out_keys("cell_a", "corner_c", {fresh}), InputError,
                         MessageMatches(ContainsSubstring("corner_c: no signoff configuration judges this corner")));
    CHECK_THROWS_MATCHES(read_configuration("tests/cases/signoff_no_corner.toml"), InputError,
                         MessageMatches(ContainsSubstring("signoff_no_corner.toml: has no [[corner]]")));
    CHECK_THROWS_MATCHES(read_configuration("tests/cases/signoff_corner_unnamed.toml"), InputError,
                         MessageMatches(ContainsSubstring("signoff_corner_unnamed.toml:4: a [[corner]] without a name")));
    CHECK_THROWS_MATCHES(read_configuration("tests/cases/signoff_no_cells.toml"), InputError,
                         MessageMatches(ContainsSubstring("signoff_no_cells.toml: has no [library] cells")));
    CHECK_THROWS_MATCHES(read_configuration("tests/cases/signoff_missing.toml"), InputError,
                         MessageMatches(ContainsSubstring("signoff_missing.toml")));
}

TEST_CASE("row keys with a star", "[gate]") {
    CHECK(key_matches("justa*:liberty:cell_a/*/present", "justa_aged:liberty:cell_a/corner_b/present"));
    CHECK(key_matches("justa*:liberty:cell_a/*/present", "justa:liberty:cell_a/corner_b/present"));
    CHECK(key_matches("brief:pin-load:cell_a/A/rise/inv_1", "brief:pin-load:cell_a/A/rise/inv_1"));
    CHECK_FALSE(key_matches("justa:liberty:cell_a/*/present", "justa_aged:liberty:cell_a/corner_b/present"));
    CHECK_FALSE(key_matches("justa*:liberty:cell_a/*/present", "justa:liberty:cell_b/corner_b/present"));
    CHECK_FALSE(key_matches("justa:liberty:cell_a", "justa:liberty:cell_a/corner_b/present"));
}

// FIGURES

TEST_CASE("the worst unseen table of each kind is ranked by its error over the bound, in both orders", "[gate]") {
    // 6% at 100 ps is 1.2 bounds; 2.5 ps at 10 ps (25%) is 1.25 bounds
    json wide = report({table("cell_rise", 6.0, 6.0, false)}), narrow = report({table("cell_rise", 25.0, 2.5, false)});
    Bound bound;
    auto forward = worst_by_table({{"corner_a", "wide", wide}, {"corner_a", "narrow", narrow}}, bound);
    auto backward = worst_by_table({{"corner_a", "narrow", narrow}, {"corner_a", "wide", wide}}, bound);
    CHECK_THAT(forward.at("cell_rise").text, ContainsSubstring("in narrow"));
    CHECK_THAT(backward.at("cell_rise").text, ContainsSubstring("in narrow"));
    CHECK_THAT(forward.at("cell_rise").excess, WithinAbs(1.25, 1e-9));

    auto equal = worst_by_table({{"corner_a", "first", wide}, {"corner_b", "second", wide}}, bound);
    CHECK_THAT(equal.at("cell_rise").text, ContainsSubstring("in first"));
}

TEST_CASE("a garbled unseen report stops the figures", "[gate]") {
    json torn = report({table("cell_rise", 6.0, 6.0, false)});
    torn["tables"][0].erase("worst_error_ps");
    CHECK_THROWS_MATCHES(worst_by_table({{"corner_a", "cell_a", torn}}, Bound{}), InputError,
                         MessageMatches(ContainsSubstring("corner_a/cell_a: ") && ContainsSubstring("'worst_error_ps' not found")));
    CHECK_THROWS_MATCHES(worst_by_table({{"corner_a", "cell_a", report({})}}, Bound{}), InputError,
                         MessageMatches(ContainsSubstring("corner_a/cell_a: unseen report holds no table")));
}
