#include "common/error.h"
#include "spice/deck.h"
#include "verify/pin_load.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

WrittenCell two_input(const std::string &function) {
    return {"test_cell", {{"A", 0.002, 0.001}, {"B", 0.003, 0.004}}, {{"Y", function}}};
}

}  // namespace

TEST_CASE("plain capacitor delay against the 3% limit", "[pin-load]") {
    const double real = 100e-12;
    CHECK_FALSE(load_pass(103.01e-12, real));
    CHECK(load_pass(102.99e-12, real));
    CHECK_FALSE(load_pass(96.99e-12, real));
    CHECK(load_pass(97.01e-12, real));
    CHECK_THROWS_AS(load_pass(100e-12, 0.0), RunError);
}

TEST_CASE("slowest side state, the first of equals", "[pin-load]") {
    CHECK(slowest_state({{1, 90e-12}, {3, 120e-12}}) == 1);
    CHECK(slowest_state({{1, 120e-12}, {3, 90e-12}}) == 0);
    CHECK(slowest_state({{1, 100e-12}, {3, 100e-12}}) == 0);
    CHECK_THROWS(slowest_state({}));
}

TEST_CASE("side states that move an output", "[pin-load]") {
    auto nand = two_input("!(A&B)");
    CHECK(side_pins(nand, "A") == std::vector<std::string>{"B"});
    CHECK(moving_states(nand, "A") == std::vector<unsigned>{1});
    CHECK(moving_states(nand, "B") == std::vector<unsigned>{1});

    auto xor_cell = two_input("(A&!B) | (!A&B)");
    CHECK(moving_states(xor_cell, "A") == std::vector<unsigned>{0, 1});
    CHECK(moving_states(xor_cell, "B") == std::vector<unsigned>{0, 1});
}

TEST_CASE("deck has one transient per run and the capacitance of its edge", "[pin-load]") {
    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.kit.models = "/kit/models.lib";
    setup.kit.section = "tt";
    Corner corner;
    corner.name = "age0_298K_1v80";
    corner.temperature_k = 298;
    corner.vdd = 1.8;
    std::vector<std::string> inverter = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    std::vector<Driver> drivers;
    for (auto &name : load_drivers)
        drivers.push_back({name, "/run/" + name + ".sp", inverter});
    auto cell = two_input("!(A&B)");

    auto runs = plan_runs(cell);
    std::string deck = pin_load_deck(setup, corner, cell, {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}, "/net/cell.sp",
                                     drivers, runs);
    REQUIRE(runs.size() == 16);
    size_t transients = 0;
    for (size_t at = deck.find("\ntran "); at != std::string::npos; at = deck.find("\ntran ", at + 1))
        ++transients;
    CHECK(transients == runs.size());

    for (size_t n = 0; n < runs.size(); ++n) {
        size_t start = deck.find(fmt::format("\n* {}:", n));
        REQUIRE(start != std::string::npos);
        std::string block = deck.substr(start, deck.find("destroy all", start) - start);
        INFO(block);
        CHECK(block.find(fmt::format("alterparam pin_rises={}\n", runs[n].pin_rises ? 1 : 0)) != std::string::npos);
        if (!runs[n].plain) {
            CHECK(block.find("alterparam plain=") == std::string::npos);
            continue;
        }
        auto &input = runs[n].pin == "A" ? cell.inputs[0] : cell.inputs[1];
        double written = runs[n].pin_rises ? input.rise_pf : input.fall_pf;
        CHECK(block.find("alterparam plain=" + spice_number(written * 1e-12) + "\n") != std::string::npos);
    }
}

TEST_CASE("run records: good, missing and garbled", "[pin-load]") {
    std::vector<LoadRun> runs = {{"A", load_drivers[0], true, false, 1, 0}, {"A", load_drivers[0], false, true, 0, 0.001}};
    std::vector<std::vector<std::string>> good = {{"run", "0", "1.9e-10", "0", "1.8", "1.8", "0"},
                                                  {"run", "1", "8.5e-11", "1.8", "0.01", "0", "1.8"}};
    auto measures = read_runs(good, runs, 1.8, "pin_load.sp");
    REQUIRE(measures.size() == 2);
    CHECK(measures[0].delay_s == 1.9e-10);
    CHECK(measures[1].pin_end_v == 0.01);

    auto missing = good;
    missing.pop_back();
    CHECK_THROWS_MATCHES(read_runs(missing, runs, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("1 runs were measured of 2")));

    auto garbled = good;
    garbled[1][2] = "8.5e-1l";
    CHECK_THROWS_MATCHES(read_runs(garbled, runs, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("is not a number")));
    garbled = good;
    garbled[0].pop_back();
    CHECK_THROWS_MATCHES(read_runs(garbled, runs, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("missing or out of order")));

    auto stuck = good;
    stuck[0][4] = "1.2";
    CHECK_THROWS_MATCHES(read_runs(stuck, runs, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("the pin went from")));
}

TEST_CASE("written cell without fall_capacitance fails", "[pin-load]") {
    CHECK_THROWS_MATCHES(read_written_cell(cases + "pin_load_no_fall.lib", "test_nand2"), InputError,
                         MessageMatches(ContainsSubstring("pin A has no fall_capacitance")));
}

TEST_CASE("a driver is labelled by its name after the library prefix", "[pin-load]") {
    CHECK(driver_label("sky130_fd_sc_hd__inv_1") == "inv_1");
    CHECK(driver_label("sky130_fd_sc_hd__inv_2") == "inv_2");
}
