#include "common/error.h"
#include "spice/deck.h"
#include "verify/pin_load.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>
#include <tuple>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

WrittenCell two_input(const std::string &function) {
    return {"test_cell", {{"A", 0.002, 0.001}, {"B", 0.003, 0.004}}, {{"Y", function}}, std::nullopt, {}, ""};
}

// The sense amplifier as written, bitlines 100 mV below the rail for a 0
WrittenCell sense_latch() {
    return {"test_salatch",
            {{"BL", 0.0031, 0.0032}, {"BLB", 0.0031, 0.0032}, {"SAE", 0.0036, 0.0035}},
            {{"OUT", "(IQ | !SAE)"}, {"OUTB", "(IQN | !SAE)"}},
            WrittenFlop{"IQ", "IQN", "SAE", "BL"},
            {{"BL", {"vdd - 0.1", "vdd"}}, {"BLB", {"vdd - 0.1", "vdd"}}},
            "BL ^ BLB"};
}

Setup deck_setup() {
    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.kit.models = "/kit/models.lib";
    setup.kit.section = "tt";
    return setup;
}

Corner fresh_corner() {
    Corner corner;
    corner.name = "age0_298K_1v80";
    corner.temperature_k = 298;
    corner.vdd = 1.8;
    return corner;
}

std::vector<Driver> inverters() {
    std::vector<Driver> drivers;
    for (auto &name : load_drivers)
        drivers.push_back({name, "/run/" + name + ".sp", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}});
    return drivers;
}

std::string run_block(const std::string &deck, size_t index) {
    size_t start = deck.find(fmt::format("\n* {}:", index));
    REQUIRE(start != std::string::npos);
    return deck.substr(start, deck.find("destroy all", start) - start);
}

bool holds(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("plain capacitor delay against the 3% limit", "[pin-load]") {
    const double real = 100e-12;
    CHECK_FALSE(load_pass(103.01e-12, real));
    CHECK(load_pass(102.99e-12, real));
    CHECK_FALSE(load_pass(96.99e-12, real));
    CHECK(load_pass(97.01e-12, real));
    CHECK_THROWS_MATCHES(load_pass(100e-12, 0.0), RunError, MessageMatches(ContainsSubstring("real pin delay 0 s is not positive")));
}

TEST_CASE("slowest side state, the first of equals", "[pin-load]") {
    CHECK(slowest_state({{1, 90e-12}, {3, 120e-12}}) == 1);
    CHECK(slowest_state({{1, 120e-12}, {3, 90e-12}}) == 0);
    CHECK(slowest_state({{1, 100e-12}, {3, 100e-12}}) == 0);
    CHECK_THROWS_MATCHES(slowest_state({}), std::invalid_argument, MessageMatches(ContainsSubstring("no side state to choose from")));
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
    auto cell = two_input("!(A&B)");
    auto runs = plan_runs(cell);
    std::string deck = pin_load_deck(deck_setup(), fresh_corner(), cell, {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                                     "/net/cell.sp", inverters(), runs);
    REQUIRE(runs.size() == 16);
    CHECK_FALSE(holds(deck, "pulse"));
    CHECK_FALSE(holds(deck, "hold_switch"));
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
    std::vector<LoadRun> runs = {{"A", load_drivers[0], true, false, 1, 0, false, {}},
                                 {"A", load_drivers[0], false, true, 0, 0.001, false, {}}};
    std::vector<std::vector<std::string>> good = {{"run", "0", "1.9e-10", "0", "1.8", "1.8", "0"},
                                                  {"run", "1", "8.5e-11", "1.8", "0.01", "0", "1.8"}};
    auto cell = two_input("!(A&B)");
    auto measures = read_runs(good, runs, cell, 1.8, "pin_load.sp");
    REQUIRE(measures.size() == 2);
    CHECK(measures[0].delay_s == 1.9e-10);
    CHECK(measures[1].pin_end_v == 0.01);

    auto missing = good;
    missing.pop_back();
    CHECK_THROWS_MATCHES(read_runs(missing, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("pin_load.sp: 1 runs were measured of 2")));

    auto garbled = good;
    garbled[1][2] = "8.5e-1l";
    CHECK_THROWS_MATCHES(read_runs(garbled, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "pin_load.sp: run 1 (A fall from sky130_fd_sc_hd__inv_1): '8.5e-1l' is not a number")));
    garbled = good;
    garbled[0].pop_back();
    CHECK_THROWS_MATCHES(read_runs(garbled, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "pin_load.sp: run 0 (A rise from sky130_fd_sc_hd__inv_1): the record is missing or out of order")));

    auto stuck = good;
    stuck[0][4] = "1.2";
    CHECK_THROWS_MATCHES(read_runs(stuck, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "pin_load.sp: run 0 (A rise from sky130_fd_sc_hd__inv_1): the pin went from 0.000 V to 1.200 V")));
}

