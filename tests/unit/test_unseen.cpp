#include "common/grid.h"
#include "common/error.h"
#include "verify/unseen.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <fmt/format.h>
#include <set>
#include <stdexcept>
#include <tuple>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

Grid grid_of(size_t slews, size_t loads) {
    Grid grid;
    for (size_t i = 0; i < slews; ++i)
        grid.slew_ns.push_back(0.01 * std::pow(1.7, double(i)));
    for (size_t j = 0; j < loads; ++j)
        grid.load_pf.push_back(0.0005 * std::pow(1.9, double(j)));
    return grid;
}

// Every point off the grid lines and off every midpoint, and every interval and corner cell visited
void check_cover(const Grid &grid) {
    auto points = unseen_points(grid);
    size_t slews = grid.slew_ns.size() - 1, loads = grid.load_pf.size() - 1;
    std::set<size_t> slew_intervals, load_intervals;
    for (auto &point : points) {
        INFO("slew " << point.slew_ns << " ns, load " << point.load_pf << " pF");
        slew_intervals.insert(point.slew_interval);
        load_intervals.insert(point.load_interval);
        for (auto [axis, interval, share, value] :
             {std::tuple{&grid.slew_ns, point.slew_interval, point.slew_share, point.slew_ns},
              std::tuple{&grid.load_pf, point.load_interval, point.load_share, point.load_pf}}) {
            REQUIRE(interval + 1 < axis->size());
            CHECK((share == 0.3 || share == 0.7));
            CHECK(value == along(*axis, interval, share));
            for (size_t k = 0; k < axis->size(); ++k) {
                CHECK(std::abs(value - (*axis)[k]) > 1e-12);
                if (k + 1 < axis->size())
                    CHECK(std::abs(value - along(*axis, k, 0.5)) > 1e-12);
            }
        }
    }
    CHECK(slew_intervals.size() == slews);
    CHECK(load_intervals.size() == loads);

    // Each corner cell holds the point 0.3 of an interval from the grid's corner
    for (auto [i, j, share_i, share_j] : {std::tuple{size_t(0), size_t(0), 0.3, 0.3}, std::tuple{size_t(0), loads - 1, 0.3, 0.7},
                                          std::tuple{slews - 1, size_t(0), 0.7, 0.3}, std::tuple{slews - 1, loads - 1, 0.7, 0.7}}) {
        INFO("corner cell " << i << "," << j);
        size_t found = 0;
        for (auto &point : points)
            found += point.slew_interval == i && point.load_interval == j && point.slew_share == share_i &&
                     point.load_share == share_j;
        CHECK(found == 1);
    }
}

DirectRun run_of(size_t point, size_t state, bool output_rises, double delay_ns) {
    DirectRun run;
    run.point = point;
    run.state = state;
    run.output_rises = output_rises;
    run.delay_ns = delay_ns;
    return run;
}

std::vector<std::string> record_of(size_t run, double delay, double start, double end) {
    return {"run", std::to_string(run), fmt::format("{:g}", delay), "3e-11", fmt::format("{:g}", start), fmt::format("{:g}", end)};
}

}  // namespace

// POINTS

TEST_CASE("unseen points cover every interval and the four corner cells", "[unseen]") {
    SECTION("7 by 7") { check_cover(grid_of(7, 7)); }
    SECTION("18 by 17, more slew intervals") { check_cover(grid_of(18, 17)); }
    SECTION("9 by 11, more load intervals") { check_cover(grid_of(9, 11)); }
    SECTION("one interval of each") { check_cover(grid_of(2, 2)); }
    SECTION("one slew interval, six load intervals") { check_cover(grid_of(2, 7)); }
}

TEST_CASE("unseen points of the first cell lie where the kit grid puts them", "[unseen]") {
    Grid grid{{0.01, 0.0230506, 0.0531329}, {0.0005, 0.00130921, 0.00342807}};
    auto points = unseen_points(grid);
    REQUIRE(points.size() >= 4);
    CHECK(points[0].slew_interval == 0);
    CHECK(points[0].load_interval == 0);
    CHECK(std::abs(points[0].slew_ns - (0.01 + 0.3 * 0.0130506)) < 1e-12);
    CHECK(std::abs(points[0].load_pf - (0.0005 + 0.7 * 0.00080921)) < 1e-12);
}

TEST_CASE("a grid of one point on an axis has no unseen point", "[unseen]") {
    CHECK_THROWS_MATCHES(unseen_points(Grid{{0.01}, {0.001, 0.002}}), std::invalid_argument,
                         MessageMatches(ContainsSubstring("unseen points: slew_ns needs two points or more")));
}

// RAMP

