#include "common/error.h"
#include "verify/compare.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

// A cell of one inverting arc on a 2 by 2 grid whose four entries all differ
CellResult inverter(double scale) {
    CellResult cell;
    cell.cell = "test_inv_1";
    cell.corner = "age0_298K_1v80";
    ArcResult arc;
    arc.related = "A";
    arc.output = "Y";
    arc.type = "combinational";
    arc.sense = "negative_unate";
    for (Table *table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition, &arc.rise_power, &arc.fall_power}) {
        table->index_1 = {0.01, 0.1};
        table->index_2 = {0.001, 0.01};
        table->values = {{0.010 * scale, 0.020 * scale}, {0.030 * scale, 0.040 * scale}};
    }
    cell.arcs.push_back(arc);
    cell.capacitance_pf["A"] = {0.002 * scale, 0.0021 * scale};
    cell.leakage_nw = {{"A", 0.05 * scale}, {"!A", 0.07 * scale}};
    return cell;
}

}  // namespace

TEST_CASE("every entry of two builds is compared", "[compare]") {
    auto moves = entry_moves(inverter(1), inverter(1), "inv.json");
    CHECK(moves.size() == 6 * 4 + 2 + 2);
    for (auto &move : moves)
        CHECK(move.percent() == 0);

    // Delays and slews in ps, energies in fJ
    auto first = moves.front();
    CHECK(first.kind == "timing");
    CHECK_THAT(first.before, WithinAbs(10, 1e-9));
    CHECK_THAT(first.where, ContainsSubstring("combinational A to Y negative_unate cell_rise[0][0]"));
}

TEST_CASE("a timing entry stands within 0.5% or within 0.5 ps", "[compare]") {
    CHECK(within_bound({"timing", "", 100, 100.5}));
    CHECK_FALSE(within_bound({"timing", "", 200, 201.02}));
    CHECK(within_bound({"timing", "", 10, 10.49}));
    CHECK_FALSE(within_bound({"timing", "", 10, 10.51}));
    CHECK(within_bound({"timing", "", 10, 9.51}));
    CHECK_FALSE(within_bound({"timing", "", 10, 9.49}));
    // Energy has no absolute floor
    CHECK(within_bound({"power", "", 1, 1.005}));
    CHECK_FALSE(within_bound({"power", "", 0.01, 0.0101}));
    CHECK_FALSE(within_bound({"power", "", 0, 0.001}));
    CHECK(within_bound({"power", "", 0, 0}));
}

TEST_CASE("a move just inside and just past each limit of justa compare", "[compare][limits]") {
    double inside = 0.99, past = 1.01;
    CHECK(within_bound({"power", "", 100, 100 + move_percent * inside}));
    CHECK_FALSE(within_bound({"power", "", 100, 100 + move_percent * past}));
    CHECK(within_bound({"leakage", "", 100, 100 - move_percent * inside}));
    CHECK_FALSE(within_bound({"leakage", "", 100, 100 - move_percent * past}));

    // A timing entry of 1 ps moves 50% at 0.5 ps, and one of 1000 ps moves 5 ps at 0.5%
    CHECK(within_bound({"timing", "", 1, 1 + move_ps * inside}));
    CHECK_FALSE(within_bound({"timing", "", 1, 1 + move_ps * past}));
    CHECK(within_bound({"timing", "", 1000, 1000 + 10 * move_percent * inside}));
    CHECK_FALSE(within_bound({"timing", "", 1000, 1000 + 10 * move_percent * past}));
}

TEST_CASE("the largest move of a kind, in both orders and with equals", "[compare]") {
    EntryMove small{"timing", "small", 100, 101}, large{"timing", "large", 100, 98}, power{"power", "power", 1, 2};
    CHECK(largest_move({small, large, power}, "timing").where == "large");
    CHECK(largest_move({large, small, power}, "timing").where == "large");
    EntryMove same{"timing", "same", 100, 102};
    CHECK(largest_move({large, same}, "timing").where == "large");
    CHECK(largest_move({same, large}, "timing").where == "same");
    CHECK(largest_move({small, large, power}, "power").where == "power");
    CHECK_THROWS_MATCHES(largest_move({small}, "leakage"), InputError,
                         MessageMatches(ContainsSubstring("no leakage entry was compared")));
}