TEST_CASE("written cell without fall_capacitance fails", "[pin-load]") {
    auto cell = read_written_cell(cases + "pin_load_nand2.lib", "test_nand2");
    REQUIRE(cell.inputs.size() == 2);
    CHECK(cell.inputs[0].fall_pf == 0.0014);

    CHECK_THROWS_MATCHES(read_written_cell(cases + "pin_load_no_fall.lib", "test_nand2"), InputError,
                         MessageMatches(ContainsSubstring(cases + "pin_load_no_fall.lib:2: pin A has no fall_capacitance")));
}

TEST_CASE("a driver is labelled by its name after the library prefix", "[pin-load]") {
    CHECK(driver_label("sky130_fd_sc_hd__inv_1") == "inv_1");
    CHECK(driver_label("sky130_fd_sc_hd__inv_2") == "inv_2");
    CHECK(driver_label(current_driver) == "current_300nA");
}

// CLOCKED CELL

TEST_CASE("written sense amplifier: its ff and the levels from cells.toml", "[pin-load]") {
    auto cell = read_written_cell(cases + "pin_load_salatch.lib", "test_salatch");
    REQUIRE(cell.ff);
    CHECK(cell.ff->clocked_on == "SAE");
    CHECK(cell.ff->next_state == "BL");
    CHECK(cell.outputs.size() == 2);
    CHECK_FALSE(held_by_current(cell, "BL"));

    CellSource source;
    source.name = "test_salatch";
    source.levels = {{"BL", {"vdd - 0.1", "vdd"}}};
    source.legal = "BL ^ BLB";
    cell = read_written_cell(cases + "pin_load_salatch.lib", source);
    CHECK(held_by_current(cell, "BL"));
    CHECK(pin_volts(cell, "BL", 1.8)[0] == Catch::Approx(1.7));
    CHECK(pin_volts(cell, "BLB", 1.8)[0] == 0.0);

    source.levels = {{"WL", {"0", "vdd"}}};
    CHECK_THROWS_MATCHES(read_written_cell(cases + "pin_load_salatch.lib", source), std::invalid_argument,
                         MessageMatches(ContainsSubstring("test_salatch states levels for WL, which is not an input of " + cases +
                                                          "pin_load_salatch.lib")));
    CHECK_THROWS_MATCHES(read_written_cell(cases + "pin_load_clocked_on_output.lib", "test_latch"), InputError,
                         MessageMatches(ContainsSubstring(cases + "pin_load_clocked_on_output.lib:2: ff of test_latch is "
                                                                  "clocked on 'Q', which is not an input")));
}

