#include "char/arcs.h"
#include "char/characterise.h"
#include "common/error.h"
#include "common/limits.h"
#include "logic_cell.h"
#include "liberty/kit.h"
#include "liberty/parser.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <array>
#include <cmath>
#include <fmt/format.h>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

// The slower an edge, the quicker its slew and the less charge it draws, so that delay and energy taken
// from another state than the slowest, or a slew taken from the slowest state, show
EdgeMeasure edge_of(double delay_ps) {
    EdgeMeasure edge;
    edge.delay_s = delay_ps * 1e-12;
    edge.slew_s = (100 - delay_ps) * 1e-12;
    edge.supply_c = -(200 - delay_ps) * 1e-16;
    return edge;
}

PointMeasure point_of(unsigned state, double related_rise_ps, double related_fall_ps) {
    PointMeasure point;
    point.state = state;
    point.edge[0] = edge_of(related_rise_ps);
    point.edge[1] = edge_of(related_fall_ps);
    return point;
}

const Grid grid{{0.01, 0.1}, {0.001, 0.01}};
const double vdd = 1.8;

// XOR from A: state 0 (B low) follows A, state 1 (B high) opposes it.
// Delays in ps of the edges that make Y rise and fall, per state and entry.
const double rise_ps[2][2][2] = {{{30, 35}, {50, 55}}, {{20, 45}, {40, 65}}};
const double fall_ps[2][2][2] = {{{15, 28}, {33, 60}}, {{25, 18}, {43, 50}}};
const unsigned slower_rise[2][2] = {{0, 1}, {0, 1}};
const unsigned slower_fall[2][2] = {{1, 0}, {1, 0}};

std::vector<PointMeasure> xor_points(const std::vector<unsigned> &order) {
    std::vector<PointMeasure> points;
    for (unsigned state : order)
        for (size_t i = 0; i < 2; ++i)
            for (size_t j = 0; j < 2; ++j) {
                double rise = rise_ps[state][i][j], fall = fall_ps[state][i][j];
                // Y rises on the rising edge of A in state 0 and on the falling edge in state 1
                points.push_back(state == 0 ? point_of(0, rise, fall) : point_of(1, fall, rise));
            }
    return points;
}

double energy_pj(double supply_c, double load_pf) {
    return (-vdd * supply_c - 0.5 * load_pf * 1e-12 * vdd * vdd) * 1e12;
}

}  // namespace

// SENSITISING STATES

TEST_CASE("sensitising states and sense", "[tables]") {
    SECTION("NAND from A") {
        auto cell = logic_cell("test_nand2_1", {"A", "B"}, "(!(A&B))");
        auto states = sensitising_states(cell, "Y", "A");
        REQUIRE(states.size() == 1);
        CHECK(states[0].mask == 1u);
        CHECK(states[0].levels.at("B"));
        CHECK_FALSE(states[0].positive);
        CHECK(sense_of(states) == "negative_unate");
    }
    SECTION("XOR from A") {
        auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
        auto states = sensitising_states(cell, "Y", "A");
        REQUIRE(states.size() == 2);
        CHECK(states[0].mask == 0u);
        CHECK(states[0].positive);
        CHECK(states[1].mask == 1u);
        CHECK_FALSE(states[1].positive);
        CHECK(sense_of(states) == "non_unate");
    }
    SECTION("AND5 from S0") {
        auto cell = logic_cell("test_and5_1", {"S0", "S1", "S2", "S3", "S4"}, "(S0&S1&S2&S3&S4)");
        auto states = sensitising_states(cell, "Y", "S0");
        REQUIRE(states.size() == 1);
        CHECK(states[0].mask == 0b1111u);
        CHECK(sense_of(states) == "positive_unate");
    }
}

// CHOICE OF STATE

TEST_CASE("the slowest candidate", "[tables]") {
    CHECK(slowest({{0, 1e-10}, {1, 2e-10}}) == 1);
    CHECK(slowest({{0, 2e-10}, {1, 1e-10}}) == 0);
    CHECK(slowest({{0, 1e-10}, {1, 1e-10}}) == 0);
    CHECK(slowest({{0, -0.1e-9}, {1, -0.3e-9}}) == 0);
    CHECK(slowest({{0, -0.3e-9}, {1, -0.1e-9}}) == 1);
    CHECK_THROWS_MATCHES(slowest({}), std::invalid_argument, MessageMatches(ContainsSubstring("no side state to choose from")));
}

TEST_CASE("the edge of one state of a NAND", "[tables]") {
    auto cell = logic_cell("test_nand2_1", {"A", "B"}, "(!(A&B))");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    auto point = point_of(1, 30, 20);

    // Y rises when A falls
    auto [rise_state, rise_edge] = choose(arc, {&point}, true);
    CHECK(rise_state == 1u);
    CHECK(rise_edge == &point.edge[1]);
    auto [fall_state, fall_edge] = choose(arc, {&point}, false);
    CHECK(fall_state == 1u);
    CHECK(fall_edge == &point.edge[0]);
}

TEST_CASE("the slower of two XOR states, in both orders", "[tables]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    auto states = sensitising_states(cell, "Y", "A");
    auto follows = point_of(0, 30, 15), opposes = point_of(1, 40, 20);

    // Rise: 30 ps (state 0, A rising) against 20 ps (state 1, A falling).
    // Fall: 15 ps (state 0, A falling) against 40 ps (state 1, A rising).
    SECTION("states as found") {
        ArcDeck arc{&cell, "Y", "A", states};
        auto [rise_state, rise_edge] = choose(arc, {&follows, &opposes}, true);
        CHECK(rise_state == 0u);
        CHECK(rise_edge == &follows.edge[0]);
        auto [fall_state, fall_edge] = choose(arc, {&follows, &opposes}, false);
        CHECK(fall_state == 1u);
        CHECK(fall_edge == &opposes.edge[0]);
    }
    SECTION("states reversed") {
        ArcDeck arc{&cell, "Y", "A", {states[1], states[0]}};
        auto [rise_state, rise_edge] = choose(arc, {&opposes, &follows}, true);
        CHECK(rise_state == 0u);
        CHECK(rise_edge == &follows.edge[0]);
        auto [fall_state, fall_edge] = choose(arc, {&opposes, &follows}, false);
        CHECK(fall_state == 1u);
        CHECK(fall_edge == &opposes.edge[0]);
    }
    SECTION("points out of the order of the states") {
        ArcDeck arc{&cell, "Y", "A", states};
        CHECK_THROWS_MATCHES(choose(arc, {&opposes, &follows}, true), std::invalid_argument,
                             MessageMatches(ContainsSubstring("points are not in the order of the side states")));
    }
}

