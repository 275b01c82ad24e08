#include "char/refine.h"
#include "common/error.h"
#include "common/files.h"
#include "common/grid.h"
#include "scratch.h"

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

TEST_CASE("a grids file holds one grid per output and related pin", "[grid]") {
    auto grids = read_grids(cases + "grids_two_pins.toml");

    REQUIRE(grids.size() == 3);
    CHECK(grids.at({"COUT", "A"}).slew_ns == std::vector<double>{0.01, 0.05, 0.2, 1.5});
    CHECK(grids.at({"COUT", "A"}).load_pf == std::vector<double>{0.0005, 0.005, 0.05});
    CHECK(grids.at({"COUT", "B"}).slew_ns == std::vector<double>{0.01, 0.2, 1.5});
    CHECK(grids.at({"SUM", "A"}).slew_ns == std::vector<double>{0.01, 1.5});
    CHECK(grids.at({"SUM", "A"}).load_pf.size() == 4);
    CHECK(&grid_of(grids, "COUT", "B", "test_half_adder_1") == &grids.at({"COUT", "B"}));
    CHECK_THROWS_MATCHES(grid_of(grids, "SUM", "B", "test_half_adder_1"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no grid for test_half_adder_1 pin SUM related to B")));
}

TEST_CASE("garbled grids files name the file", "[grid]") {
    const std::pair<const char *, const char *> faults[] = {
        {"grids_missing_load.toml", ":3: load_pf of pin Y related to A is missing"},
        {"grids_string_in_slew.toml", ":4: slew_ns holds a value that is not a number"},
        {"grids_not_rising.toml", ":3: pin Y related to A: load_pf values must rise"},
        {"grids_unknown_key.toml", ":6: pin Y related to A takes slew_ns and load_pf, not slews_ns"},
        {"grids_output_without_related.toml", ":5: pin Y holds one grid per related pin, under related_pin, not load_pf"}};
    for (auto [file, message] : faults) {
        INFO(file);
        CHECK_THROWS_MATCHES(read_grids(cases + file), InputError,
                             MessageMatches(ContainsSubstring(cases + file + message)));
    }
}

TEST_CASE("grids written and read again", "[grid]") {
    auto grids = read_grids(cases + "grids_two_pins.toml");
    std::string text = grids_text("test_half_adder_1", grids, "written by the grid test");
    CHECK(text.find("[pin.COUT.related_pin.B]\nslew_ns = [0.01, 0.2, 1.5]") != std::string::npos);
    CHECK(text.find("[pin.SUM.related_pin.A]\nslew_ns = [0.01, 1.5]\nload_pf = [0.0005, 0.002, 0.01, 0.1]") != std::string::npos);
    Scratch folder("justa-grids");
    std::string path = (folder.path / "grids.toml").string();
    write_atomic(path, text);
    auto again = read_grids(path);
    REQUIRE(again.size() == grids.size());
    for (auto &[key, grid] : grids) {
        INFO(key.output << " " << key.related);
        CHECK(again.at(key).slew_ns == grid.slew_ns);
        CHECK(again.at(key).load_pf == grid.load_pf);
    }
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

// CENTRE MISSES

namespace {

// Half the bound: 2.5% or 1 ps. A centre measured at 1.000 ns misses where the model is off by more than 25 ps.
const Bound half = Bound{}.halved();

CentreMiss centre_miss(double slew_low, double slew_high, double load_low, double load_high) {
    CentreMiss miss;
    miss.slew = 2;
    miss.load = 1;
    miss.centre = 1.0;
    miss.slew_edges[0] = slew_low;
    miss.slew_edges[1] = slew_high;
    miss.load_edges[0] = load_low;
    miss.load_edges[1] = load_high;
    return miss;
}

}  // namespace

TEST_CASE("the old rule marks both axes for every centre miss", "[grid][refine]") {
    Marks marks;
    mark_centre(centre_miss(1.0, 1.0, 1.0, 1.0), half, CentreRule::both, marks);
    CHECK(marks.slew == std::set<size_t>{2});
    CHECK(marks.load == std::set<size_t>{1});
}

TEST_CASE("a centre miss marks the one axis whose line brings it within half the bound", "[grid][refine]") {
    // Halfway between the slew-edge points is 0.97 (3.0% off, past 2.5%) or 0.976 (2.4%, within)
    SECTION("the slew line alone would do") {
        Marks marks;
        mark_centre(centre_miss(0.97, 0.982, 0.94, 0.94), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load.empty());
    }
    SECTION("the load line alone would do") {
        Marks marks;
        mark_centre(centre_miss(0.94, 0.94, 0.97, 0.982), half, CentreRule::axis, marks);
        CHECK(marks.slew.empty());
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("just past the bound on both (2.51%), so both") {
        Marks marks;
        mark_centre(centre_miss(0.9749, 0.9749, 0.9749, 0.9749), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("just within the bound on the slew line (2.45%)") {
        Marks marks;
        mark_centre(centre_miss(0.9755, 0.9755, 0.9, 0.9), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load.empty());
    }
}

TEST_CASE("where both lines would do, the smaller error wins, in both orders, and slew on a tie", "[grid][refine]") {
    SECTION("slew leaves less") {
        Marks marks;
        mark_centre(centre_miss(0.99, 0.99, 0.98, 0.98), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load.empty());
    }
    SECTION("load leaves less") {
        Marks marks;
        mark_centre(centre_miss(0.98, 0.98, 0.99, 0.99), half, CentreRule::axis, marks);
        CHECK(marks.slew.empty());
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("equal errors") {
        Marks marks;
        mark_centre(centre_miss(0.98, 0.98, 0.98, 0.98), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load.empty());
    }
}

TEST_CASE("a centre miss that an edge probe's mark explains marks nothing more", "[grid][refine]") {
    SECTION("the load edge missed, and its line brings the centre within the bound, though slew leaves less") {
        Marks marks;
        marks.load = {1};
        mark_centre(centre_miss(0.99, 0.99, 0.98, 0.98), half, CentreRule::axis, marks);
        CHECK(marks.slew.empty());
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("the slew edge of another interval missed, which does not explain this one") {
        Marks marks;
        marks.slew = {0};
        mark_centre(centre_miss(0.94, 0.94, 0.99, 0.99), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{0});
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("the slew edge missed, but its line leaves the centre past the bound, so the load line is added") {
        Marks marks;
        marks.slew = {2};
        mark_centre(centre_miss(0.94, 0.94, 0.99, 0.99), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load == std::set<size_t>{1});
    }
    SECTION("the slew edge missed and neither line alone would do, so both") {
        Marks marks;
        marks.slew = {2};
        mark_centre(centre_miss(0.94, 0.94, 0.94, 0.94), half, CentreRule::axis, marks);
        CHECK(marks.slew == std::set<size_t>{2});
        CHECK(marks.load == std::set<size_t>{1});
    }
}