TEST_CASE("clocked cell plan: the clock in legal states, the bitlines held by a current", "[pin-load]") {
    auto cell = sense_latch();
    CHECK(moving_states(cell, "SAE") == std::vector<unsigned>{1, 2});
    CHECK(held_state(cell, "BL") == 1);   // BLB at its 1, SAE low
    CHECK(held_state(cell, "BLB") == 1);  // BL at its 1, SAE low
    CHECK_THROWS_MATCHES(moving_states(cell, "BL"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("test_salatch BL is a data input, which moves no output by itself")));

    auto runs = plan_runs(cell);
    REQUIRE(runs.size() == 20);
    size_t pulses = 0;
    for (auto &run : runs) {
        INFO(run.pin << " " << run.driver << " " << run.pin_rises << " " << run.plain << " " << run.state);
        pulses += run.pulse;
        if (run.pin == "SAE") {
            CHECK(run.driver != current_driver);
            CHECK(run.pulse == !run.pin_rises);
            if (run.plain) {
                CHECK(run.settled.empty());
                continue;
            }
            // The lower bitline's output falls once SAE is up
            bool bl_high = run.state == 1;
            CHECK(run.settled == std::vector<std::pair<std::string, bool>>{{"OUT", bl_high}, {"OUTB", !bl_high}});
        } else {
            CHECK(run.driver == current_driver);
            CHECK_FALSE(run.pulse);
            if (run.plain) {
                CHECK(run.load_pf == (run.pin_rises ? 0.0031 : 0.0032));
                continue;
            }
            CHECK(run.state == 1);
            CHECK(run.settled == std::vector<std::pair<std::string, bool>>{{"OUT", true}, {"OUTB", true}});
        }
    }
    CHECK(pulses == 6);  // two states and the capacitor, from each driver

    auto checks = judge_loads(runs, std::vector<RunMeasure>(runs.size(), RunMeasure{50e-12, 0, 0, 0, 0, {}}));
    REQUIRE(checks.size() == 8);
    CHECK(checks[0].driver == current_driver);
    CHECK(checks[4].pin == "SAE");
    CHECK(checks[4].states.size() == 2);

    cell.levels.erase("BLB");
    CHECK_THROWS_MATCHES(plan_runs(cell), std::invalid_argument,
                         MessageMatches(ContainsSubstring("test_salatch BLB is a data input, which moves no output by itself")));
    cell = sense_latch();
    cell.levels["SAE"] = {"0", "vdd"};
    CHECK_THROWS_MATCHES(plan_runs(cell), std::invalid_argument,
                         MessageMatches(ContainsSubstring(
                             "test_salatch SAE has stated levels; only the data input of a clocked cell is held by a current")));
}