// ASSEMBLY

TEST_CASE("each entry's delay and energy from the slowest state, its slew the largest of any", "[tables]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    auto states = sensitising_states(cell, "Y", "A");
    ArcResult result;

    SECTION("states as found") {
        result = assemble({&cell, "Y", "A", states}, grid, xor_points({0, 1}), vdd);
    }
    SECTION("states reversed") {
        result = assemble({&cell, "Y", "A", {states[1], states[0]}}, grid, xor_points({1, 0}), vdd);
    }

    CHECK(result.sense == "non_unate");
    CHECK(result.cell_rise.index_1 == grid.slew_ns);
    CHECK(result.cell_rise.index_2 == grid.load_pf);
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j) {
            INFO("entry " << i << " " << j);
            double rise = rise_ps[slower_rise[i][j]][i][j], fall = fall_ps[slower_fall[i][j]][i][j];
            // The faster state has the larger slew, 100 ps less its delay
            double quicker_rise = std::min(rise_ps[0][i][j], rise_ps[1][i][j]);
            double quicker_fall = std::min(fall_ps[0][i][j], fall_ps[1][i][j]);
            CHECK(result.rise_state[i][j] == slower_rise[i][j]);
            CHECK(result.fall_state[i][j] == slower_fall[i][j]);
            CHECK_THAT(result.cell_rise.values[i][j], WithinAbs(rise * 1e-3, 1e-12));
            CHECK_THAT(result.cell_fall.values[i][j], WithinAbs(fall * 1e-3, 1e-12));
            CHECK_THAT(result.rise_transition.values[i][j], WithinAbs((100 - quicker_rise) * 1e-3, 1e-12));
            CHECK_THAT(result.fall_transition.values[i][j], WithinAbs((100 - quicker_fall) * 1e-3, 1e-12));
            CHECK_THAT(result.rise_power.values[i][j],
                       WithinAbs(energy_pj(-(200 - rise) * 1e-16, grid.load_pf[j]), 1e-12));
            CHECK_THAT(result.fall_power.values[i][j],
                       WithinAbs(energy_pj(-(200 - fall) * 1e-16, grid.load_pf[j]), 1e-12));
        }

    // State 0 at 30 ps draws 1.7e-14 C into 0.001 pF: 1.8 * 1.7e-14 - 0.5 * 1e-15 * 1.8^2 = 2.898e-14 J
    CHECK_THAT(result.rise_power.values[0][0], WithinAbs(0.02898, 1e-12));
}

TEST_CASE("a NAND arc takes its one state", "[tables]") {
    auto cell = logic_cell("test_nand2_1", {"A", "B"}, "(!(A&B))");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    std::vector<PointMeasure> points = {point_of(1, 21, 31), point_of(1, 22, 32), point_of(1, 23, 33),
                                        point_of(1, 24, 34)};
    auto result = assemble(arc, grid, points, vdd);

    CHECK(result.sense == "negative_unate");
    CHECK_THAT(result.cell_rise.values[1][0], WithinAbs(0.033, 1e-12));
    CHECK_THAT(result.cell_fall.values[1][0], WithinAbs(0.023, 1e-12));
    CHECK_THAT(result.fall_power.values[0][1], WithinAbs(energy_pj(-(200 - 22) * 1e-16, 0.01), 1e-12));
    CHECK_THROWS_MATCHES(assemble(arc, grid, {points.begin(), points.end() - 1}, vdd), std::invalid_argument,
                         MessageMatches(ContainsSubstring("points do not cover the grid in every state")));
}

// RECORDS

namespace {

// The two edge records of one point, related pin rising first
std::vector<std::vector<std::string>> records_of(unsigned state, double slew_s, double load_f, bool positive,
                                                 double low = 0.01, double high = 1.79) {
    std::vector<std::vector<std::string>> records;
    for (int edge = 0; edge < 2; ++edge) {
        bool rises = positive == (edge == 0);
        double delay = 20e-12 + 1e-12 * state + 1e-12 * edge;
        std::vector<std::string> words{"edge", std::to_string(state), fmt::format("{:g}", slew_s), fmt::format("{:g}", load_f),
                                       edge == 0 ? "1" : "0"};
        for (double value : {delay, 30e-12, rises ? low : high, rises ? high : low, -1e-14, edge == 0 ? -2e-15 : 2e-15})
            words.push_back(fmt::format("{:g}", value));
        words.push_back("1e-12");
        records.push_back(words);
    }
    return records;
}

std::vector<std::vector<std::string>> joined(const std::vector<std::vector<std::vector<std::string>>> &parts) {
    std::vector<std::vector<std::string>> out;
    for (auto &part : parts)
        out.insert(out.end(), part.begin(), part.end());
    return out;
}

}  // namespace

