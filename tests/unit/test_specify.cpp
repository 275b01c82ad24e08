#include "common/error.h"
#include "common/files.h"
#include "liberty/parser.h"
#include "verify/specify.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

std::string module_with(const std::string &paths) {
    return "module interp_inv (A, Y);\n  input A;\n  output Y;\n  assign Y = !A;\n  specify\n" + paths +
           "  endspecify\nendmodule\n";
}

// interp_inv has one arc A to Y; at 0.1 ns and 0.01 pF its cell_rise is 0.052 ns and its cell_fall 0.057 ns
LibGroup interp_inv() {
    auto library = read_liberty(std::string(JUSTA_SOURCE_DIR) + "/tests/cases/interpolation.lib");
    return *library.named("cell", "interp_inv");
}

SpecifyReport checked(double rise_ns, double fall_ns) {
    auto text = module_with("    (A => Y) = (" + std::to_string(rise_ns) + ", " + std::to_string(fall_ns) + ");\n");
    return check_specify(specify_delays(text, "interp_inv.v"), interp_inv(), 0.1, 0.01, "interpolation.lib");
}

}  // namespace

// SPECIFY BLOCK

TEST_CASE("specify paths are read by input and output", "[specify]") {
    auto delays = specify_delays(module_with("    (A => Y) = (0.052, 0.057);\n    // a note\n    (B => Y) = (1, 2);\n"), "cell.v");
    REQUIRE(delays.size() == 2);
    CHECK_THAT(delays.at({"A", "Y"}).rise_ns, WithinAbs(0.052, 1e-12));
    CHECK_THAT(delays.at({"A", "Y"}).fall_ns, WithinAbs(0.057, 1e-12));
    CHECK_THAT(delays.at({"B", "Y"}).fall_ns, WithinAbs(2, 1e-12));
}

TEST_CASE("a garbled specify block fails and names its line", "[specify]") {
    CHECK_THROWS_MATCHES(specify_delays(module_with("    (A => Y) = (0.052);\n"), "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v:6")));
    CHECK_THROWS_MATCHES(specify_delays(module_with("    (A => Y) = (0.052, fast);\n"), "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v:6")));
    CHECK_THROWS_MATCHES(specify_delays(module_with("    (A => Y) = (1, 2);\n    (A => Y) = (1, 2);\n"), "cell.v"),
                         InputError, MessageMatches(ContainsSubstring("given twice")));
    CHECK_THROWS_AS(specify_delays("module m (A);\nendmodule\n", "cell.v"), InputError);
    CHECK_THROWS_AS(specify_delays("module m (A);\n  specify\n    (A => Y) = (1, 2);\nendmodule\n", "cell.v"), InputError);
}

// AGAINST THE TABLE

TEST_CASE("specify delays within half a picosecond of the table, just past it in both directions", "[specify]") {
    auto exact = checked(0.052, 0.057);
    REQUIRE(exact.checks.size() == 2);
    CHECK(exact.checks[0].table == "cell_rise");
    CHECK_THAT(exact.checks[0].table_ns, WithinAbs(0.052, 1e-12));
    CHECK_THAT(exact.checks[1].table_ns, WithinAbs(0.057, 1e-12));
    CHECK(exact.pass());

    CHECK(checked(0.0525, 0.057).pass());
    CHECK(checked(0.0515, 0.057).pass());
    CHECK_FALSE(checked(0.052501, 0.057).pass());
    CHECK_FALSE(checked(0.051499, 0.057).pass());
    CHECK_FALSE(checked(0.052, 0.057501).pass());
    CHECK_FALSE(checked(0.052, 0.056499).pass());

    CHECK(specify_holds(1.0005, 1.0));
    CHECK_FALSE(specify_holds(1.000501, 1.0));
    CHECK_FALSE(specify_holds(0.999499, 1.0));
}

TEST_CASE("an arc without a specify path, or a path without an arc, fails", "[specify]") {
    auto none = check_specify(specify_delays(module_with("    (B => Y) = (0.052, 0.057);\n"), "cell.v"), interp_inv(), 0.1,
                              0.01, "interpolation.lib");
    CHECK_FALSE(none.pass());
    REQUIRE(none.problems.size() == 2);
    CHECK_THAT(none.problems[0], ContainsSubstring("no specify path A => Y"));
    CHECK_THAT(none.problems[1], ContainsSubstring("B => Y has no timing arc"));

    auto extra = check_specify(specify_delays(module_with("    (A => Y) = (0.052, 0.057);\n    (B => Y) = (1, 1);\n"), "cell.v"),
                               interp_inv(), 0.1, 0.01, "interpolation.lib");
    CHECK(extra.checks.size() == 2);
    CHECK_FALSE(extra.pass());
}

TEST_CASE("a cell with no arc passes nothing", "[specify]") {
    auto library = parse_liberty("library (x) { cell (tie) { pin (Y) { direction : output; function : \"1\"; } } }", "tie.lib");
    auto report = check_specify({}, *library.named("cell", "tie"), 0.1, 0.01, "tie.lib");
    CHECK_FALSE(report.pass());
}

// EDGE-SENSITIVE PATHS

namespace {

// A rising_edge group with cell_fall only, the interp_inv table (0.057 ns at 0.1 ns and 0.01 pF)
LibGroup edge_cell() {
    auto library = read_liberty(std::string(JUSTA_SOURCE_DIR) + "/tests/cases/interpolation.lib");
    LibGroup cell = *library.named("cell", "interp_inv");
    for (auto &pin : cell.groups)
        for (auto &timing : pin.groups) {
            if (timing.type != "timing")
                continue;
            for (auto &attribute : timing.attributes)
                if (attribute.name == "timing_type")
                    attribute.values = {"rising_edge"};
            std::vector<LibGroup> kept;
            for (auto &table : timing.groups)
                if (table.type != "cell_rise" && table.type != "rise_transition")
                    kept.push_back(table);
            timing.groups = kept;
        }
    return cell;
}

}  // namespace

TEST_CASE("an edge-sensitive path is read and checked against its one table", "[specify][edge]") {
    auto delays = specify_delays(module_with("    (posedge A => (Y +: D)) = (0.057, 0.057);\n"), "latch.v");
    REQUIRE(delays.size() == 1);
    CHECK(delays.at({"A", "Y"}).edge == "posedge");
    auto report = check_specify(delays, edge_cell(), 0.1, 0.01, "latch.lib");
    REQUIRE(report.checks.size() == 1);
    CHECK(report.checks[0].table == "cell_fall");
    CHECK(report.pass());

    auto off = specify_delays(module_with("    (posedge A => (Y +: D)) = (0.057, 0.0576);\n"), "latch.v");
    CHECK_FALSE(check_specify(off, edge_cell(), 0.1, 0.01, "latch.lib").pass());

    SECTION("a plain path against an edge group, and an edge path against a plain one") {
        auto plain = specify_delays(module_with("    (A => Y) = (0.057, 0.057);\n"), "latch.v");
        CHECK_FALSE(check_specify(plain, edge_cell(), 0.1, 0.01, "latch.lib").pass());
        CHECK_FALSE(check_specify(delays, interp_inv(), 0.1, 0.01, "interpolation.lib").pass());
    }
    SECTION("a garbled edge path") {
        CHECK_THROWS_AS(specify_delays(module_with("    (posedge A => (Y +: )) = (1, 2);\n"), "latch.v"), InputError);
        CHECK_THROWS_AS(specify_delays(module_with("    (posedge => (Y +: D)) = (1, 2);\n"), "latch.v"), InputError);
    }
}