TEST_CASE("clocked cell deck: the clock's pulse and the bitline's current", "[pin-load]") {
    auto cell = sense_latch();
    auto runs = plan_runs(cell);
    std::string deck = pin_load_deck(deck_setup(), fresh_corner(), cell,
                                     {"BL", "BLB", "OUT", "OUTB", "SAE", "VGND", "VNB", "VPB", "VPWR"}, "/net/salatch.sp",
                                     inverters(), runs);
    INFO(deck);
    CHECK(holds(deck, "bench=0 pin_rises=1 plain=0 level_bl=0 level_blb=0 level_sae=0 pulse=0 start=0\n"));
    CHECK(holds(deck, ".model hold_switch sw "));

    // Benches 1 and 2 hold BL and BLB, 3 and 4 drive SAE, 5 to 7 are the plain capacitors
    CHECK(holds(deck, "* BL FROM current_300nA\nVstart1 start1 0 'start'\nShold1 start1 pin1 release1 0 hold_switch\n"
                      "Vrelease1 release1 0 pwl(0 1 1e-10 1 1.01e-10 'bench==1 ? 0 : 1')\nVamps1 pin1 amps1 0\n"
                      "Ipull1 amps1 0 pwl(0 0 1e-10 0 1.01e-10 'bench==1 ? 3e-07*(1-2*pin_rises) : 0')\n"));
    CHECK(holds(deck, "Vblb_1 blb_1 0 '1.7+0.1*level_blb'\n"));
    CHECK(holds(deck, "Vsae_1 sae_1 0 'vdd*level_sae'\n"));
    CHECK(holds(deck, "Vin3 in3 0 pwl(0 'bench==3 ? vdd*(pin_rises+pulse) : vdd' 1e-10 'bench==3 ? vdd*(pin_rises+pulse) : vdd' "
                      "'1e-10+ramp' 'bench==3 ? vdd*(1-pin_rises-pulse) : vdd' '2.1e-09+ramp' "
                      "'bench==3 ? vdd*(1-pin_rises-pulse) : vdd' '2.1e-09+2*ramp' 'bench==3 ? vdd*(1-pin_rises) : vdd')\n"));
    CHECK(holds(deck, "Vin5 in5 0 pwl(0 'bench==5 ? vdd*(pin_rises+pulse) : 0' "));
    CHECK(holds(deck, "* PLAIN CAPACITOR FROM current_300nA\nVstart7 start7 0 'start'\n"));
    CHECK(holds(deck, "Cplain7 pin7 0 'plain'\n"));

    // BL falling on the real pin, from its 1 to the midpoint of its swing
    std::string held = run_block(deck, 2);
    CHECK(holds(held, "* 2: BL fall from current_300nA, state 1\nalterparam bench=1\nalterparam pin_rises=0\nalterparam pulse=0\n"
                      "alterparam start=1.8\nalterparam level_blb=1\nalterparam level_sae=0\n"));
    CHECK(holds(held, "meas tran t_pin when v(pin1)=1.75 fall=1\n"));
    CHECK_FALSE(holds(held, "t_input"));
    CHECK(holds(held, "meas tran input_end find i(vamps1) at="));
    CHECK(holds(held, "meas tran settled_outb find v(outb_1) at="));
    CHECK(holds(held, "let delay = t_pin - 1.005e-10\n"));
    CHECK(holds(held, "$&input_end $&settled_out $&settled_outb\"\n"));
    CHECK(holds(run_block(deck, 3), "alterparam start=1.8\nalterparam plain=3.2e-15\n"));
    CHECK(holds(run_block(deck, 0), "alterparam start=1.7\n"));

    // SAE falling: the second edge of the pulse, levels read just before it
    size_t pulse = 11;
    REQUIRE(runs[pulse].pin == "SAE");
    REQUIRE(runs[pulse].pulse);
    std::string second = run_block(deck, pulse);
    double before = 100e-12 + 0.1e-9 / 0.6 + 2e-9;
    CHECK(holds(second, "alterparam pulse=1\nalterparam level_bl=1\nalterparam level_blb=0\n"));
    CHECK(holds(second, "meas tran t_input when v(in3)=0.9 rise=1\nmeas tran t_pin when v(pin3)=0.9 fall=1\n"));
    CHECK(holds(second, "meas tran pin_start find v(pin3) at=" + spice_number(before) + "\n"));
    CHECK(holds(second, "meas tran settled_out find v(out_3) at=" + spice_number(before) + "\n"));
    CHECK(holds(run_block(deck, 13), "alterparam pulse=1\nalterparam plain=3.5e-15\n"));
    CHECK(holds(run_block(deck, 8), "alterparam pulse=0\n"));
}

TEST_CASE("a held pin's miss is keyed by the current", "[pin-load]") {
    auto cell = sense_latch();
    auto runs = plan_runs(cell);
    std::vector<RunMeasure> measures;
    for (auto &run : runs)
        measures.push_back({run.plain ? 80e-12 : 57e-12, 0, 0, 0, 0, {}});
    nlohmann::json report{{"cell", cell.name}, {"pass", false}};
    for (auto &check : judge_loads(runs, measures))
        report["checks"].push_back(to_json(check));
    auto misses = pin_load_misses(report, "p.json");
    REQUIRE(misses.size() == 8);
    CHECK(misses[1].key == "brief:pin-load:test_salatch/BL/fall/current_300nA");
    CHECK(misses[4].key == "brief:pin-load:test_salatch/SAE/rise/inv_1");
}

