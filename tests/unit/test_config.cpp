#include "common/config.h"
#include "common/error.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cstdlib>
#include <map>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

std::string place(const std::string &file, int line) { return cases + file + ":" + std::to_string(line) + ":"; }

}  // namespace

// CORNERS

TEST_CASE("a corners file", "[config]") {
    auto file = read_corners(cases + "corners_small.toml");

    CHECK(file.kit.section == "tt");
    CHECK(file.kit.models == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    CHECK(file.reltol == 1e-4);
    REQUIRE(file.corners.size() == 2);

    auto &fresh = file.corner("age0_298K_1v80");
    CHECK_FALSE(fresh.aged());
    CHECK(fresh.workload.empty());
    CHECK(fresh.temperature_c() == 25);

    auto &aged = file.corner("age10y_mid_348K_1v80");
    CHECK(aged.aged());
    CHECK(aged.age_s == 10 * 8760.0 * 3600.0);
    CHECK(aged.age_text == "10 y");
    CHECK(aged.workload == "mid");
    CHECK(aged.temperature_c() == 75);
    CHECK(aged.vdd == 1.80);

    CHECK(file.grid_fresh == "age0_298K_1v80");
    CHECK_THROWS_MATCHES(file.corner("age0_298K_nokit"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no corner 'age0_298K_nokit' is defined")));
}

TEST_CASE("garbled corners files name the file and the line", "[config]") {
    std::string file, expected;
    int line = 0;

    SECTION("an aged corner without workload") {
        file = "corners_aged_without_workload.toml";
        line = 13;
        expected = "'workload' is missing";
    }
    SECTION("a fresh corner with a workload") {
        file = "corners_age0_with_workload.toml";
        line = 8;
        expected = "a corner at age zero takes no workload";
    }
    SECTION("an age in days") {
        file = "corners_age_in_days.toml";
        line = 13;
        expected = "age '1e8 d' has unit 'd'";
    }
    SECTION("two corners of the same entries") {
        file = "corners_duplicate_name.toml";
        line = 13;
        expected = "corner age0_298K_1v80 is defined twice";
    }
    SECTION("a corner given a name of its own") {
        file = "corners_with_name.toml";
        line = 8;
        expected = "a corner takes no name";
    }
    SECTION("a supply that 10 mV steps cannot name") {
        file = "corners_supply_unnamed.toml";
        line = 8;
        expected = "cannot be named in whole kelvin and 10 mV";
    }
    SECTION("grids naming an unknown corner") {
        file = "corners_grids_unknown_corner.toml";
        line = 13;
        expected = "[grids] names unknown corner age0_398K_1v62";
    }
    SECTION("grids with a list of aged corners, which would leave the others out") {
        file = "corners_grids_aged_list.toml";
        line = 21;
        expected = "[grids] takes only fresh, not aged";
    }
    SECTION("TOML syntax") {
        file = "corners_syntax_error.toml";
        line = 11;
        expected = "while parsing floating-point";
    }

    CHECK_THROWS_MATCHES(read_corners(cases + file), InputError,
                         MessageMatches(ContainsSubstring(place(file, line)) && ContainsSubstring(expected)));
}

TEST_CASE("one condition written as two corners", "[config]") {
    std::string file, first, second;

    SECTION("87600 h beside 10 y") {
        file = "corners_same_age_hours_years.toml";
        first = "age87600h_worst_398K_1v62";
        second = "age10y_worst_398K_1v62";
    }
    SECTION("1e8 s beside 100000000 s") {
        file = "corners_same_age_seconds.toml";
        first = "age1e8_mid_348K_1v98";
        second = "age100000000_mid_348K_1v98";
    }
    SECTION("1.03 y beside 9022.8 h, which land two ulps apart") {
        file = "corners_same_age_rounded.toml";
        first = "age1.03y_best_298K_1v80";
        second = "age9022.8h_best_298K_1v80";
    }

    CHECK_THROWS_MATCHES(read_corners(cases + file), InputError,
                         MessageMatches(ContainsSubstring(place(file, 14)) &&
                                        ContainsSubstring("corner " + second + " is defined twice") &&
                                        ContainsSubstring("at line 8 as " + first + " and at line 14")));
}

TEST_CASE("corners apart in one entry both read", "[config]") {
    SECTION("supply") {
        auto file = read_corners(cases + "corners_apart_in_supply.toml");
        REQUIRE(file.corners.size() == 2);
        CHECK(file.corner("age10y_worst_398K_1v62").vdd == 1.62);
        CHECK(file.corner("age87600h_worst_398K_1v80").vdd == 1.80);
    }
    SECTION("age, just past the tolerance of 1e-9") {
        auto file = read_corners(cases + "corners_age_just_apart.toml");
        REQUIRE(file.corners.size() == 2);
        CHECK(file.corner("age1e9_worst_398K_1v62").age_s == 1e9);
        CHECK(file.corner("age1000000002_worst_398K_1v62").age_s == 1000000002.0);
    }
}

TEST_CASE("corner names are made from the entries", "[config]") {
    Corner corner;
    corner.age_text = "0 s";
    corner.temperature_k = 298;
    corner.vdd = 1.80;
    CHECK(corner_name(corner) == "age0_298K_1v80");

    corner.age_text = "1e8 s";
    corner.age_s = 1e8;
    corner.workload = "mid";
    corner.temperature_k = 348;
    corner.vdd = 1.98;
    CHECK(corner_name(corner) == "age1e8_mid_348K_1v98");

    corner.age_text = "87600 h";
    corner.age_s = 3.1536e8;
    corner.workload = "worst";
    corner.temperature_k = 398;
    corner.vdd = 1.62;
    CHECK(corner_name(corner) == "age87600h_worst_398K_1v62");

    corner.vdd = 1.05;
    CHECK(corner_name(corner) == "age87600h_worst_398K_1v05");
    corner.vdd = 1.625;
    CHECK_THROWS_AS(corner_name(corner), std::invalid_argument);
    corner.vdd = 1.62;
    corner.temperature_k = 398.5;
    CHECK_THROWS_AS(corner_name(corner), std::invalid_argument);
    corner.temperature_k = 398;
    corner.age_text = "87600";
    CHECK_THROWS_AS(corner_name(corner), std::invalid_argument);
}

TEST_CASE("the project's corner file holds the 37 corners", "[config]") {
    auto file = read_corners(std::string(JUSTA_SOURCE_DIR) + "/corners/corners.toml");
    REQUIRE(file.corners.size() == 37);

    size_t fresh = 0;
    std::map<std::string, size_t> by_workload;
    for (auto &corner : file.corners) {
        if (!corner.aged())
            ++fresh;
        else if (corner.age_text == "1e8 s")
            ++by_workload[corner.workload];
    }
    CHECK(fresh == 9);
    CHECK(by_workload == std::map<std::string, size_t>{{"best", 9}, {"mid", 9}, {"worst", 9}});

    auto &ten_years = file.corner("age87600h_worst_398K_1v62");
    CHECK(ten_years.age_s == Catch::Approx(3.1536e8).epsilon(1e-12));
    CHECK(file.corner("age1e8_mid_348K_1v98").vdd == 1.98);
    CHECK(file.corner("age0_348K_1v62").temperature_c() == 75);
}

// WORKLOADS

TEST_CASE("a workloads file", "[config]") {
    auto file = read_workloads(cases + "workloads_small.toml");

    CHECK(file.cycle_ns == 10);
    CHECK(file.edge_ns == 0.1);
    REQUIRE(file.workloads.size() == 2);
    auto &worst = file.workload("worst");
    CHECK(worst.active == 81);
    CHECK(worst.idle == 19);
    CHECK(worst.stress_fraction() == 0.81);
    CHECK(file.workload("mid").stress_fraction() == 0.25);
    CHECK(file.idle_vectors.at("test_nand2_1") == "A=1 B=1");
    CHECK_THROWS_MATCHES(file.workload("best"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no workload 'best' is defined")));
}

TEST_CASE("garbled workloads files name the file and the line", "[config]") {
    SECTION("stress_fraction unlike active / (active + idle)") {
        std::string file = "workloads_fraction_mismatch.toml";
        CHECK_THROWS_MATCHES(read_workloads(cases + file), InputError,
                             MessageMatches(ContainsSubstring(place(file, 4)) &&
                                            ContainsSubstring("stress_fraction does not equal active / (active + idle)")));
    }
    SECTION("no active cycle") {
        std::string file = "workloads_active_zero.toml";
        CHECK_THROWS_MATCHES(read_workloads(cases + file), InputError,
                             MessageMatches(ContainsSubstring(place(file, 4)) &&
                                            ContainsSubstring("workload never needs active >= 1")));
    }
}

TEST_CASE("read cycles in a workloads file", "[config]") {
    auto file = read_workloads(cases + "workloads_read.toml");

    REQUIRE(file.reads.count("test_salatch_1"));
    auto &read = file.reads.at("test_salatch_1");
    CHECK(read.enable == "SAE");
    CHECK(read.enable_share == 0.48);
    CHECK(read.cycles == std::vector<std::string>{"BL=0 BLB=1", "BL=1 BLB=0"});
    CHECK(file.idle_vectors.at("test_salatch_1") == "BL=1 BLB=1");
    CHECK(read_workloads(cases + "workloads_small.toml").reads.empty());
}

TEST_CASE("garbled read tables name the file and the line", "[config]") {
    std::string file, expected;
    int line = 0;

    SECTION("no enable") {
        file = "workloads_read_no_enable.toml";
        line = 10;
        expected = "'enable' is missing or not a string";
    }
    SECTION("a share of 0") {
        file = "workloads_read_share_zero.toml";
        line = 10;
        expected = "enable_share of test_salatch_1 must lie between 0 and 1";
    }
    SECTION("a share of 1") {
        file = "workloads_read_share_one.toml";
        line = 10;
        expected = "enable_share of test_salatch_1 must lie between 0 and 1";
    }
    SECTION("a share just past 1") {
        file = "workloads_read_share_past_one.toml";
        line = 10;
        expected = "enable_share of test_salatch_1 must lie between 0 and 1";
    }
    SECTION("an empty list of reads") {
        file = "workloads_read_no_cycle.toml";
        line = 10;
        expected = "cycles of test_salatch_1 must be a list of one read or more";
    }
    SECTION("a read that names the enable") {
        file = "workloads_read_names_enable.toml";
        line = 15;
        expected = "of test_salatch_1 names the enable SAE";
    }
    SECTION("a garbled PIN=level item") {
        file = "workloads_read_garbled_item.toml";
        line = 14;
        expected = "item 'BLB' is not PIN=0 or PIN=1";
    }
    SECTION("a cell's read table that is not a table") {
        file = "workloads_read_not_table.toml";
        line = 11;
        expected = "[read.test_salatch_1] must be a table";
    }

    CHECK_THROWS_MATCHES(read_workloads(cases + file), InputError,
                         MessageMatches(ContainsSubstring(place(file, line)) && ContainsSubstring(expected)));
}

// CELLS

TEST_CASE("a cells file", "[config]") {
    auto file = read_cells(cases + "cells_small.toml");
    REQUIRE(file.cells.size() == 2);

    auto &kit = file.cell("sky130_fd_sc_hd__inv_1");
    CHECK(kit.from_kit());

    auto &own = file.cell("test_inv_1");
    CHECK_FALSE(own.from_kit());
    CHECK(own.netlist == "tests/cases/inverter_and_buffer.spice");
    CHECK(own.definition == "tests/cases/inverter_definition.lib");
    CHECK(own.grid_from == "sky130_fd_sc_hd__inv_1");
}

TEST_CASE("a cell listed twice", "[config]") {
    std::string file = "cells_listed_twice.toml";
    CHECK_THROWS_MATCHES(read_cells(cases + file), InputError,
                         MessageMatches(ContainsSubstring(place(file, 4)) &&
                                        ContainsSubstring("cell sky130_fd_sc_hd__inv_1 is listed twice")));
}

TEST_CASE("an own cell needs its definition", "[config]") {
    std::string file = "cells_own_without_definition.toml";
    CHECK_THROWS_MATCHES(read_cells(cases + file), InputError,
                         MessageMatches(ContainsSubstring(place(file, 1)) &&
                                        ContainsSubstring("'definition' is missing or not a string")));
}

// PATHS

TEST_CASE("environment names in paths", "[config]") {
    ::setenv("JUSTA_TEST_ROOT", "/kits", 1);
    ::unsetenv("JUSTA_TEST_UNSET");

    CHECK(expand_path("$JUSTA_TEST_ROOT/sky130A") == "/kits/sky130A");
    CHECK(expand_path("${JUSTA_TEST_ROOT}/sky130A") == "/kits/sky130A");
    CHECK(expand_path("/plain/path") == "/plain/path");
    CHECK(expand_path("$JUSTA_TEST_ROOT}/sky130A") == "/kits}/sky130A");
    CHECK_THROWS_MATCHES(expand_path("$JUSTA_TEST_UNSET/sky130A"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("uses $JUSTA_TEST_UNSET, which is not set")));
}

// LEVELS

TEST_CASE("input levels", "[config][levels]") {
    CHECK(level_volts("vdd", 1.62) == 1.62);
    CHECK(level_volts("vdd - 0.1", 1.8) == Catch::Approx(1.7));
    CHECK(level_volts("vdd+0.05", 1.8) == Catch::Approx(1.85));
    CHECK(level_volts("0.9", 1.8) == 0.9);
    CHECK(level_volts(" 1e-1 ", 1.8) == Catch::Approx(0.1));
    for (auto garbled : {"", "vdd -", "vdd 0.1", "-0.1", "vdd - x", "gnd", "vdd - 0.1 - 0.1", "0.1 - vdd"})
        CHECK_THROWS_MATCHES(level_volts(garbled, 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("level '" + std::string(garbled) + "' is not vdd, a number, or vdd - X")));

    CellSource cell;
    cell.levels["BL"] = {"vdd - 0.1", "vdd"};
    CHECK(input_volts(cell, "BL", false, 1.62) == Catch::Approx(1.52));
    CHECK(input_volts(cell, "BL", true, 1.62) == 1.62);
    CHECK(input_volts(cell, "SAE", false, 1.62) == 0.0);
    CHECK(input_volts(cell, "SAE", true, 1.62) == 1.62);
}

TEST_CASE("levels and legal vectors of an own cell", "[config][levels]") {
    auto file = read_cells(cases + "cells_levels.toml");
    auto &cell = file.cell("test_latch_1");
    CHECK(cell.legal == "BL ^ BLB");
    REQUIRE(cell.levels.size() == 2);
    CHECK(cell.levels.at("BLB") == std::array<std::string, 2>{"vdd - 0.1", "vdd"});

    for (auto [file_name, expected] :
         {std::pair{"cells_levels_upside_down.toml", "levels of test_latch_1 pin BL: its 0 is not below its 1"},
          std::pair{"cells_levels_one_value.toml", "levels of test_latch_1 pin BL must be two strings"},
          std::pair{"cells_levels_garbled.toml", "level 'vdd minus 0.1' is not vdd, a number"}})
        CHECK_THROWS_MATCHES(read_cells(cases + file_name), InputError,
                             MessageMatches(ContainsSubstring(place(file_name, 6)) && ContainsSubstring(expected)));
}
