#include "char/arcs.h"
#include "char/characterise.h"
#include "common/error.h"
#include "logic_cell.h"
#include "common/table.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

struct Row {
    unsigned state;
    double slew_s;
    std::vector<int> rising;
};

std::vector<Row> rows_of(const std::vector<std::vector<Sweep>> &decks) {
    std::vector<Row> rows;
    for (auto &deck : decks)
        for (auto &sweep : deck)
            for (unsigned state : sweep.states)
                for (double slew : sweep.slews_s)
                    rows.push_back({state, slew, sweep.rising});
    return rows;
}

size_t points_of(const std::vector<Sweep> &deck) {
    size_t points = 0;
    for (auto &sweep : deck)
        points += sweep.states.size() * sweep.slews_s.size() * sweep.loads_f.size();
    return points;
}

// One edge record as arc_point.sp prints it; the related pin rises when rising is 1
std::vector<std::string> edge_record(unsigned state, double slew_s, double load_f, int rising, bool output_rises, double delay_s) {
    std::vector<std::string> words{"edge", std::to_string(state), fmt::format("{:g}", slew_s), fmt::format("{:g}", load_f),
                                   std::to_string(rising)};
    for (double value : {delay_s, 30e-12, output_rises ? 0.01 : 1.79, output_rises ? 1.79 : 0.01, -1e-14,
                         rising ? -2e-15 : 2e-15})
        words.push_back(fmt::format("{:g}", value));
    words.push_back("1e-12");
    return words;
}

Corner fresh_corner() {
    Corner corner;
    corner.name = "age0_298K_1v80";
    corner.vdd = 1.8;
    corner.temperature_k = 298;
    return corner;
}

const std::vector<std::string> nand_ports{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};

// NAND from A on a 2 by 2 grid, with the project's deck templates
struct NandDeck {
    NandDeck() : cell(logic_cell("test_nand2_1", {"A", "B"}, "(!(A&B))")) {
        cell.grids[{"Y", "A"}] = Grid{{0.01, 0.1}, {0.001, 0.01}};
        arc = ArcDeck{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
        setup.root = JUSTA_SOURCE_DIR;
    }
    NandDeck(const NandDeck &) = delete;
    NandDeck &operator=(const NandDeck &) = delete;

    CellInfo cell;
    ArcDeck arc;
    Setup setup;
};

}  // namespace

// DECK CUTS

TEST_CASE("a sweep is cut into even decks of whole slew rows, several states a deck", "[sweeps]") {
    Sweep whole{{3, 5, 7}, {1e-11, 2e-11, 4e-11, 8e-11, 16e-11}, {1e-15, 2e-15, 4e-15}};
    auto decks = deck_sweeps(whole, 12);

    // 15 rows of 3 loads, at most 4 rows a deck: 4 decks of 3, 4, 4 and 4 rows
    REQUIRE(decks.size() == 4);
    std::vector<size_t> sizes;
    for (auto &deck : decks)
        sizes.push_back(points_of(deck));
    CHECK(sizes == std::vector<size_t>{9, 12, 12, 12});

    auto rows = rows_of(decks);
    REQUIRE(rows.size() == 15);
    for (size_t k = 0; k < rows.size(); ++k) {
        CHECK(rows[k].state == whole.states[k / 5]);
        CHECK(rows[k].slew_s == whole.slews_s[k % 5]);
        CHECK(rows[k].rising == std::vector<int>{1, 0});
    }
    // The second deck ends state 3 and starts state 5
    REQUIRE(decks[1].size() == 2);
    CHECK(decks[1][0].states == std::vector<unsigned>{3});
    CHECK(decks[1][1].states == std::vector<unsigned>{5});
}

TEST_CASE("a deck cut just past a whole number of rows", "[sweeps]") {
    Sweep whole{{1}, {1e-11, 2e-11, 4e-11, 8e-11}, {1e-15, 2e-15, 4e-15, 8e-15, 16e-15}};
    CHECK(deck_sweeps(whole, 20).size() == 1);
    CHECK(deck_sweeps(whole, 19).size() == 2);
    CHECK(deck_sweeps(whole, 5).size() == 4);
    // A row of loads is never split, so a deck smaller than one row still holds one
    auto narrow = deck_sweeps(whole, 4);
    REQUIRE(narrow.size() == 4);
    CHECK(points_of(narrow[0]) == 5);
}