TEST_CASE("the direct runs' ramp follows the slew thresholds and derate", "[unseen]") {
    Thresholds sky130;
    CHECK(std::abs(direct_ramp_s(sky130, 0.6) - 1.0e-9) < 1e-21);
    Thresholds derated;
    derated.slew_lower = 30;
    derated.slew_upper = 70;
    derated.slew_derate = 0.5;
    // 0.2 ns in the library is 0.4 ns between 30% and 70%, so 1 ns from rail to rail
    CHECK(std::abs(direct_ramp_s(derated, 0.2) - 1.0e-9) < 1e-21);
}

// SIDE STATES

TEST_CASE("direct states from the written function", "[unseen]") {
    SECTION("NAND from A: B high, output opposes A") {
        auto states = direct_states({"A", "B"}, "A", "(!(A&B))", 1.8);
        REQUIRE(states.size() == 1);
        CHECK(states[0].side_volts == std::vector<std::pair<std::string, double>>{{"B", 1.8}});
        CHECK_FALSE(states[0].follows);
    }
    SECTION("XOR from B: both levels of A, one each way") {
        auto states = direct_states({"A", "B"}, "B", "(A^B)", 1.62);
        REQUIRE(states.size() == 2);
        CHECK(states[0].side_volts == std::vector<std::pair<std::string, double>>{{"A", 0.0}});
        CHECK(states[0].follows);
        CHECK(states[1].side_volts == std::vector<std::pair<std::string, double>>{{"A", 1.62}});
        CHECK_FALSE(states[1].follows);
    }
    SECTION("AND5 from S2: every other input high") {
        auto states = direct_states({"S0", "S1", "S2", "S3", "S4"}, "S2", "(S0&S1&S2&S3&S4)", 1.8);
        REQUIRE(states.size() == 1);
        CHECK(states[0].side_volts.size() == 4);
        for (auto &[pin, volts] : states[0].side_volts)
            CHECK(volts == 1.8);
        CHECK(states[0].follows);
    }
    SECTION("a pin that is not an input, or moves nothing, fails") {
        CHECK_THROWS_MATCHES(direct_states({"A", "B"}, "C", "(A&B)", 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("related pin C is not an input")));
        CHECK_THROWS_MATCHES(direct_states({"A", "B"}, "B", "(A)", 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("B moves no output of \"(A)\"")));
        CHECK_THROWS_MATCHES(direct_states({"A", "B"}, "A", "(A&&B", 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("function \"(A&&B\": a name is expected")));
    }
}

TEST_CASE("the states of one timing group by its sense", "[unseen]") {
    auto states = direct_states({"A", "B"}, "B", "(A^B)", 1.8);
    auto positive = states_of_sense(states, "positive_unate", "xor");
    REQUIRE(positive.size() == 1);
    CHECK(positive[0].follows);
    auto negative = states_of_sense(states, "negative_unate", "xor");
    REQUIRE(negative.size() == 1);
    CHECK_FALSE(negative[0].follows);
    CHECK(states_of_sense(states, "non_unate", "xor").size() == 2);

    auto nand = direct_states({"A", "B"}, "A", "(!(A&B))", 1.8);
    CHECK_THROWS_MATCHES(states_of_sense(nand, "positive_unate", "nand"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("nand: no side state gives the written positive_unate")));
    CHECK_THROWS_MATCHES(states_of_sense(nand, "", "nand"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("nand: timing_sense '' is not a sense")));
    CHECK_THROWS_MATCHES(states_of_sense(nand, "negative", "nand"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("nand: timing_sense 'negative' is not a sense")));
}

// THE SLOWEST RUN