TEST_CASE("arc records back into points", "[tables]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    std::vector<Sweep> sweeps{{{0, 1}, {1e-11, 1e-10}, {1e-15}}};
    Thresholds thresholds;
    auto records = joined({{{"toggle", "a", "1e-9"}},
                           records_of(0, 1e-11, 1e-15, true),
                           records_of(0, 1e-10, 1e-15, true),
                           records_of(1, 1e-11, 1e-15, false),
                           records_of(1, 1e-10, 1e-15, false)});

    SECTION("whole records") {
        auto points = read_points(records, arc, sweeps, vdd, thresholds, "arc.sp");
        REQUIRE(points.size() == 4);
        CHECK(points[2].state == 1u);
        CHECK(points[1].slew_s == 1e-10);
        CHECK(points[3].edge[1].delay_s == 22e-12);
        CHECK(points[3].edge[1].slew_s == 30e-12);
        CHECK(points[0].edge[0].end_v == 1.79);
        CHECK(points[0].edge[0].supply_c == -1e-14);
        CHECK(points[0].edge[0].input_c == -2e-15);
        CHECK(points[0].edge[1].input_c == 2e-15);
        CHECK(points[0].step_s == 1e-12);
    }
    SECTION("slews carry the library's slew derate") {
        thresholds.slew_derate = 0.5;
        auto points = read_points(records, arc, sweeps, vdd, thresholds, "arc.sp");
        CHECK(points[0].edge[0].slew_s == 15e-12);
        CHECK(points[3].edge[1].slew_s == 15e-12);
        CHECK(points[3].edge[1].delay_s == 22e-12);
    }
    SECTION("an edge is missing") {
        records.pop_back();
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: 7 edges were measured of 8")));
    }
    SECTION("a value is missing") {
        records[2].pop_back();
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("state 0 slew 1e-11 s load 1e-15 F: a measurement is missing")));
    }
    SECTION("a value is garbled") {
        records[2][6] = "2.0e-1x";
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("state 0 slew 1e-11 s load 1e-15 F: '2.0e-1x' is not a number")));
    }
    SECTION("a rise that ends low") {
        auto bad = records_of(0, 1e-11, 1e-15, true, 0.01, 0.3);
        records[1] = bad[0];
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("from 0.010 V to 0.300 V where a rise was due")));
    }
    SECTION("a fall that ends high") {
        auto bad = records_of(1, 1e-10, 1e-15, false, 1.5, 1.79);
        records[7] = bad[0];
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("from 1.790 V to 1.500 V where a fall was due")));
    }
    SECTION("edges out of order") {
        std::swap(records[1], records[2]);
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("state 0 slew 1e-11 s load 1e-15 F: records are out of order")));
    }
    SECTION("points out of order") {
        std::swap(records[1], records[3]);
        std::swap(records[2], records[4]);
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("state 0 slew 1e-11 s load 1e-15 F: records are out of order")));
    }
}

TEST_CASE("a settled output lies within a tenth of vdd of its rail", "[tables]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    std::vector<Sweep> sweeps{{{0, 1}, {1e-11}, {1e-15}}};
    Thresholds thresholds;
    auto records = joined({records_of(0, 1e-11, 1e-15, true), records_of(1, 1e-11, 1e-15, false)});
    REQUIRE_NOTHROW(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"));

    // Records 0 and 3 make Y rise and records 1 and 2 make it fall. The band is 0.18 V at 1.8 V.
    struct Level {
        const char *name;
        size_t record, word;
        const char *volts;
        bool holds;
        const char *due;
    };
    const Level levels[] = {
        {"rise ends just inside", 0, 8, "1.621", true, "rise"},
        {"rise ends just short", 0, 8, "1.619", false, "rise"},
        {"rise ends just under the top", 0, 8, "1.979", true, "rise"},
        {"rise ends just over the top", 0, 8, "1.981", false, "rise"},
        {"rise starts just inside", 0, 7, "0.179", true, "rise"},
        {"rise starts just high", 0, 7, "0.181", false, "rise"},
        {"rise starts just above the bottom", 0, 7, "-0.179", true, "rise"},
        {"rise starts just below the bottom", 0, 7, "-0.181", false, "rise"},
        {"fall ends just inside", 1, 8, "0.179", true, "fall"},
        {"fall ends just short", 1, 8, "0.181", false, "fall"},
        {"fall ends just above the bottom", 1, 8, "-0.179", true, "fall"},
        {"fall ends just below the bottom", 1, 8, "-0.181", false, "fall"},
        {"fall starts just inside", 1, 7, "1.621", true, "fall"},
        {"fall starts just low", 1, 7, "1.619", false, "fall"},
        {"fall starts just under the top", 1, 7, "1.979", true, "fall"},
        {"fall starts just over the top", 1, 7, "1.981", false, "fall"},
        {"opposing state, fall ends just inside", 2, 8, "0.179", true, "fall"},
        {"opposing state, fall ends just short", 2, 8, "0.181", false, "fall"},
        {"opposing state, rise ends just inside", 3, 8, "1.621", true, "rise"},
        {"opposing state, rise ends just short", 3, 8, "1.619", false, "rise"}};

    for (auto &level : levels) {
        DYNAMIC_SECTION(level.name) {
            records[level.record][level.word] = level.volts;
            if (level.holds)
                REQUIRE_NOTHROW(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"));
            else
                REQUIRE_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "arc.sp"), RunError,
                                       MessageMatches(ContainsSubstring(std::string(level.due) + " was due")));
        }
    }
}

// SLEW DERATE

TEST_CASE("a derate of 0.5 stretches the arc deck's input ramp", "[tables]") {
    std::string path = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/header_tt.lib";
    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.thresholds = read_header(read_liberty(path), path).thresholds;
    REQUIRE(setup.thresholds.slew_derate == 0.5);

    auto cell = logic_cell("test_nand2_1", {"A", "B"}, "(!(A&B))");
    cell.grids[{"Y", "A"}] = grid;
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    Corner corner;
    corner.name = "age0_298K_1v80";
    corner.vdd = 1.8;
    corner.temperature_k = 298;
    std::string deck = arc_deck_text(setup, corner, arc, "cell.sp", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                                     {{{1}, {1e-11}, {1e-15}}});

    // 30% to 70% is 0.4 of the swing, and the library's slew is half the time between them
    CHECK(deck.find("ramp='slew/0.2'") != std::string::npos);
    CHECK(deck.find("let ramp = $slew / 0.2") != std::string::npos);
    CHECK(std::abs(setup.thresholds.ramp_s(0.2e-9) - 1e-9) < 1e-21);
    CHECK(std::abs(setup.thresholds.library_slew(30e-12) - 15e-12) < 1e-21);
}

