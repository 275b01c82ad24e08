#include "char/refine.h"
#include "common/error.h"
#include "common/workloads.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

using Values = std::vector<std::vector<double>>;

const std::string best = "age1e8_best_398K_1v62", mid = "age1e8_mid_398K_1v62", worst = "age1e8_worst_398K_1v62";

// A 2 by 2 grid of slews 0.01, 0.1 ns and loads 0.001, 0.01 pF; no values leave the table absent
Table table_of(const Values &values) {
    if (values.empty())
        return {};
    return {{0.01, 0.1}, {0.001, 0.01}, values};
}

ArcResult group(const std::string &related, const std::string &output, const std::string &type, const std::string &sense,
                const Values &rise, const Values &fall) {
    ArcResult arc;
    arc.related = related;
    arc.output = output;
    arc.type = type;
    arc.sense = sense;
    arc.cell_rise = arc.rise_transition = table_of(rise);
    arc.cell_fall = arc.fall_transition = table_of(fall);
    return arc;
}

CellResult at(const std::string &corner, const std::vector<ArcResult> &arcs) {
    CellResult cell;
    cell.cell = "test_inv_1";
    cell.corner = corner;
    cell.arcs = arcs;
    return cell;
}

// An inverter whose A to Y tables are the given delays
CellResult inverter(const std::string &corner, const Values &rise, const Values &fall) {
    return at(corner, {group("A", "Y", "combinational", "negative_unate", rise, fall)});
}

const Values base = {{0.010, 0.020}, {0.030, 0.040}};

Values scaled(const Values &values, const Values &factors) {
    Values out = values;
    for (size_t i = 0; i < out.size(); ++i)
        for (size_t j = 0; j < out[i].size(); ++j)
            out[i][j] *= factors[i][j];
    return out;
}

const SlowestEdge &edge_of(const std::vector<SlowestEdge> &edges, const std::string &output, bool rise) {
    for (auto &edge : edges)
        if (edge.output == output && edge.rise == rise)
            return edge;
    throw std::logic_error("no edge " + output);
}

}  // namespace

// SLOWEST CORNER
TEST_CASE("the corner slowest at every entry, in both orders of the corners", "[workloads]") {
    auto slow = inverter(best, scaled(base, {{1.02, 1.04}, {1.06, 1.10}}), base);
    auto fast = inverter(worst, base, scaled(base, {{1.01, 1.01}, {1.01, 1.01}}));
    for (auto order : {std::vector<CellResult>{slow, fast}, std::vector<CellResult>{fast, slow}}) {
        auto edges = slowest_edges(order, "test");
        REQUIRE(edges.size() == 2);
        auto &rise = edge_of(edges, "Y", true);
        CHECK(rise.corner == best);
        CHECK(rise.slowest_at == 4);
        CHECK(rise.entries == 4);
        REQUIRE(rise.against.size() == 1);
        auto &ratio = rise.against.front();
        CHECK(ratio.corner == worst);
        CHECK(ratio.compared == 4);
        CHECK_THAT(ratio.median_pct, WithinAbs(5.0, 1e-9));
        CHECK_THAT(ratio.largest_pct, WithinAbs(10.0, 1e-9));
        CHECK(ratio.arc == "A");
        CHECK(ratio.slew_ns == 0.1);
        CHECK(ratio.load_pf == 0.01);
        CHECK(edge_of(edges, "Y", false).corner == worst);
    }
}

TEST_CASE("equal delays go to the corner given first", "[workloads]") {
    auto one = inverter(best, base, base), other = inverter(worst, base, base);
    for (auto order : {std::vector<CellResult>{one, other}, std::vector<CellResult>{other, one}}) {
        auto edges = slowest_edges(order, "test");
        for (auto &edge : edges) {
            CHECK(edge.corner == order.front().corner);
            CHECK(edge.slowest_at == 4);
            CHECK(edge.against.front().corner == order.back().corner);
            CHECK(edge.against.front().largest_pct == 0);
            CHECK(edge.against.front().median_pct == 0);
        }
    }
}

TEST_CASE("equal counts of entries go to the corner given first", "[workloads]") {
    auto one = inverter(best, scaled(base, {{1.1, 1.1}, {1, 1}}), base);
    auto other = inverter(worst, scaled(base, {{1, 1}, {1.1, 1.1}}), base);
    for (auto order : {std::vector<CellResult>{one, other}, std::vector<CellResult>{other, one}}) {
        auto rise = edge_of(slowest_edges(order, "test"), "Y", true);
        CHECK(rise.corner == order.front().corner);
        CHECK(rise.slowest_at == 2);
    }
}