TEST_CASE("the slowest run of a point, in both orders and with equals", "[unseen]") {
    std::vector<DirectRun> runs = {run_of(0, 0, true, 0.030), run_of(0, 1, true, 0.045), run_of(0, 0, false, 0.050),
                                   run_of(1, 0, true, 0.090), run_of(0, 1, false, 0.020)};
    CHECK(slowest_run(runs, 0, true) == 1);
    CHECK(slowest_run(runs, 0, false) == 2);
    CHECK(slowest_run(runs, 1, true) == 3);

    std::swap(runs[0], runs[1]);
    std::swap(runs[2], runs[4]);
    CHECK(slowest_run(runs, 0, true) == 0);
    CHECK(slowest_run(runs, 0, false) == 4);

    // Equal delays: the first run found is taken
    runs[1].delay_ns = runs[0].delay_ns;
    CHECK(slowest_run(runs, 0, true) == 0);

    // A negative delay at a slow ramp still loses to a less negative one
    std::vector<DirectRun> early = {run_of(0, 0, true, -0.020), run_of(0, 1, true, -0.010)};
    CHECK(slowest_run(early, 0, true) == 1);

    CHECK_THROWS_MATCHES(slowest_run(runs, 1, false), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no run moves the output down at point 1")));
    CHECK_THROWS_MATCHES(slowest_run(runs, 7, true), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no run moves the output up at point 7")));
}

// RECORDS

TEST_CASE("one deck's records are split by timing group", "[unseen]") {
    auto in_group = [](const std::string &group, std::vector<std::string> record) {
        record.insert(record.begin(), {"group", group});
        return record;
    };
    auto first = record_of(0, 2e-11, 0.01, 1.78), second = record_of(0, 3e-11, 1.79, 0.02);
    std::vector<std::vector<std::string>> records = {{"probe", "1"}, in_group("1", second), in_group("0", first)};

    SECTION("each group's own, in both orders") {
        CHECK(records_by_group(records, 2, "unseen.sp")[0] == std::vector<std::vector<std::string>>{first});
        CHECK(records_by_group(records, 2, "unseen.sp")[1] == std::vector<std::vector<std::string>>{second});
        std::swap(records[1], records[2]);
        CHECK(records_by_group(records, 2, "unseen.sp")[0] == std::vector<std::vector<std::string>>{first});
        CHECK(records_by_group(records, 2, "unseen.sp")[1] == std::vector<std::vector<std::string>>{second});
    }
    SECTION("a run without its group is no group's, so the group comes up short") {
        records[2] = first;
        std::vector<DirectRun> runs = {run_of(0, 0, true, 0)};
        CHECK_THROWS_MATCHES(read_direct_runs(records_by_group(records, 2, "unseen.sp")[0], runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring("unseen.sp: 0 runs were measured of 1")));
    }
    SECTION("a group just past the last, garbled or missing") {
        for (auto garbled : {in_group("2", first), in_group("-1", first), in_group("0.5", first), in_group("one", first),
                             std::vector<std::string>{"group"}}) {
            records[2] = garbled;
            CHECK_THROWS_MATCHES(records_by_group(records, 2, "unseen.sp"), RunError,
                                 MessageMatches(ContainsSubstring("unseen.sp: record 'group") && ContainsSubstring("names no group of 2")));
        }
    }
}

TEST_CASE("direct run records", "[unseen]") {
    std::vector<DirectRun> runs = {run_of(0, 0, true, 0), run_of(0, 0, false, 0)};
    std::vector<std::vector<std::string>> records = {{"probe", "1"}, record_of(0, 2e-11, 0.01, 1.78), record_of(1, 2.5e-11, 1.79, 0.02)};

    SECTION("whole records, with the slew derate") {
        read_direct_runs(records, runs, 1.8, 0.5, "unseen.sp");
        CHECK(std::abs(runs[0].delay_ns - 0.020) < 1e-12);
        CHECK(std::abs(runs[1].delay_ns - 0.025) < 1e-12);
        CHECK(std::abs(runs[1].transition_ns - 0.015) < 1e-12);
    }
    SECTION("a run is missing") {
        records.pop_back();
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring("unseen.sp: 1 runs were measured of 2")));
    }
    SECTION("a value is missing") {
        records[2].pop_back();
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring("unseen.sp: run 1: a measurement is missing")));
    }
    SECTION("a value is garbled") {
        records[1][2] = "2e-11ps";
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring("unseen.sp: run 0: '2e-11ps' is not a number")));
    }
    SECTION("runs out of order") {
        std::swap(records[1], records[2]);
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring("unseen.sp: run 0: runs are out of order or too many")));
    }
    SECTION("a rise that stops short of the rail") {
        records[1] = record_of(0, 2e-11, 0.01, 1.61);
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring(
                                 "unseen.sp: run 0: output went from 0.010 V to 1.610 V where a rise was due")));
    }
    SECTION("a fall that starts low") {
        records[2] = record_of(1, 2e-11, 0.2, 0.0);
        CHECK_THROWS_MATCHES(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"), RunError,
                             MessageMatches(ContainsSubstring(
                                 "unseen.sp: run 1: output went from 0.200 V to 0.000 V where a fall was due")));
    }
    SECTION("an output just inside 10% of vdd of its rail is settled") {
        records[1] = record_of(0, 2e-11, 0.179, 1.621);
        CHECK_NOTHROW(read_direct_runs(records, runs, 1.8, 1, "unseen.sp"));
    }
}