TEST_CASE("a state's sweeps run only the edges named for it", "[sweeps]") {
    Sweep whole{{2, 6}, {1e-11, 2e-11}, {1e-15}};
    auto rows = rows_of(deck_sweeps(whole, 50, {{6, {0}}}));
    REQUIRE(rows.size() == 4);
    CHECK(rows[0].rising == std::vector<int>{1, 0});
    CHECK(rows[3].rising == std::vector<int>{0});
}

TEST_CASE("an empty sweep is not cut", "[sweeps]") {
    CHECK_THROWS_MATCHES(deck_sweeps({{}, {1e-11}, {1e-15}}, 50), std::invalid_argument,
                         MessageMatches(ContainsSubstring("an empty sweep")));
    CHECK_THROWS_MATCHES(deck_sweeps({{1}, {1e-11}, {}}, 50), std::invalid_argument,
                         MessageMatches(ContainsSubstring("an empty sweep")));
    CHECK_THROWS_MATCHES(deck_sweeps({{1}, {1e-11}, {1e-15}}, 0), std::invalid_argument,
                         MessageMatches(ContainsSubstring("an empty sweep")));
}

// EDGES A KEPT STATE NEEDS

TEST_CASE("a kept state runs the input edge of each output edge it is within 2% of the slowest for", "[sweeps]") {
    // XOR from A: state 0 follows A, state 1 opposes it
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    REQUIRE(arc.states.size() == 2);
    auto point = [](unsigned state, double rising_ps, double falling_ps) {
        PointMeasure out;
        out.state = state;
        out.edge[0].delay_s = rising_ps * 1e-12;
        out.edge[1].delay_s = falling_ps * 1e-12;
        out.edge[0].slew_s = out.edge[0].delay_s;
        out.edge[1].slew_s = out.edge[1].delay_s;
        return out;
    };

    // Output rise: state 0 on A rising, state 1 on A falling; output fall the other way round
    SECTION("state 0 is slower for the rise and state 1 for the fall") {
        auto edges = needed_edges(arc, {point(0, 50, 30), point(1, 40, 20)}, 1);
        CHECK(edges[0] == std::vector<int>{1});
        CHECK(edges[1] == std::vector<int>{1});
    }
    SECTION("the same values in the other order") {
        auto edges = needed_edges(arc, {point(0, 30, 50), point(1, 20, 40)}, 1);
        CHECK(edges[0] == std::vector<int>{0});
        CHECK(edges[1] == std::vector<int>{0});
    }
    SECTION("one state slower for both edges") {
        auto edges = needed_edges(arc, {point(0, 50, 50), point(1, 20, 20)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1].empty());
    }
    SECTION("equal values keep both states, where the slowest-only rule kept the first") {
        auto edges = needed_edges(arc, {point(0, 40, 40), point(1, 40, 40)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1] == std::vector<int>{1, 0});
    }
    SECTION("a state 1.99% behind on the output rise runs that edge alone, in both orders") {
        auto edges = needed_edges(arc, {point(0, 50, 30), point(1, 20, 49.005)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1] == std::vector<int>{0});
        edges = needed_edges(arc, {point(0, 49.005, 30), point(1, 20, 50)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1] == std::vector<int>{0});
    }
    SECTION("a state 2.01% behind on the output rise is dropped for it, in both orders") {
        auto edges = needed_edges(arc, {point(0, 50, 30), point(1, 20, 48.995)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1].empty());
        edges = needed_edges(arc, {point(0, 48.995, 30), point(1, 20, 50)}, 1);
        CHECK(edges[0] == std::vector<int>{0});
        CHECK(edges[1] == std::vector<int>{0});
    }
    SECTION("a state slower only at a second point is kept for that edge") {
        auto edges = needed_edges(arc, {point(0, 50, 50), point(0, 20, 20), point(1, 20, 20), point(1, 30, 10)}, 2);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1] == std::vector<int>{1});
    }
}