TEST_CASE("clocked cell records: a held pin past its far level, outputs settled", "[pin-load]") {
    auto cell = sense_latch();
    std::vector<LoadRun> runs = {{"BL", current_driver, false, false, 1, 0, false, {{"OUT", true}, {"OUTB", true}}},
                                 {"BL", current_driver, true, true, 0, 0.0031, false, {}},
                                 {"SAE", load_drivers[0], false, false, 2, 0, true, {{"OUT", false}, {"OUTB", true}}}};
    std::vector<std::vector<std::string>> good = {{"run", "0", "5.7e-11", "1.8", "1.48", "0", "3e-07", "1.8", "1.8"},
                                                  {"run", "1", "7.9e-11", "1.7", "2.0", "0", "-3e-07"},
                                                  {"run", "2", "4.5e-11", "1.8", "0", "0", "1.8", "0", "1.8"}};
    auto measures = read_runs(good, runs, cell, 1.8, "pin_load.sp");
    REQUIRE(measures.size() == 3);
    CHECK(measures[0].input_end_v == 3e-7);
    CHECK(measures[2].settled_v == std::vector<double>{0, 1.8});

    auto short_of = good;
    short_of[0][4] = "1.71";
    CHECK_THROWS_MATCHES(read_runs(short_of, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("to past 1.700 V was due")));
    auto wrong_start = good;
    wrong_start[1][3] = "1.8";
    CHECK_THROWS_MATCHES(read_runs(wrong_start, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("the pin went from 1.800 V")));
    auto backwards = good;
    backwards[1][6] = "3e-07";
    CHECK_THROWS_MATCHES(read_runs(backwards, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("the current went from")));
    // Just inside and just past the held pin's 10 mV start window, from both sides of its level
    for (auto [start, inside] : std::vector<std::pair<const char *, bool>>{
             {"1.7901", true}, {"1.7899", false}, {"1.8099", true}, {"1.8101", false}}) {
        INFO("BL starts at " << start << " V");
        auto shifted = good;
        shifted[0][3] = start;
        if (inside)
            CHECK_NOTHROW(read_runs(shifted, runs, cell, 1.8, "pin_load.sp"));
        else
            CHECK_THROWS_MATCHES(read_runs(shifted, runs, cell, 1.8, "pin_load.sp"), RunError,
                                 MessageMatches(ContainsSubstring("run 0 (BL fall from current_300nA): the pin went from") &&
                                                ContainsSubstring("where 1.800 V to past 1.700 V was due")));
    }

    // Just inside and just past 1% of the 300 nA current, at its start and at its end
    for (auto [field, value, inside] : std::vector<std::tuple<size_t, const char *, bool>>{
             {5, "2.9e-09", true}, {5, "-3.1e-09", false}, {6, "3.029e-07", true}, {6, "2.969e-07", false}}) {
        INFO("field " << field << " is " << value << " A");
        auto drifted = good;
        drifted[0][field] = value;
        if (inside)
            CHECK_NOTHROW(read_runs(drifted, runs, cell, 1.8, "pin_load.sp"));
        else
            CHECK_THROWS_MATCHES(read_runs(drifted, runs, cell, 1.8, "pin_load.sp"), RunError,
                                 MessageMatches(ContainsSubstring("run 0 (BL fall from current_300nA): the current went from")));
    }

    auto undecided = good;
    undecided[2][7] = "0.9";
    CHECK_THROWS_MATCHES(read_runs(undecided, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "pin_load.sp: run 2 (SAE fall from sky130_fd_sc_hd__inv_1): OUT settled at 0.900 V "
                             "where it should be low")));
    auto torn = good;
    torn[2].pop_back();
    CHECK_THROWS_MATCHES(read_runs(torn, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "pin_load.sp: run 2 (SAE fall from sky130_fd_sc_hd__inv_1): the record is missing or out of order")));
    auto garbled = good;
    garbled[0][8] = "l.8";
    CHECK_THROWS_MATCHES(read_runs(garbled, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("pin_load.sp: run 0 (BL fall from current_300nA): 'l.8' is not a number")));
    auto lost = good;
    lost.erase(lost.begin() + 1);
    CHECK_THROWS_MATCHES(read_runs(lost, runs, cell, 1.8, "pin_load.sp"), RunError,
                         MessageMatches(ContainsSubstring("pin_load.sp: 2 runs were measured of 3")));
}
