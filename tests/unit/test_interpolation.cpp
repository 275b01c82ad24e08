#include "common/grid.h"
#include "liberty/parser.h"
#include "verify/table.h"
#include "verify/unseen.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <set>
#include <tuple>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

// v[i][j] = 1 + 2i + 5j + 3ij^2 + i^2: no plane through any four of them
Table curved_table() {
    Table table;
    table.index_1 = {0.1, 0.3, 0.7};
    table.index_2 = {0.01, 0.03, 0.08};
    table.values = {{1, 6, 11}, {4, 12, 26}, {9, 20, 43}};
    return table;
}

PointError error_of(double model_ns, double spice_ns) {
    PointError error;
    error.model_ns = model_ns;
    error.spice_ns = spice_ns;
    return error;
}

}  // namespace

// INTERPOLATION

TEST_CASE("bilinear interpolation by hand", "[interpolation]") {
    auto table = curved_table();

    SECTION("on a grid point") {
        CHECK_THAT(interpolate(table, 0.3, 0.03), WithinAbs(12.0, 1e-12));
        CHECK_THAT(interpolate(table, 0.7, 0.08), WithinAbs(43.0, 1e-12));
    }
    SECTION("off the grid in the first interval of both axes") {
        // u = v = 0.25: 0.5625 * 1 + 0.1875 * 4 + 0.1875 * 6 + 0.0625 * 12
        CHECK_THAT(interpolate(table, 0.15, 0.015), WithinAbs(3.1875, 1e-12));
    }
    SECTION("off the grid in the last interval of both axes") {
        // u = 0.5, v = 0.6: 0.2 * 12 + 0.2 * 20 + 0.3 * 26 + 0.3 * 43
        CHECK_THAT(interpolate(table, 0.5, 0.06), WithinAbs(27.1, 1e-12));
    }
    SECTION("off the grid in axis 1 only") {
        // halfway from 6 to 12
        CHECK_THAT(interpolate(table, 0.2, 0.03), WithinAbs(9.0, 1e-12));
    }
    SECTION("off the grid in axis 2 only") {
        // halfway from 4 to 12
        CHECK_THAT(interpolate(table, 0.3, 0.02), WithinAbs(8.0, 1e-12));
    }
    SECTION("past the last grid point") {
        // u = 1.5, v = 1.4 on the last cell: 0.2 * 12 - 0.6 * 20 - 0.7 * 26 + 2.1 * 43
        CHECK_THAT(interpolate(table, 0.9, 0.1), WithinAbs(62.5, 1e-12));
    }
    SECTION("before the first grid point") {
        // u = v = -0.25 on the first cell: 1.5625 * 1 - 0.3125 * 4 - 0.3125 * 6 + 0.0625 * 12
        CHECK_THAT(interpolate(table, 0.05, 0.005), WithinAbs(-0.8125, 1e-12));
    }
}

TEST_CASE("a table group read back", "[interpolation]") {
    std::string good = "library (x) {\n"
                       "  cell_rise (del_1_3_2) {\n"
                       "    index_1 (\"0.1, 0.3, 0.7\");\n"
                       "    index_2 (\"0.01, 0.03\");\n"
                       "    values (\"1, 6\", \"4, 12\", \"9, 20\");\n"
                       "  }\n"
                       "}\n";
    auto library = parse_liberty(good, "table.lib");
    auto table = table_of(*library.first("cell_rise"), "table.lib");
    CHECK(table.index_1 == std::vector<double>{0.1, 0.3, 0.7});
    CHECK(table.values == std::vector<std::vector<double>>{{1, 6}, {4, 12}, {9, 20}});

    std::string short_rows = "library (x) {\n"
                             "  cell_rise (del_1_3_2) {\n"
                             "    index_1 (\"0.1, 0.3, 0.7\");\n"
                             "    index_2 (\"0.01, 0.03\");\n"
                             "    values (\"1, 6\", \"4, 12\");\n"
                             "  }\n"
                             "}\n";
    auto garbled = parse_liberty(short_rows, "table.lib");
    CHECK_THROWS_MATCHES(table_of(*garbled.first("cell_rise"), "table.lib"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("table.lib: cell_rise has a row count unlike index_1")));
}

// BOUND

TEST_CASE("the bound: 5 % of the reference or 2 ps", "[interpolation]") {
    Bound bound;

    SECTION("5 % decides at 1 ns") {
        CHECK(bound.holds(1.0499, 1.0));
        CHECK(bound.holds(0.9501, 1.0));
        CHECK_FALSE(bound.holds(1.0501, 1.0));
        CHECK_FALSE(bound.holds(0.9499, 1.0));
        CHECK_THAT(bound.excess(1.06, 1.0), WithinAbs(1.2, 1e-9));
    }
    SECTION("2 ps decides at 10 ps") {
        CHECK(bound.holds(0.0119, 0.01));
        CHECK(bound.holds(0.0081, 0.01));
        CHECK_FALSE(bound.holds(0.0121, 0.01));
        CHECK_FALSE(bound.holds(0.0079, 0.01));
        CHECK_THAT(bound.excess(0.013, 0.01), WithinAbs(1.5, 1e-9));
    }
    SECTION("the same excess from an error already taken") {
        CHECK_THAT(bound.excess_of(6.0, 0.06), WithinAbs(bound.excess(1.06, 1.0), 1e-12));
        CHECK_THAT(bound.excess_of(-30.0, -0.003), WithinAbs(bound.excess(0.007, 0.01), 1e-12));
    }
}

TEST_CASE("grid refinement's half bound: 2.5 % or 1 ps", "[interpolation]") {
    Bound half = Bound{}.halved();
    CHECK(half.holds(1.0249, 1.0));
    CHECK(half.holds(0.9751, 1.0));
    CHECK_FALSE(half.holds(1.0251, 1.0));
    CHECK_FALSE(half.holds(0.9749, 1.0));
    CHECK(half.holds(0.0109, 0.01));
    CHECK_FALSE(half.holds(0.0111, 0.01));
    CHECK_FALSE(half.holds(0.0089, 0.01));
}

// UNSEEN POINTS

TEST_CASE("the worst point against the bound", "[interpolation][unseen]") {
    // 60 ps over 1 ns is 1.2 bounds; 2.5 ps over 10 ps is 1.25
    auto wide = error_of(1.06, 1.0), narrow = error_of(0.0125, 0.01);
    Bound bound;

    CHECK(worst_point({wide, narrow}, bound) == 1);
    CHECK(worst_point({narrow, wide}, bound) == 0);
    CHECK(worst_point({wide, wide}, bound) == 0);
    CHECK_THROWS_MATCHES(worst_point({}, bound), std::invalid_argument, MessageMatches(ContainsSubstring("no point to judge")));
}