// PIN CAPACITANCE

TEST_CASE("pin capacitance is measured at the kit's slew point of 0.122474 ns, which every grid holds", "[tables]") {
    CHECK(capacitance_slew_index({0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5}) == 3);
    // The kit's files print the point as 0.1224745 and as 0.122474
    CHECK(capacitance_slew_index({0.01, 0.0230506, 0.0531329, 0.1224745, 0.282311}) == 3);
    // A point nearer 0.1 ns does not take its place
    CHECK(capacitance_slew_index({0.01, 0.0531329, 0.08780345, 0.122474, 1.5}) == 3);
    CHECK(capacitance_slew_index({0.122474, 1.5}) == 0);
    for (std::vector<double> slews : {std::vector<double>{}, {0.01, 0.1, 0.13}, {0.01, 0.12248, 1.5}, {0.01, 0.122468, 1.5}}) {
        INFO(slews.size() << " slews");
        CHECK_THROWS_MATCHES(capacitance_slew_index(slews), std::invalid_argument,
                             MessageMatches(ContainsSubstring("the grid has no slew at 0.122474 ns")));
    }
}

TEST_CASE("rise and fall capacitance by charge up to the delay threshold", "[tables]") {
    Thresholds thresholds;
    auto point_with = [](unsigned state, double rising_c, double falling_c) {
        PointMeasure point;
        point.state = state;
        point.edge[0].input_c = rising_c;
        point.edge[1].input_c = falling_c;
        return point;
    };

    SECTION("one state, by hand") {
        // 16.2 fC up to 0.9 V is 18 fF; 11.7 fC down to 0.9 V is 13 fF
        auto point = point_with(1, -16.2e-15, 11.7e-15);
        auto pf = pin_capacitance_pf({&point}, 1.8, thresholds);
        CHECK_THAT(pf[0], WithinAbs(0.018, 1e-12));
        CHECK_THAT(pf[1], WithinAbs(0.013, 1e-12));
    }
    SECTION("a threshold off the middle takes its own share of the swing") {
        thresholds.input = 40;
        auto point = point_with(1, -7.2e-15, 10.8e-15);
        auto pf = pin_capacitance_pf({&point}, 1.8, thresholds);
        CHECK_THAT(pf[0], WithinAbs(0.010, 1e-12));
        CHECK_THAT(pf[1], WithinAbs(0.010, 1e-12));
    }
    SECTION("the larger of two states for each edge, in both orders") {
        auto first = point_with(0, -9e-15, 4.5e-15), second = point_with(1, -4.5e-15, 9e-15);
        for (auto order : {std::vector<const PointMeasure *>{&first, &second}, std::vector<const PointMeasure *>{&second, &first}}) {
            auto pf = pin_capacitance_pf(order, 1.8, thresholds);
            CHECK_THAT(pf[0], WithinAbs(0.010, 1e-12));
            CHECK_THAT(pf[1], WithinAbs(0.010, 1e-12));
        }
    }
    SECTION("charge of the wrong sign fails") {
        auto point = point_with(1, 16.2e-15, 11.7e-15);
        CHECK_THROWS_MATCHES(pin_capacitance_pf({&point}, 1.8, thresholds), RunError,
                             MessageMatches(ContainsSubstring("state 1 at 0 ns, 0 pF: input charge has the wrong sign (1.62e-14 C rising")));
        point = point_with(1, -16.2e-15, -11.7e-15);
        CHECK_THROWS_MATCHES(pin_capacitance_pf({&point}, 1.8, thresholds), RunError,
                             MessageMatches(ContainsSubstring("input charge has the wrong sign (-1.62e-14 C rising, -1.17e-14 C falling)")));
    }
    SECTION("no state fails") {
        CHECK_THROWS_MATCHES(pin_capacitance_pf({}, 1.8, thresholds), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no side state to measure capacitance in")));
    }
}

TEST_CASE("the largest capacitance over every point", "[tables]") {
    Thresholds thresholds;
    // rise and fall in fF, by charge up to 0.9 V of 1.8 V
    auto point_at = [](double slew_ns, double rise_ff, double fall_ff) {
        PointMeasure point;
        point.slew_s = slew_ns * 1e-9;
        point.edge[0].input_c = -rise_ff * 0.9e-15;
        point.edge[1].input_c = fall_ff * 0.9e-15;
        return point;
    };
    auto check_largest = [](const std::array<double, 2> &largest, double rise, double fall) {
        CHECK_THAT(largest[0], WithinAbs(rise * 1e-3, 1e-12));
        CHECK_THAT(largest[1], WithinAbs(fall * 1e-3, 1e-12));
    };

    SECTION("one point, by hand") {
        check_largest(largest_capacitance_pf({point_at(0.1, 18, 13)}, 1.8, thresholds), 18, 13);
    }
    SECTION("unequal points in both orders, each edge apart") {
        // The slow edge draws most on the rise and the fast edge most on the fall
        std::vector<PointMeasure> points = {point_at(0.01, 14.4, 13.3), point_at(0.12, 18.8, 13.0), point_at(1.5, 21.5, 12.9)};
        check_largest(largest_capacitance_pf(points, 1.8, thresholds), 21.5, 13.3);
        std::reverse(points.begin(), points.end());
        check_largest(largest_capacitance_pf(points, 1.8, thresholds), 21.5, 13.3);
    }
    SECTION("an edge that a point did not run is left out of that edge") {
        std::vector<PointMeasure> points = {point_at(0.01, 14.4, 99), point_at(1.5, 21.5, 12.9)};
        points[0].measured[1] = false;
        check_largest(largest_capacitance_pf(points, 1.8, thresholds), 21.5, 12.9);
    }
    SECTION("an edge that no point ran fails") {
        std::vector<PointMeasure> points = {point_at(0.01, 14.4, 13.3)};
        points[0].measured[0] = false;
        CHECK_THROWS_MATCHES(largest_capacitance_pf(points, 1.8, thresholds), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no side state was run with the input rising")));
    }
    SECTION("charge of the wrong sign fails and names its point") {
        std::vector<PointMeasure> points = {point_at(0.12, 18.8, 13.0), point_at(1.5, -21.5, 12.9)};
        CHECK_THROWS_MATCHES(largest_capacitance_pf(points, 1.8, thresholds), RunError,
                             MessageMatches(ContainsSubstring("at 1.5 ns, 0 pF: input charge has the wrong sign")));
    }
    SECTION("no point fails") {
        CHECK_THROWS_MATCHES(largest_capacitance_pf({}, 1.8, thresholds), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no point to take the largest capacitance from")));
    }
    SECTION("two arcs of one pin keep each edge's larger, in both orders") {
        std::array<double, 2> first{0.020, 0.012}, second{0.021, 0.011};
        for (auto order : {std::pair{first, second}, std::pair{second, first}}) {
            keep_larger(order.first, order.second);
            check_largest(order.first, 21, 12);
        }
    }
}

// JSON

TEST_CASE("cell results survive JSON", "[tables]") {
    auto cell = logic_cell("test_xor2_1", {"A", "B"}, "(A^B)");
    CellResult result;
    result.cell = "test_xor2_1";
    result.corner = "age0_298K_1v80";
    result.capacitance_pf["A"] = {0.0021, 0.0025};
    result.capacitance_pf["B"] = {0.0022, 0.0024};
    result.capacitance_largest_pf["A"] = {0.0023, 0.0026};
    result.capacitance_largest_pf["B"] = {0.0022, 0.0025};
    result.leakage_nw = {{"!A&!B", 0.5}, {"A&!B", 0.75}, {"!A&B", 1.0}, {"A&B", 1.25}};
    result.arcs.push_back(assemble({&cell, "Y", "A", sensitising_states(cell, "Y", "A")}, grid, xor_points({0, 1}), vdd));
    auto json = to_json(result);

    SECTION("round trip") {
        auto back = cell_result_from(json, "cell.json");
        CHECK(back.cell == result.cell);
        CHECK(back.corner == result.corner);
        CHECK(back.capacitance_pf == result.capacitance_pf);
        CHECK(back.capacitance_largest_pf == result.capacitance_largest_pf);
        CHECK(back.leakage_nw == result.leakage_nw);
        REQUIRE(back.arcs.size() == 1);
        auto &arc = back.arcs[0];
        CHECK(arc.sense == "non_unate");
        CHECK(arc.cell_rise.values == result.arcs[0].cell_rise.values);
        CHECK(arc.fall_power.values == result.arcs[0].fall_power.values);
        CHECK(arc.rise_state == result.arcs[0].rise_state);
        CHECK(arc.fall_state == result.arcs[0].fall_state);
    }
    SECTION("rows unlike index_1") {
        json["arcs"][0]["cell_fall"]["values"].push_back({0.1, 0.2});
        CHECK_THROWS_MATCHES(cell_result_from(json, "cell.json"), InputError,
                             MessageMatches(ContainsSubstring("cell.json: A to Y cell_fall: 3 rows for 2 values of index_1")));
    }
    SECTION("no largest capacitance") {
        json.erase("capacitance_largest_pf");
        CHECK_THROWS_MATCHES(cell_result_from(json, "cell.json"), InputError,
                             MessageMatches(ContainsSubstring("key 'capacitance_largest_pf' not found")));
    }
    SECTION("a largest capacitance that is not positive") {
        for (auto garbled : {0.0, -0.0022}) {
            INFO(garbled);
            auto broken = json;
            broken["capacitance_largest_pf"]["B"]["rise"] = garbled;
            CHECK_THROWS_MATCHES(cell_result_from(broken, "cell.json"), InputError,
                                 MessageMatches(ContainsSubstring("cell.json: largest capacitance of B is not positive")));
        }
        json["capacitance_largest_pf"]["B"]["fall"] = "wide";
        CHECK_THROWS_AS(cell_result_from(json, "cell.json"), InputError);
        json["capacitance_largest_pf"]["B"].erase("fall");
        CHECK_THROWS_AS(cell_result_from(json, "cell.json"), InputError);
    }
    SECTION("a missing table") {
        json["arcs"][0].erase("rise_transition");
        CHECK_THROWS_MATCHES(cell_result_from(json, "cell.json"), InputError,
                             MessageMatches(ContainsSubstring("key 'rise_transition' not found")));
    }
}

// NON-UNATE GROUPS

TEST_CASE("a non-unate pin is split into its positive and negative groups", "[tables]") {
    auto cell = logic_cell("test_mux2i_1", {"A0", "A1", "S"}, "(!A0&!S) | (!A1&S)");
    cell.arcs = {{"Y", "S", "positive_unate", "combinational"}, {"Y", "S", "negative_unate", "combinational"},
                 {"Y", "A0", "negative_unate", "combinational"}};

    // Side pins of S are A0 (bit 0) and A1 (bit 1): Y follows S where A0 is high and A1 low
    auto positive = arc_states(cell, cell.arcs[0]);
    REQUIRE(positive.size() == 1);
    CHECK(positive[0].mask == 1u);
    CHECK(positive[0].positive);
    auto negative = arc_states(cell, cell.arcs[1]);
    REQUIRE(negative.size() == 1);
    CHECK(negative[0].mask == 2u);
    CHECK_FALSE(negative[0].positive);
    CHECK(arc_states(cell, cell.arcs[2]).size() == 2);

    SECTION("one group alone fails") {
        cell.arcs = {{"Y", "S", "positive_unate", "combinational"}};
        CHECK_THROWS_WITH(arc_states(cell, cell.arcs[0]), ContainsSubstring("only its positive_unate group is listed"));
    }
    SECTION("a sense the function does not give fails") {
        cell.arcs = {{"Y", "A0", "positive_unate", "combinational"}};
        CHECK_THROWS_WITH(arc_states(cell, cell.arcs[0]), ContainsSubstring("the function gives negative_unate"));
    }
    SECTION("a non_unate group takes every state") {
        cell.arcs = {{"Y", "S", "non_unate", "combinational"}};
        CHECK(arc_states(cell, cell.arcs[0]).size() == 2);
    }
}

// SCREENING

TEST_CASE("screening keeps every state within 2% of the slowest delay or the largest slew at a corner, in both orders",
          "[tables]") {
    // A majority gate: A moves Y where B and C differ, so in two states
    auto majority = logic_cell("test_maj3_1", {"A", "B", "C"}, "(A&B) | (A&C) | (B&C)");
    majority.arcs = {{"Y", "A", "positive_unate", "combinational"}};
    auto two = arc_states(majority, majority.arcs[0]);
    REQUIRE(two.size() == 2);
    REQUIRE(screen_share == 0.02);
    ArcDeck arc{&majority, "Y", "A", two};
    auto point = [](unsigned state, double delay_ps, double slew_ps) {
        PointMeasure out;
        out.state = state;
        for (auto &edge : out.edge) {
            edge.delay_s = delay_ps * 1e-12;
            edge.slew_s = slew_ps * 1e-12;
        }
        return out;
    };
    auto screen = [&](double first_delay, double first_slew, double second_delay, double second_slew) {
        return screened_states(arc, {point(two[0].mask, first_delay, first_slew), point(two[1].mask, second_delay, second_slew)}, 1);
    };
    const std::vector<size_t> both{0, 1}, first{0}, second{1};

    SECTION("a state 0.01% behind, which the slowest-only rule dropped, is kept in both orders") {
        CHECK(screen(100, 50, 99.99, 49.99) == both);
        CHECK(screen(99.99, 49.99, 100, 50) == both);
    }
    SECTION("equal states are both kept, where the slowest-only rule kept the first") {
        CHECK(screen(100, 50, 100, 50) == both);
    }
    SECTION("a delay 1.99% below the slowest is kept and one 2.01% below is dropped, in both orders") {
        CHECK(screen(100, 50, 98.01, 10) == both);
        CHECK(screen(98.01, 10, 100, 50) == both);
        CHECK(screen(100, 50, 97.99, 10) == first);
        CHECK(screen(97.99, 10, 100, 50) == second);
    }
    SECTION("a slew 1.99% below the largest is kept and one 2.01% below is dropped, in both orders") {
        CHECK(screen(100, 50, 10, 49.005) == both);
        CHECK(screen(10, 49.005, 100, 50) == both);
        CHECK(screen(100, 50, 10, 48.995) == first);
        CHECK(screen(10, 48.995, 100, 50) == second);
    }
    SECTION("a negative slowest delay keeps a state 1.99% below it and drops one 2.01% below") {
        CHECK(screen(-10, 50, -10.199, 10) == both);
        CHECK(screen(-10.199, 10, -10, 50) == both);
        CHECK(screen(-10, 50, -10.201, 10) == first);
        CHECK(screen(-10.201, 10, -10, 50) == second);
    }
    SECTION("a negative delay is dropped against a small positive slowest") {
        CHECK(screen(0.5, 50, -0.5, 10) == first);
        CHECK(screen(-0.5, 10, 0.5, 50) == second);
    }
    SECTION("the slower state and the one with the larger slew are both kept") {
        CHECK(screen(100, 40, 90, 50) == both);
    }
    SECTION("a state slow at one corner and fast at the other is kept") {
        std::vector<PointMeasure> points = {point(two[0].mask, 100, 50), point(two[0].mask, 50, 20), point(two[1].mask, 90, 40),
                                            point(two[1].mask, 60, 30)};
        CHECK(screened_states(arc, points, 2) == both);
    }

    SECTION("garbled points fail") {
        std::vector<PointMeasure> points = {point(two[0].mask, 100, 50), point(two[0].mask, 50, 20), point(two[1].mask, 90, 40),
                                            point(two[1].mask, 60, 30)};
        CHECK_THROWS_MATCHES(screened_states(arc, {points[0]}, 1), std::invalid_argument,
                             MessageMatches(ContainsSubstring("screening points do not cover every state")));
        CHECK_THROWS_MATCHES(screened_states(arc, {points[0], points[1], points[2]}, 2), std::invalid_argument,
                             MessageMatches(ContainsSubstring("screening points do not cover every state")));
        CHECK_THROWS_MATCHES(screened_states(arc, points, 0), std::invalid_argument,
                             MessageMatches(ContainsSubstring("screening points do not cover every state")));
        std::vector<PointMeasure> swapped = {point(two[1].mask, 100, 50), point(two[0].mask, 90, 40)};
        CHECK_THROWS_MATCHES(screened_states(arc, swapped, 1), std::invalid_argument,
                             MessageMatches(ContainsSubstring("screening points are not in the order of the side states")));
        // The second state's first corner among the first state's points
        std::vector<PointMeasure> interleaved = {points[0], points[2], points[1], points[3]};
        CHECK_THROWS_MATCHES(screened_states(arc, interleaved, 2), std::invalid_argument,
                             MessageMatches(ContainsSubstring("screening points are not in the order of the side states")));
        points[3].edge[0].delay_s = std::nan("");
        CHECK_THROWS_MATCHES(screened_states(arc, points, 2), std::invalid_argument,
                             MessageMatches(ContainsSubstring("has a delay or slew that is not a number")));
    }
}

// SLOWEST STATE ACROSS THE GRID
// State B lies 1% behind state A at the four corner entries, so the rule of the slowest alone would
// drop it, and it is the slower state at the grid's inner entry.
TEST_CASE("a state within 2% at every corner is swept and gives the inner entry where it is slowest", "[tables]") {
    auto majority = logic_cell("test_maj3_1", {"A", "B", "C"}, "(A&B) | (A&C) | (B&C)");
    majority.arcs = {{"Y", "A", "positive_unate", "combinational"}};
    auto two = arc_states(majority, majority.arcs[0]);
    REQUIRE(two.size() == 2);
    ArcDeck arc{&majority, "Y", "A", two};
    const Grid wide{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}};
    const double a_ps[3][3] = {{20, 30, 60}, {40, 55, 90}, {200, 230, 300}};
    auto b_ps = [&](size_t i, size_t j) { return i == 1 && j == 1 ? 60.0 : 0.99 * a_ps[i][j]; };

    // Points state by state, slews outer and loads inner, as a sweep runs them; B's slew is the smaller
    // everywhere, so that only its delay can keep it
    auto point = [](unsigned state, double delay_ps, double slew_ps) {
        PointMeasure out;
        out.state = state;
        for (auto &edge : out.edge) {
            edge.delay_s = delay_ps * 1e-12;
            edge.slew_s = slew_ps * 1e-12;
            edge.supply_c = -1e-14;
        }
        return out;
    };
    std::vector<PointMeasure> grid_points, corner_points;
    for (size_t s = 0; s < 2; ++s)
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 3; ++j) {
                auto made = s == 0 ? point(two[0].mask, a_ps[i][j], 50) : point(two[1].mask, b_ps(i, j), 30);
                grid_points.push_back(made);
                if (i != 1 && j != 1)
                    corner_points.push_back(made);
            }
    REQUIRE(corner_points.size() == 8);

    // A is the slowest at every corner
    for (size_t n = 0; n < 4; ++n)
        CHECK(slowest({{two[0].mask, corner_points[n].edge[0].delay_s}, {two[1].mask, corner_points[4 + n].edge[0].delay_s}}) == 0);
    CHECK(screened_states(arc, corner_points, 4) == std::vector<size_t>{0, 1});
    auto edges = needed_edges(arc, corner_points, 4);
    CHECK(edges[1] == std::vector<int>{1, 0});

    auto result = assemble(arc, wide, grid_points, vdd);
    for (auto *table : {&result.cell_rise, &result.cell_fall}) {
        CHECK_THAT(table->values[1][1], WithinAbs(0.060, 1e-12));
        CHECK_THAT(table->values[0][0], WithinAbs(0.020, 1e-12));
        CHECK_THAT(table->values[2][2], WithinAbs(0.300, 1e-12));
    }
    CHECK(result.rise_state[1][1] == two[1].mask);
    CHECK(result.fall_state[1][1] == two[1].mask);
    CHECK(result.rise_state[0][2] == two[0].mask);
}

// SLEW OF ANY STATE

TEST_CASE("a slew entry is the largest slew of any state, in both orders and with equals", "[tables]") {
    auto majority = logic_cell("test_maj3_1", {"A", "B", "C"}, "(A&B) | (A&C) | (B&C)");
    majority.arcs = {{"Y", "A", "positive_unate", "combinational"}};
    auto two = arc_states(majority, majority.arcs[0]);
    ArcDeck arc{&majority, "Y", "A", two};

    // edge_of gives a slew of 100 ps less the delay, so the faster state has the larger slew
    auto slew_ps = [&](double first_ps, double second_ps, bool rise) {
        auto first = point_of(two[0].mask, first_ps, 80), second = point_of(two[1].mask, second_ps, 90);
        return largest_slew_s(arc, {&first, &second}, rise) * 1e12;
    };
    CHECK_THAT(slew_ps(50, 49.9, true), WithinAbs(50.1, 1e-9));
    CHECK_THAT(slew_ps(49.9, 50, true), WithinAbs(50.1, 1e-9));
    CHECK_THAT(slew_ps(50, 50, true), WithinAbs(50, 1e-9));
    CHECK_THAT(slew_ps(50, 40, false), WithinAbs(20, 1e-9));

    auto lone = point_of(two[0].mask, 50, 50);
    CHECK_THROWS_MATCHES(largest_slew_s(arc, {&lone}, true), std::invalid_argument,
                         MessageMatches(ContainsSubstring("one point per side state is needed")));
}

// EDGE ARCS
namespace {

CellInfo sense_latch(const std::string &legal) {
    std::string path = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/latch_definition.lib";
    CellInfo cell = read_cell(read_liberty(path), "test_latch_1", path);
    cell.legal = legal;
    cell.levels = {{"BL", {"vdd - 0.1", "vdd"}}, {"BLB", {"vdd - 0.1", "vdd"}}};
    return cell;
}

}  // namespace

TEST_CASE("edge states of a sense latch", "[tables][edge]") {
    SECTION("one legal read lowers each output") {
        auto cell = sense_latch("BL ^ BLB");
        auto out = arc_states(cell, cell.arcs.at(0));
        REQUIRE(out.size() == 1);
        CHECK(out[0].levels == std::map<std::string, bool>{{"BL", false}, {"BLB", true}});
        CHECK_FALSE(out[0].positive);
        REQUIRE(out[0].others.size() == 1);
        CHECK(out[0].others[0].first == "OUTB");
        CHECK(out[0].others[0].second == std::array<bool, 2>{true, true});

        auto outb = arc_states(cell, cell.arcs.at(1));
        REQUIRE(outb.size() == 1);
        CHECK(outb[0].levels == std::map<std::string, bool>{{"BL", true}, {"BLB", false}});
        CHECK(outb[0].others[0].first == "OUT");
    }
    SECTION("without legal, both bitlines low is a state too") {
        auto cell = sense_latch("");
        auto out = arc_states(cell, cell.arcs.at(0));
        REQUIRE(out.size() == 2);
        CHECK(out[0].levels == std::map<std::string, bool>{{"BL", false}, {"BLB", false}});
        CHECK(out[1].levels == std::map<std::string, bool>{{"BL", false}, {"BLB", true}});
    }
    SECTION("an output that shows the stored state while the clock is low") {
        std::string path = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/latch_definition.lib";
        CellInfo cell = read_cell(read_liberty(path), "test_stored_1", path);
        CHECK_THROWS_MATCHES(arc_states(cell, cell.arcs.at(0)), std::invalid_argument,
                             MessageMatches(ContainsSubstring("depends on the stored state")));
    }
    SECTION("a bitline's levels at the corner's supply") {
        auto cell = sense_latch("BL ^ BLB");
        auto bitline = side_volts(cell, "BL", 1.62);
        CHECK_THAT(bitline[0], WithinAbs(1.52, 1e-12));
        CHECK_THAT(bitline[1], WithinAbs(1.62, 1e-12));
        CHECK(side_volts(cell, "SAE", 1.62) == std::array<double, 2>{0.0, 1.62});
    }
}

TEST_CASE("an edge point also holds the other output", "[tables][edge]") {
    auto cell = sense_latch("BL ^ BLB");
    ArcDeck arc{&cell, "OUT", "SAE", arc_states(cell, cell.arcs.at(0)), true};
    unsigned state = arc.states.at(0).mask;
    std::vector<Sweep> sweeps{{{state}, {1e-11}, {1e-15}}};
    Thresholds thresholds;
    // OUT falls as SAE rises and comes back as it falls; OUTB stays high through both
    auto records = records_of(state, 1e-11, 1e-15, false);
    records[0].push_back("1.79");
    records[1].push_back("1.78");

    SECTION("a read that resolves") {
        auto points = read_points(records, arc, sweeps, vdd, thresholds, "sense.sp");
        REQUIRE(points.size() == 1);
        CHECK(points[0].edge[0].others_v == std::vector<double>{1.79});
        CHECK(points[0].edge[1].others_v == std::vector<double>{1.78});
    }
    SECTION("the other output fell too") {
        records[0].back() = "0.02";
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "sense.sp"), RunError,
                             MessageMatches(ContainsSubstring("OUTB ended at 0.020 V after the rising edge")));
    }
    SECTION("the other output sat just past a tenth of vdd from its rail") {
        records[1].back() = "1.619";
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "sense.sp"), RunError,
                             MessageMatches(ContainsSubstring("OUTB ended at 1.619 V after the falling edge where it should be high")));
        records[1].back() = "1.621";
        CHECK_NOTHROW(read_points(records, arc, sweeps, vdd, thresholds, "sense.sp"));
    }
    SECTION("the other output's level is missing") {
        records[1].pop_back();
        CHECK_THROWS_MATCHES(read_points(records, arc, sweeps, vdd, thresholds, "sense.sp"), RunError,
                             MessageMatches(ContainsSubstring(
                                 fmt::format("sense.sp: state {} slew 1e-11 s load 1e-15 F: a measurement is missing", state))));
    }
}