TEST_CASE("the reference transition is the largest of any run, in both orders and with equals", "[unseen]") {
    auto with = [](DirectRun run, double transition_ns) {
        run.transition_ns = transition_ns;
        return run;
    };
    std::vector<DirectRun> runs = {with(run_of(0, 0, true, 0.100), 0.030), with(run_of(0, 1, true, 0.090), 0.040),
                                   with(run_of(0, 2, false, 0.120), 0.060), with(run_of(1, 0, true, 0.100), 0.070)};
    CHECK(largest_transition_ns(runs, 0, true) == 0.040);
    std::swap(runs[0], runs[1]);
    CHECK(largest_transition_ns(runs, 0, true) == 0.040);
    runs[0].transition_ns = 0.030;
    CHECK(largest_transition_ns(runs, 0, true) == 0.030);
    CHECK(largest_transition_ns(runs, 0, false) == 0.060);
    CHECK(largest_transition_ns(runs, 1, true) == 0.070);
    CHECK_THROWS_MATCHES(largest_transition_ns(runs, 1, false), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no run moves the output down at point 1")));
}

// CLOCKED CELLS

TEST_CASE("direct states of a rising clock from the written ff", "[unseen][edge]") {
    ClockedCell latch{"IQ", "IQN", "SAE", "BL", "BL ^ BLB", {{"BL", {1.52, 1.62}}, {"BLB", {1.52, 1.62}}}};
    std::vector<std::string> inputs{"BL", "BLB", "SAE"};

    SECTION("a read 0 lowers OUT, at the bitlines' own levels") {
        auto states = clocked_states(inputs, "(IQ | !SAE)", latch, 1.62);
        REQUIRE(states.size() == 1);
        CHECK(states[0].side_volts == std::vector<std::pair<std::string, double>>{{"BL", 1.52}, {"BLB", 1.62}});
        CHECK_FALSE(states[0].follows);
    }
    SECTION("a read 1 lowers OUTB") {
        auto states = clocked_states(inputs, "(IQN | !SAE)", latch, 1.62);
        REQUIRE(states.size() == 1);
        CHECK(states[0].side_volts == std::vector<std::pair<std::string, double>>{{"BL", 1.62}, {"BLB", 1.52}});
    }
    SECTION("without legal vectors both bitlines low is a state too") {
        latch.legal.clear();
        CHECK(clocked_states(inputs, "(IQ | !SAE)", latch, 1.62).size() == 2);
    }
    SECTION("a pin without levels is driven rail to rail") {
        latch.side_levels.erase("BLB");
        auto states = clocked_states(inputs, "(IQ | !SAE)", latch, 1.62);
        CHECK(states[0].side_volts == std::vector<std::pair<std::string, double>>{{"BL", 1.52}, {"BLB", 1.62}});
        latch.legal.clear();
        CHECK(clocked_states(inputs, "(IQ | !SAE)", latch, 1.62)[0].side_volts ==
              std::vector<std::pair<std::string, double>>{{"BL", 1.52}, {"BLB", 0.0}});
    }
    SECTION("an output that shows the stored state with the clock low, or never moves, fails") {
        CHECK_THROWS_MATCHES(clocked_states(inputs, "IQ", latch, 1.62), std::invalid_argument,
                             MessageMatches(ContainsSubstring("\"IQ\" with the clock low depends on the stored state")));
        CHECK_THROWS_MATCHES(clocked_states(inputs, "(!SAE | SAE)", latch, 1.62), std::invalid_argument,
                             MessageMatches(ContainsSubstring("the rising clock SAE moves no output of \"(!SAE | SAE)\"")));
        latch.clocked_on = "CLK";
        CHECK_THROWS_MATCHES(clocked_states(inputs, "(IQ | !SAE)", latch, 1.62), std::invalid_argument,
                             MessageMatches(ContainsSubstring("clock CLK is not an input")));
    }
}

// COMMITTED GRIDS
// The check takes its points from each written table's own index, which must be the committed grid of
// its output and related pin. These cases fail before any run.
TEST_CASE("unseen points come only from a table on its pins' committed grid", "[unseen][grid]") {
    const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";
    Corner corner{"age0_298K_1v80", "0 s", 0, "", 298, 1.8};
    CellSource source;
    source.name = "test_inv_1";
    const Grid written{{0.01, 1.5}, {0.0005, 0.005, 0.05}};
    auto run = [&](const Grids &grids) {
        return check_unseen(Setup{}, corner, source, grids, cases + "unseen_written_inverter.lib",
                            cases + "inverter_and_buffer.spice", "/nonexistent/unseen", std::nullopt);
    };
    const std::pair<Grids, const char *> faults[] = {
        {{}, "A to Y: no committed grid of Y related to A"},
        {{{{"Y", "B"}, written}}, "A to Y: no committed grid of Y related to A"},
        {{{{"Y", "A"}, {{0.01, 0.5, 1.5}, {0.0005, 0.005, 0.05}}}}, "A to Y: the table's indices are not the committed grid of Y related to A"},
        {{{{"Y", "A"}, {{0.01, 1.5}, {0.0005, 0.05}}}}, "A to Y: the table's indices are not the committed grid of Y related to A"}};
    for (auto &[grids, message] : faults) {
        INFO(message);
        CHECK_THROWS_MATCHES(run(grids), std::invalid_argument, MessageMatches(ContainsSubstring(message)));
    }
}