TEST_CASE("a kept state of an edge arc runs both edges", "[sweeps]") {
    // Two states of a clocked arc whose output falls on the edge (edge 0) and returns as the clock falls
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A"), true};
    REQUIRE(arc.states.size() == 2);
    for (auto &state : arc.states)
        state.positive = false;
    auto point = [](unsigned state, double fall_ps, double return_ps) {
        PointMeasure out;
        out.state = state;
        out.edge[0].delay_s = out.edge[0].slew_s = fall_ps * 1e-12;
        out.edge[1].delay_s = out.edge[1].slew_s = return_ps * 1e-12;
        return out;
    };

    SECTION("a state behind on both edges is dropped") {
        auto edges = needed_edges(arc, {point(0, 50, 30), point(1, 40, 20)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1].empty());
    }
    SECTION("a state kept for the return alone still runs the clock's rise") {
        auto edges = needed_edges(arc, {point(0, 50, 30), point(1, 40, 29.5)}, 1);
        CHECK(edges[0] == std::vector<int>{1, 0});
        CHECK(edges[1] == std::vector<int>{1, 0});
    }
}

TEST_CASE("a point that ran one edge is read and chosen from on that edge alone", "[sweeps]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    Thresholds thresholds;
    const double vdd = 1.8;
    // State 0 runs both edges, state 1 only A falling, which makes Y rise
    std::vector<Sweep> sweeps{{{0}, {1e-11}, {1e-15}}, {{1}, {1e-11}, {1e-15}, {0}}};
    std::vector<std::vector<std::string>> records{edge_record(0, 1e-11, 1e-15, 1, true, 40e-12),
                                                  edge_record(0, 1e-11, 1e-15, 0, false, 30e-12),
                                                  edge_record(1, 1e-11, 1e-15, 0, true, 45e-12)};

    auto points = read_points(records, arc, sweeps, vdd, thresholds, "arc.sp");
    REQUIRE(points.size() == 2);
    CHECK(points[1].measured[1]);
    CHECK_FALSE(points[1].measured[0]);

    auto [rise_state, rise_edge] = choose(arc, {&points[0], &points[1]}, true);
    CHECK(rise_state == 1u);
    CHECK_THAT(rise_edge->delay_s, WithinAbs(45e-12, 1e-18));
    auto [fall_state, fall_edge] = choose(arc, {&points[0], &points[1]}, false);
    CHECK(fall_state == 0u);
    CHECK_THAT(fall_edge->delay_s, WithinAbs(30e-12, 1e-18));

    // Input charge: rising from state 0 only, falling the larger of the two
    auto pf = pin_capacitance_pf({&points[0], &points[1]}, vdd, thresholds);
    CHECK_THAT(pf[0], WithinAbs(2e-15 / 0.9 * 1e12, 1e-9));
    CHECK_THAT(pf[1], WithinAbs(2e-15 / 0.9 * 1e12, 1e-9));

    SECTION("a state's second edge printed where one was due") {
        records.push_back(edge_record(1, 1e-11, 1e-15, 1, false, 45e-12));
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: 4 edges were measured of 3")));
    }
    SECTION("the edge printed is not the one that ran") {
        records[2] = edge_record(1, 1e-11, 1e-15, 1, false, 45e-12);
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("state 1 slew 1e-11 s load 1e-15 F: records are out of order")));
    }
    SECTION("no state ran the output fall") {
        points[0].measured[1] = false;
        CHECK_THROWS_MATCHES(choose(arc, {&points[0], &points[1]}, false), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no side state was run for the output fall")));
        CHECK_THROWS_MATCHES(largest_slew_s(arc, {&points[0], &points[1]}, false), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no side state was run for the output fall")));
    }
    SECTION("no state ran the input rise") {
        points[0].measured[0] = false;
        CHECK_THROWS_MATCHES(pin_capacitance_pf({&points[0], &points[1]}, vdd, thresholds), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no side state was run with the input rising")));
    }
}

TEST_CASE("an edge arc sweeps both edges of a point or none", "[sweeps]") {
    NandDeck nand;
    auto &arc = nand.arc;
    auto &setup = nand.setup;
    const Corner corner = fresh_corner();
    const std::vector<std::string> ports = nand_ports;
    CHECK_NOTHROW(arc_deck_text(setup, corner, arc, "cell.sp", ports, {{{1}, {1e-11}, {1e-15}, {0}}}));
    CHECK_THROWS_MATCHES(arc_deck_text(setup, corner, arc, "cell.sp", ports, {{{1}, {1e-11}, {1e-15}, {0, 1}}}),
                         std::invalid_argument, MessageMatches(ContainsSubstring("A to Y: related-pin edges '0 1' cannot be swept")));
    arc.edge = true;
    CHECK_THROWS_MATCHES(arc_deck_text(setup, corner, arc, "cell.sp", ports, {{{1}, {1e-11}, {1e-15}, {1}}}),
                         std::invalid_argument, MessageMatches(ContainsSubstring("A to Y: related-pin edges '1' cannot be swept")));
}

// DRIVE PROBE

TEST_CASE("a deck given probe figures runs no probe of its own", "[sweeps]") {
    NandDeck nand;
    auto &arc = nand.arc;
    auto &setup = nand.setup;
    const Corner corner = fresh_corner();
    const std::vector<std::string> ports = nand_ports;
    std::vector<Sweep> sweeps{{{1}, {1e-11}, {1e-15}}};

    std::string probing = arc_deck_text(setup, corner, arc, "cell.sp", ports, sweeps);
    CHECK(probing.find("* DRIVE PROBE\n") != std::string::npos);
    CHECK(probing.find("echo \"justa probe") != std::string::npos);

    Probe figures{"4.3645E-12", "4.9991E-12", "845.62", "874.052", "1.16238E-11", "643.608"};
    std::string given = arc_deck_text(setup, corner, arc, "cell.sp", ports, sweeps, figures);
    CHECK(given.find("* DRIVE PROBE\n") == std::string::npos);
    CHECK(given.find("tran 10p") == std::string::npos);
    CHECK(given.find("set light_fast = 4.3645E-12\n") != std::string::npos);
    CHECK(given.find("set drive_late = 643.608\n") != std::string::npos);
}

TEST_CASE("probe figures are read from the one probe line", "[sweeps]") {
    std::vector<std::string> line{"probe", "4.3645E-12", "4.9991E-12", "845.62", "874.052", "1.16238E-11", "643.608"};
    auto probe = read_probe({{"edge", "0"}, line}, "arc.sp");
    CHECK(probe[0] == "4.3645E-12");
    CHECK(probe[5] == "643.608");

    CHECK_THROWS_MATCHES(read_probe({{"edge", "0"}}, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("arc.sp: the drive probe printed 0 lines of figures, not one")));
    CHECK_THROWS_MATCHES(read_probe({line, line}, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("arc.sp: the drive probe printed 2 lines of figures, not one")));
    auto short_line = line;
    short_line.pop_back();
    CHECK_THROWS_MATCHES(read_probe({short_line}, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("arc.sp: the drive probe printed 5 figures of 6")));
    auto garbled = line;
    garbled[3] = "845.6x";
    CHECK_THROWS_MATCHES(read_probe({garbled}, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("the drive probe's drive_fast is '845.6x', not a positive number")));
    auto zero = line;
    zero[1] = "0";
    CHECK_THROWS_MATCHES(read_probe({zero}, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("the drive probe's light_fast is '0', not a positive number")));
}

// ONE ARC INTO A WHOLE CELL

TEST_CASE("a measured arc replaces its own group in the cell's tables", "[sweeps]") {
    auto group = [](const std::string &related, const std::string &type, const std::string &sense, double value) {
        ArcResult arc;
        arc.related = related;
        arc.output = "Y";
        arc.type = type;
        arc.sense = sense;
        arc.cell_fall.values = {{value}};
        return arc;
    };
    std::vector<ArcResult> whole{group("A", "combinational", "negative_unate", 1), group("B", "combinational", "negative_unate", 2),
                                 group("B", "combinational", "positive_unate", 3)};

    auto out = replace_arcs(whole, {group("B", "combinational", "positive_unate", 30)}, "cell.json");
    REQUIRE(out.size() == 3);
    CHECK(out[0].cell_fall.values[0][0] == 1);
    CHECK(out[1].cell_fall.values[0][0] == 2);
    CHECK(out[2].cell_fall.values[0][0] == 30);

    CHECK_THROWS_MATCHES(replace_arcs(whole, {group("C", "combinational", "negative_unate", 4)}, "cell.json"), InputError,
                         MessageMatches(ContainsSubstring("cell.json: holds 0 combinational groups from C to Y negative_unate")));
    whole.push_back(group("A", "combinational", "negative_unate", 5));
    CHECK_THROWS_MATCHES(replace_arcs(whole, {group("A", "combinational", "negative_unate", 6)}, "cell.json"), InputError,
                         MessageMatches(ContainsSubstring("cell.json: holds 2 combinational groups from A to Y negative_unate")));
}