TEST_CASE("builds of another cell, group or grid are not compared", "[compare]") {
    auto other = inverter(1);
    other.corner = "age0_398K_1v62";
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), other, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("compares test_inv_1 at age0_298K_1v80 with test_inv_1 at age0_398K_1v62")));
    auto flipped = inverter(1);
    flipped.arcs[0].sense = "positive_unate";
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), flipped, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("group 1 is combinational A to Y after")));
    auto regridded = inverter(1);
    regridded.arcs[0].cell_fall.index_2 = {0.001, 0.02};
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), regridded, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("cell_fall: has another grid in each build")));
    auto unpinned = inverter(1);
    unpinned.capacitance_pf.clear();
    unpinned.capacitance_pf["B"] = {0.002, 0.002};
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), unpinned, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("has no capacitance for A after")));
    auto reordered = inverter(1);
    std::swap(reordered.leakage_nw[0], reordered.leakage_nw[1]);
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), reordered, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("has leakage states in another order in each build")));
}

TEST_CASE("builds on other grids are compared at the points they share", "[compare]") {
    // After: a slew inserted between the two, and the last load moved, so one load of two is shared
    auto after = inverter(1);
    for (Table *table : {&after.arcs[0].cell_rise, &after.arcs[0].cell_fall, &after.arcs[0].rise_transition,
                         &after.arcs[0].fall_transition, &after.arcs[0].rise_power, &after.arcs[0].fall_power}) {
        table->index_1 = {0.01, 0.05, 0.1};
        table->index_2 = {0.001, 0.02};
        table->values = {{0.010, 0.5}, {0.9, 0.9}, {0.0303, 0.5}};
    }
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), after, "inv.json"), InputError,
                         MessageMatches(ContainsSubstring("cell_rise: has another grid in each build")));
    auto moves = entry_moves(inverter(1), after, "inv.json", true);
    size_t timing = 0;
    for (auto &move : moves)
        if (move.kind == "timing") {
            ++timing;
            bool first_row = move.where.find("[0][0]") != std::string::npos;
            CHECK((first_row || move.where.find("[1][0]") != std::string::npos));
            CHECK_THAT(move.percent(), WithinAbs(first_row ? 0.0 : 1.0, 1e-9));
        }
    CHECK(timing == 4 * 2);

    // A grid written and read back may move in the last bit
    auto nudged = inverter(1);
    nudged.arcs[0].cell_rise.index_1[1] *= 1 + 1e-12;
    CHECK(entry_moves(inverter(1), nudged, "inv.json", true).size() == entry_moves(inverter(1), inverter(1), "inv.json").size());

    auto apart = inverter(1);
    apart.arcs[0].cell_fall.index_2 = {0.002, 0.02};
    CHECK_THROWS_MATCHES(entry_moves(inverter(1), apart, "inv.json", true), InputError,
                         MessageMatches(ContainsSubstring("cell_fall: shares no grid point between the builds")));
}

TEST_CASE("a scaled build moves every entry by its scale", "[compare]") {
    auto moves = entry_moves(inverter(1), inverter(1.01), "inv.json");
    for (auto &move : moves)
        CHECK_THAT(move.percent(), WithinAbs(1.0, 1e-9));
    // 1% of at most 40 ps stays within 0.5 ps; energy has no such floor
    auto largest = largest_move(moves, "timing");
    CHECK(largest.absolute() <= 0.4 + 1e-9);
    CHECK(within_bound(largest));
    CHECK_FALSE(within_bound(largest_move(moves, "power")));
}