TEST_CASE("an edge arc is written as the clock's group and the return's group", "[tables][edge]") {
    auto cell = sense_latch("BL ^ BLB");
    ArcDeck arc{&cell, "OUT", "SAE", arc_states(cell, cell.arcs.at(0)), true};
    std::vector<PointMeasure> points;
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j)
            points.push_back(point_of(arc.states[0].mask, 40 + 10 * double(i) + double(j), 70 + double(j)));
    auto measured = assemble(arc, grid, points, vdd);
    CHECK(measured.type == "rising_edge");
    CHECK(measured.sense.empty());
    CHECK_THAT(measured.cell_fall.values[1][0], WithinAbs(0.050, 1e-12));
    CHECK_THAT(measured.cell_rise.values[1][1], WithinAbs(0.071, 1e-12));
    CHECK_THAT(measured.fall_power.values[0][1], WithinAbs(energy_pj(edge_of(41).supply_c, grid.load_pf[1]), 1e-9));
    CHECK_THAT(measured.rise_power.values[0][1], WithinAbs(energy_pj(edge_of(71).supply_c, grid.load_pf[1]), 1e-9));

    SECTION("without a declared return, the clock's group alone and no rising tables") {
        auto groups = edge_groups(cell, measured);
        REQUIRE(groups.size() == 1);
        CHECK(absent(groups[0].cell_rise));
        CHECK(absent(groups[0].rise_transition));
        CHECK(groups[0].cell_fall.values == measured.cell_fall.values);
        CHECK(groups[0].rise_power.values == measured.rise_power.values);
    }
    SECTION("with a combinational_rise group, the return's tables go to it") {
        cell.arcs.push_back({"OUT", "SAE", "negative_unate", "combinational_rise"});
        auto groups = edge_groups(cell, measured);
        REQUIRE(groups.size() == 2);
        CHECK(groups[1].type == "combinational_rise");
        CHECK(groups[1].sense == "negative_unate");
        CHECK(groups[1].cell_rise.values == measured.cell_rise.values);
        CHECK(absent(groups[1].cell_fall));
        CHECK(absent(groups[1].fall_transition));
        CHECK(absent(groups[0].cell_rise));
        CHECK_FALSE(declares_return(cell, "OUTB", "SAE"));
    }
    SECTION("a rising output on the clock edge is refused") {
        arc.states[0].positive = true;
        CHECK_THROWS_MATCHES(assemble(arc, grid, points, vdd), std::invalid_argument,
                             MessageMatches(ContainsSubstring("rises on the clock edge")));
    }
}