TEST_CASE("the most entries win over the largest margin", "[workloads]") {
    auto often = inverter(mid, scaled(base, {{1.01, 1.01}, {1.01, 1}}), base);
    auto once = inverter(best, scaled(base, {{1, 1}, {1, 1.5}}), base);
    auto never = inverter(worst, base, base);
    for (auto order : {std::vector<CellResult>{often, once, never}, std::vector<CellResult>{never, once, often}}) {
        auto rise = edge_of(slowest_edges(order, "test"), "Y", true);
        CHECK(rise.corner == mid);
        CHECK(rise.slowest_at == 3);
        REQUIRE(rise.against.size() == 2);
        for (auto &ratio : rise.against) {
            CHECK(ratio.compared == 4);
            CHECK_THAT(ratio.largest_pct, WithinAbs(1.0, 1e-9));
        }
        auto against_best = rise.against[0].corner == best ? rise.against[0] : rise.against[1];
        CHECK(against_best.corner == best);
        CHECK_THAT(against_best.median_pct, WithinAbs(1.0, 1e-9));
    }
}

TEST_CASE("entries of opposite sign or zero are counted but never divided", "[workloads]") {
    // At [0][0] both are negative and best is the larger; at [0][1] they differ in sign; at [1][0] worst is zero
    auto slow = inverter(best, {{-0.001, 0.002}, {0.030, 0.044}}, base);
    auto fast = inverter(worst, {{-0.003, -0.001}, {0.000, 0.040}}, base);
    for (auto order : {std::vector<CellResult>{slow, fast}, std::vector<CellResult>{fast, slow}}) {
        auto rise = edge_of(slowest_edges(order, "test"), "Y", true);
        CHECK(rise.corner == best);
        CHECK(rise.slowest_at == 4);
        auto &ratio = rise.against.front();
        CHECK(ratio.compared == 1);
        CHECK_THAT(ratio.largest_pct, WithinAbs(10.0, 1e-9));
        CHECK_THAT(ratio.median_pct, WithinAbs(10.0, 1e-9));
    }

    // No entry positive at both
    auto negative = inverter(best, {{-0.001, -0.001}, {-0.001, -0.001}}, base);
    auto other = inverter(worst, {{-0.002, -0.002}, {-0.002, -0.002}}, base);
    auto rise = edge_of(slowest_edges({negative, other}, "test"), "Y", true);
    CHECK(rise.corner == best);
    CHECK(rise.against.front().compared == 0);
    CHECK_THAT(edge_text("test_inv_1", rise), ContainsSubstring("no entry positive at both against " + worst));
}

TEST_CASE("rise and fall of one output with different slowest corners", "[workloads]") {
    auto rising = inverter(best, scaled(base, {{1.07, 1.07}, {1.07, 1.07}}), base);
    auto falling = inverter(worst, base, scaled(base, {{1.02, 1.02}, {1.02, 1.02}}));
    auto middle = inverter(mid, scaled(base, {{1.03, 1.03}, {1.03, 1.03}}), scaled(base, {{1.01, 1.01}, {1.01, 1.01}}));
    for (auto order : {std::vector<CellResult>{rising, middle, falling}, std::vector<CellResult>{falling, middle, rising}}) {
        auto edges = slowest_edges(order, "test");
        REQUIRE(edges.size() == 2);
        CHECK(edges[0].rise);
        CHECK(edges[0].corner == best);
        CHECK_FALSE(edges[1].rise);
        CHECK(edges[1].corner == worst);
        CHECK(edges[1].against.size() == 2);
    }
}

TEST_CASE("an edge group gives the fall and its return the rise", "[workloads]") {
    auto latch = [](const std::string &corner, double rise, double fall) {
        return at(corner, {group("SAE", "OUT", "rising_edge", "", {}, scaled(base, {{fall, fall}, {fall, fall}})),
                           group("SAE", "OUT", "combinational_rise", "negative_unate", scaled(base, {{rise, rise}, {rise, rise}}), {})});
    };
    auto edges = slowest_edges({latch(worst, 1, 1.05), latch(best, 1.03, 1)}, "test");
    REQUIRE(edges.size() == 2);
    CHECK(edge_of(edges, "OUT", true).corner == best);
    CHECK(edge_of(edges, "OUT", true).entries == 4);
    CHECK(edge_of(edges, "OUT", true).against.front().arc == "SAE");
    CHECK(edge_of(edges, "OUT", false).corner == worst);
    CHECK(edge_of(edges, "OUT", false).entries == 4);
}

