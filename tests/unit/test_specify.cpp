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

// Problems and failed tables of a report, or "pass"
std::string faults(const SpecifyReport &report) {
    if (report.pass())
        return "pass";
    std::vector<std::string> found = report.problems;
    for (auto &check : report.checks)
        if (!check.pass)
            found.push_back(check.related + " => " + check.output + " " + check.table);
    if (report.checks.empty())
        found.push_back("no check");
    std::string text;
    for (auto &fault : found)
        text += (text.empty() ? "" : "; ") + fault;
    return text;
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
                         MessageMatches(ContainsSubstring("cell.v:6: specify line is not")));
    CHECK_THROWS_MATCHES(specify_delays(module_with("    (A => Y) = (0.052, fast);\n"), "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v:6: specify line is not")));
    CHECK_THROWS_MATCHES(specify_delays(module_with("    (A => Y) = (1, 2);\n    (A => Y) = (1, 2);\n"), "cell.v"),
                         InputError, MessageMatches(ContainsSubstring("cell.v:7: path A => Y is given twice")));
    CHECK_THROWS_MATCHES(specify_delays("module m (A);\nendmodule\n", "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v: has no specify block")));
    CHECK_THROWS_MATCHES(specify_delays("module m (A);\n  specify\n    (A => Y) = (1, 2);\n", "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v: the specify block of line 2 has no endspecify")));
    CHECK_THROWS_MATCHES(specify_delays("module m (A);\n  specify\n    (A => Y) = (1, 2);\nendmodule\n", "cell.v"), InputError,
                         MessageMatches(ContainsSubstring("cell.v:4: endmodule inside the specify block of line 2, which has no endspecify")));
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
    CHECK(faults(checked(0.052501, 0.057)) == "A => Y cell_rise");
    CHECK(faults(checked(0.051499, 0.057)) == "A => Y cell_rise");
    CHECK(faults(checked(0.052, 0.057501)) == "A => Y cell_fall");
    CHECK(faults(checked(0.052, 0.056499)) == "A => Y cell_fall");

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
    CHECK(faults(extra) == "specify path B => Y has no timing arc");
}

TEST_CASE("a cell with no arc passes nothing", "[specify]") {
    auto library = parse_liberty("library (x) { cell (tie) { pin (Y) { direction : output; function : \"1\"; } } }", "tie.lib");
    auto report = check_specify({}, *library.named("cell", "tie"), 0.1, 0.01, "tie.lib");
    CHECK(faults(report) == "no check");
}

// CLOCKED GROUPS

namespace {

// interp_inv's one group made a rising_edge group with cell_fall only (0.057 ns at 0.1 ns and 0.01 pF),
// and with a return, a combinational_rise group beside it with cell_rise only (0.052 ns)
LibGroup clocked_cell(bool with_return) {
    auto library = read_liberty(std::string(JUSTA_SOURCE_DIR) + "/tests/cases/interpolation.lib");
    LibGroup cell = *library.named("cell", "interp_inv");
    auto only = [](LibGroup timing, const std::string &type, const std::string &dropped) {
        for (auto &attribute : timing.attributes)
            if (attribute.name == "timing_type")
                attribute.values = {type};
        std::vector<LibGroup> kept;
        for (auto &table : timing.groups)
            if (table.type.find(dropped) == std::string::npos)
                kept.push_back(table);
        timing.groups = kept;
        return timing;
    };
    for (auto &pin : cell.groups) {
        std::vector<LibGroup> groups;
        for (auto &group : pin.groups) {
            if (group.type != "timing") {
                groups.push_back(group);
                continue;
            }
            groups.push_back(only(group, "rising_edge", "rise"));
            if (with_return)
                groups.push_back(only(group, "combinational_rise", "fall"));
        }
        pin.groups = groups;
    }
    return cell;
}

}  // namespace

TEST_CASE("a clocked cell's path is checked against the table of each group", "[specify][edge]") {
    SECTION("an edge-sensitive path against a rising_edge group's one table") {
        auto delays = specify_delays(module_with("    (posedge A => (Y +: D)) = (0.057, 0.057);\n"), "latch.v");
        REQUIRE(delays.size() == 1);
        CHECK(delays.at({"A", "Y"}).edge == "posedge");
        auto report = check_specify(delays, clocked_cell(false), 0.1, 0.01, "latch.lib");
        REQUIRE(report.checks.size() == 1);
        CHECK(report.checks[0].table == "cell_fall");
        CHECK(report.pass());

        auto off = specify_delays(module_with("    (posedge A => (Y +: D)) = (0.057, 0.0576);\n"), "latch.v");
        CHECK(faults(check_specify(off, clocked_cell(false), 0.1, 0.01, "latch.lib")) == "A => Y cell_fall");
    }
    SECTION("one plain path against the clock's fall and the return's rise") {
        auto delays = specify_delays(module_with("    (A => Y) = (0.052, 0.057);\n"), "latch.v");
        auto report = check_specify(delays, clocked_cell(true), 0.1, 0.01, "latch.lib");
        REQUIRE(report.checks.size() == 2);
        CHECK(report.checks[0].table == "cell_fall");
        CHECK(report.checks[1].table == "cell_rise");
        CHECK(report.pass());

        auto swapped = specify_delays(module_with("    (A => Y) = (0.057, 0.052);\n"), "latch.v");
        CHECK(faults(check_specify(swapped, clocked_cell(true), 0.1, 0.01, "latch.lib")) == "A => Y cell_fall; A => Y cell_rise");
    }
    SECTION("a garbled edge path") {
        CHECK_THROWS_MATCHES(specify_delays(module_with("    (posedge A => (Y +: )) = (1, 2);\n"), "latch.v"), InputError,
                             MessageMatches(ContainsSubstring("latch.v:6: specify line is not")));
        CHECK_THROWS_MATCHES(specify_delays(module_with("    (posedge => (Y +: D)) = (1, 2);\n"), "latch.v"), InputError,
                             MessageMatches(ContainsSubstring("latch.v:6: specify line is not")));
    }
}
