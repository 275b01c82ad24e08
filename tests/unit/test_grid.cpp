#include "char/refine.h"
#include "common/error.h"
#include "common/grid.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

}  // namespace

TEST_CASE("a point inserted into an axis", "[grid]") {
    std::vector<double> axis{0.01, 0.05, 0.2};

    CHECK(with_point(axis, 0.1) == std::vector<double>{0.01, 0.05, 0.1, 0.2});
    CHECK(with_point(axis, 0.005) == std::vector<double>{0.005, 0.01, 0.05, 0.2});
    CHECK(with_point(axis, 1.5) == std::vector<double>{0.01, 0.05, 0.2, 1.5});
    CHECK(with_point(axis, 0.05) == axis);
}

TEST_CASE("a share of an interval", "[grid]") {
    std::vector<double> axis{0.01, 0.05, 0.2};

    CHECK_THAT(along(axis, 0, 0.5), WithinAbs(0.03, 1e-15));
    CHECK_THAT(along(axis, 1, 0.3), WithinAbs(0.095, 1e-15));
    CHECK(along(axis, 1, 0.0) == 0.05);
    CHECK(along(axis, 1, 1.0) == 0.2);
    CHECK_THROWS_MATCHES(along(axis, 2, 0.5), std::out_of_range, MessageMatches(ContainsSubstring("no interval 2 on this axis")));
}

TEST_CASE("grid checks", "[grid]") {
    CHECK_NOTHROW(check_grid({{0.01, 0.1}, {0.001, 0.01}}, "test"));

    const std::pair<Grid, const char *> faults[] = {{{{0.01, 0.1, 0.1}, {0.001, 0.01}}, "test: slew_ns values must rise"},
                                                    {{{0.01, 0.1}, {0.01, 0.001}}, "test: load_pf values must rise"},
                                                    {{{0.0, 0.1}, {0.001, 0.01}}, "test: slew_ns values must be positive"},
                                                    {{{0.01, 0.1}, {-0.001, 0.01}}, "test: load_pf values must be positive"},
                                                    {{{0.01}, {0.001, 0.01}}, "test: slew_ns needs two points or more"},
                                                    {{{0.01, 0.1}, {0.001}}, "test: load_pf needs two points or more"},
                                                    {{{0.01, 0.1}, {}}, "test: load_pf needs two points or more"}};
    for (auto &[grid, message] : faults) {
        INFO(grid.slew_ns.size() << " slews, " << grid.load_pf.size() << " loads");
        CHECK_THROWS_MATCHES(check_grid(grid, "test"), std::invalid_argument, MessageMatches(ContainsSubstring(message)));
    }
}

TEST_CASE("a grids file", "[grid]") {
    auto grids = read_grids(cases + "grids_two_pins.toml");

    REQUIRE(grids.size() == 2);
    CHECK(grids.at("COUT").slew_ns == std::vector<double>{0.01, 0.05, 0.2, 1.5});
    CHECK(grids.at("COUT").load_pf == std::vector<double>{0.0005, 0.005, 0.05});
    CHECK(grids.at("SUM").slew_ns == std::vector<double>{0.01, 1.5});
    CHECK(grids.at("SUM").load_pf.size() == 4);
}

TEST_CASE("garbled grids files name the file", "[grid]") {
    const std::pair<const char *, const char *> faults[] = {
        {"grids_missing_load.toml", ":3: load_pf of pin Y is missing"},
        {"grids_string_in_slew.toml", ":4: slew_ns holds a value that is not a number"},
        {"grids_not_rising.toml", ":3: pin Y: load_pf values must rise"}};
    for (auto [file, message] : faults) {
        INFO(file);
        CHECK_THROWS_MATCHES(read_grids(cases + file), InputError,
                             MessageMatches(ContainsSubstring(cases + file + message)));
    }
}

TEST_CASE("grids written and read again", "[grid]") {
    auto grids = read_grids(cases + "grids_two_pins.toml");
    std::string text = grids_text("test_half_adder_1", grids, "written by the grid test");
    CHECK(text.find("[pin.COUT]") != std::string::npos);
    CHECK(text.find("load_pf = [0.0005, 0.002, 0.01, 0.1]") != std::string::npos);
}

// SPLITS

namespace {

// Values whose midpoints are exact in binary
const Grid before{{0.0625, 0.125, 0.5, 1.5}, {0.0078125, 0.015625, 0.125}};

}  // namespace

TEST_CASE("a split on a slew interval", "[grid]") {
    auto after = split_marked(before, {{1}, {}});
    CHECK(after.slew_ns == std::vector<double>{0.0625, 0.125, 0.3125, 0.5, 1.5});
    CHECK(after.load_pf == before.load_pf);
}

TEST_CASE("a split on a load interval", "[grid]") {
    auto after = split_marked(before, {{}, {0}});
    CHECK(after.slew_ns == before.slew_ns);
    CHECK(after.load_pf == std::vector<double>{0.0078125, 0.01171875, 0.015625, 0.125});
}

TEST_CASE("a split on both axes", "[grid]") {
    auto after = split_marked(before, {{0}, {0}});
    CHECK(after.slew_ns == std::vector<double>{0.0625, 0.09375, 0.125, 0.5, 1.5});
    CHECK(after.load_pf == std::vector<double>{0.0078125, 0.01171875, 0.015625, 0.125});
}

TEST_CASE("a split on the last interval of each axis", "[grid]") {
    auto after = split_marked(before, {{2}, {1}});
    CHECK(after.slew_ns == std::vector<double>{0.0625, 0.125, 0.5, 1.0, 1.5});
    CHECK(after.load_pf == std::vector<double>{0.0078125, 0.015625, 0.0703125, 0.125});
}

TEST_CASE("several splits on one axis take the intervals of the grid before", "[grid]") {
    auto after = split_marked(before, {{0, 1, 2}, {}});
    CHECK(after.slew_ns == std::vector<double>{0.0625, 0.09375, 0.125, 0.3125, 0.5, 1.0, 1.5});
    CHECK(after.load_pf == before.load_pf);
}

TEST_CASE("no mark leaves the grid alone", "[grid]") {
    auto after = split_marked(before, {});
    CHECK(after.slew_ns == before.slew_ns);
    CHECK(after.load_pf == before.load_pf);
}

TEST_CASE("a mark past the last interval throws", "[grid]") {
    REQUIRE_THROWS_MATCHES(split_marked(before, {{3}, {}}), std::out_of_range,
                           MessageMatches(ContainsSubstring("no interval 3 on this axis")));
    REQUIRE_THROWS_MATCHES(split_marked(before, {{}, {2}}), std::out_of_range,
                           MessageMatches(ContainsSubstring("no interval 2 on this axis")));
}