TEST_CASE("a pin with two groups is named with its sense", "[workloads]") {
    auto mux = [](const std::string &corner, double positive) {
        return at(corner, {group("S", "Y", "combinational", "negative_unate", base, base),
                           group("S", "Y", "combinational", "positive_unate", scaled(base, {{1, 1}, {1, positive}}), base),
                           group("A0", "Y", "combinational", "negative_unate", base, base)});
    };
    auto rise = edge_of(slowest_edges({mux(worst, 1), mux(best, 1.2)}, "test"), "Y", true);
    CHECK(rise.entries == 12);
    CHECK(rise.corner == worst);  // equal at 11 of 12 entries
    CHECK(rise.slowest_at == 11);
    CHECK_THAT(rise.against.front().largest_pct, WithinAbs(0.0, 1e-9));
    auto flipped = edge_of(slowest_edges({mux(best, 1.2), mux(worst, 1)}, "test"), "Y", true);
    CHECK(flipped.corner == best);
    CHECK(flipped.slowest_at == 12);
    CHECK(flipped.against.front().arc == "S positive_unate");
    CHECK_THAT(flipped.against.front().largest_pct, WithinAbs(20.0, 1e-9));
}

TEST_CASE("the report line of an output edge", "[workloads]") {
    auto edges = slowest_edges({inverter(worst, base, base), inverter(best, scaled(base, {{1.02, 1.04}, {1.06, 1.10}}), base)}, "test");
    CHECK(edge_text("test_inv_1", edge_of(edges, "Y", true)) ==
          "test_inv_1 Y rise: " + best + " slowest at 4 of 4 entries, +10.00% (median +5.00%) over " + worst + " at A 0.1 ns 10 fF");
}

// MISSING AND GARBLED TABLES
TEST_CASE("tables that do not match between corners fail", "[workloads]") {
    auto good = inverter(worst, base, base);
    auto two_arcs = at(best, {group("A", "Y", "combinational", "negative_unate", base, base),
                              group("B", "Y", "combinational", "negative_unate", base, base)});
    auto fails = [](const std::vector<CellResult> &corners, const std::string &message) {
        CHECK_THROWS_MATCHES(slowest_edges(corners, "tables"), InputError, MessageMatches(ContainsSubstring(message)));
    };

    // A corner that lacks a group, in both orders
    fails({two_arcs, good}, worst + " holds 0 groups combinational B to Y negative_unate");
    fails({good, two_arcs}, best + " holds 2 groups and " + worst + " holds 1");

    // Another grid
    auto moved = inverter(best, base, base);
    moved.arcs[0].cell_fall.index_2 = {0.001, 0.02};
    fails({good, moved}, "lies on another grid");

    // A table at one corner only
    auto without = inverter(best, base, {});
    fails({good, without}, "cell_fall is at " + worst + " and not at " + best);
    fails({without, good}, "cell_fall is at " + worst + " and not at " + best);

    // A short row
    auto garbled = inverter(best, base, base);
    garbled.arcs[0].cell_rise.values[1].pop_back();
    fails({good, garbled}, "a row of 1 values for 2 of index_2");

    // The same corner twice, another cell, a group twice, nothing
    fails({good, good}, "names corner " + worst + " twice");
    auto other_cell = inverter(best, base, base);
    other_cell.cell = "test_inv_2";
    fails({good, other_cell}, "holds test_inv_1 at " + worst + " and test_inv_2 at " + best);
    auto doubled = at(best, {good.arcs[0], good.arcs[0]});
    fails({doubled, good}, best + " holds 2 groups combinational A to Y");
    fails({}, "no corner");
    fails({at(best, {})}, "holds no group");
}

// GRID PROBES
namespace {

Corner corner_named(const std::string &name, bool aged) {
    Corner corner;
    corner.name = name;
    corner.age_s = aged ? 1e8 : 0;
    return corner;
}

CellInfo inverter_info() {
    CellInfo cell;
    cell.name = "test_inv_1";
    cell.arcs.push_back({"Y", "A", "negative_unate", "combinational"});
    return cell;
}

std::map<OutputEdge, std::string> slowest_of(const std::vector<SlowestEdge> &edges) {
    std::map<OutputEdge, std::string> slowest;
    for (auto &edge : edges)
        slowest[{edge.output, edge.rise}] = edge.corner;
    return slowest;
}

}  // namespace

TEST_CASE("make grids probes each output edge at its slowest aged corner, in both orders", "[workloads][grid]") {
    Corner fresh = corner_named("age0_298K_1v98", false), aged_best = corner_named(best, true),
           aged_mid = corner_named(mid, true), aged_worst = corner_named(worst, true);
    auto rising = inverter(best, scaled(base, {{1.07, 1.07}, {1.07, 1.07}}), base);
    auto falling = inverter(worst, base, scaled(base, {{1.02, 1.02}, {1.02, 1.02}}));
    auto middle = inverter(mid, scaled(base, {{1.03, 1.03}, {1.03, 1.03}}), scaled(base, {{1.01, 1.01}, {1.01, 1.01}}));
    std::vector<ProbeCorner> in_order{{&aged_best, "best.sp", {}}, {&aged_mid, "mid.sp", {}}, {&aged_worst, "worst.sp", {}}};
    std::vector<ProbeCorner> reversed(in_order.rbegin(), in_order.rend());

    for (auto tables : {std::vector<CellResult>{rising, middle, falling}, std::vector<CellResult>{falling, middle, rising}})
        for (auto &aged : {in_order, reversed}) {
            auto corners = probe_corners(inverter_info(), {&fresh, "fresh.sp", {}}, aged, slowest_of(slowest_edges(tables, "test")));
            REQUIRE(corners.size() == 4);
            CHECK(corners[0].corner == &fresh);
            CHECK(corners[0].edges == std::set<OutputEdge>{{"Y", true}, {"Y", false}});
            for (auto &probe : corners) {
                if (probe.corner == &aged_best)
                    CHECK(probe.edges == std::set<OutputEdge>{{"Y", true}});
                if (probe.corner == &aged_worst)
                    CHECK(probe.edges == std::set<OutputEdge>{{"Y", false}});
                if (probe.corner == &aged_mid)
                    CHECK(probe.edges.empty());
            }
            CHECK(corners[1].netlist == aged.front().netlist);
        }
}

TEST_CASE("the output edges of combinational, edge and return groups", "[workloads][grid]") {
    CellInfo latch;
    latch.arcs = {{"OUT", "SAE", "", "rising_edge"}, {"OUT", "SAE", "negative_unate", "combinational_rise"},
                  {"OUTB", "SAE", "", "rising_edge"}};
    CHECK(output_edges(latch) == std::set<OutputEdge>{{"OUT", true}, {"OUT", false}, {"OUTB", false}});
    CHECK(output_edges(inverter_info()) == std::set<OutputEdge>{{"Y", true}, {"Y", false}});
}

TEST_CASE("a pick that leaves an edge without an aged corner fails", "[workloads][grid]") {
    Corner fresh = corner_named("age0_298K_1v98", false), aged_best = corner_named(best, true);
    ProbeCorner fresh_probe{&fresh, "fresh.sp", {}};
    std::vector<ProbeCorner> aged{{&aged_best, "best.sp", {}}};
    CHECK_THROWS_MATCHES(probe_corners(inverter_info(), fresh_probe, aged, {{{"Y", true}, best}}), std::invalid_argument,
                         MessageMatches(ContainsSubstring("test_inv_1 Y fall has no slowest aged corner")));
    CHECK_THROWS_MATCHES(probe_corners(inverter_info(), fresh_probe, aged, {{{"Y", true}, best}, {{"Y", false}, worst}}),
                         std::invalid_argument,
                         MessageMatches(ContainsSubstring("Y fall is slowest at " + worst + ", which is not an aged corner")));
    CHECK_THROWS_MATCHES(probe_corners(inverter_info(), fresh_probe, aged,
                                       {{{"Y", true}, best}, {{"Y", false}, best}, {{"Z", false}, best}}),
                         std::invalid_argument, MessageMatches(ContainsSubstring("test_inv_1 has no output edge Z fall")));
}

TEST_CASE("a corner that judges no edge is not run", "[workloads][grid]") {
    // Its netlist does not exist, so a run would fail
    Corner aged = corner_named(worst, true);
    CellInfo cell = inverter_info();
    cell.grids[{"Y", "A"}] = {{0.01, 0.1}, {0.001, 0.01}};
    std::vector<ProbeMiss> misses;
    auto grids = refine_grids(Setup{}, cell, cell.grids, {{&aged, "/nonexistent/worst.sp", {}}}, "/nonexistent", misses,
                              CentreRule::axis);
    CHECK(grids.at({"Y", "A"}).slew_ns == cell.grids.at({"Y", "A"}).slew_ns);
    CHECK(grids.at({"Y", "A"}).load_pf == cell.grids.at({"Y", "A"}).load_pf);
    CHECK(misses.empty());
}
