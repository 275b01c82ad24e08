#include "bti/stress.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/netlist.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <bitset>
#include <regex>
#include <set>
#include <stdexcept>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

int bits_apart(unsigned a, unsigned b) { return int(std::bitset<32>(a ^ b).count()); }

StressResult two_devices() {
    StressResult result;
    result.cell = "test_inv_1";
    result.corner = "age1e8_worst_398K_1v62";
    result.workload = "worst";
    result.stress_fraction = 0.81;
    result.walk = {0, 1};
    result.devices.push_back({"XP0", Carrier::pfet, {1.0, 0.0}, 1.0, 0.5, 0.595});
    result.devices.push_back({"XN0", Carrier::nfet, {0.0, 1.0}, 0.0, 0.5, 0.405});
    return result;
}

// The sense amplifier of workloads_read.toml: BL is bit 0, BLB bit 1 and the enable SAE bit 2
const unsigned idle_bitlines = 0b011, read0 = 0b110, read1 = 0b101, enable_bit = 0b100;

CellSource sense_amplifier() {
    CellSource source;
    source.name = "test_salatch_1";
    source.levels["BL"] = {"vdd - 0.1", "vdd"};
    source.levels["BLB"] = {"vdd - 0.1", "vdd"};
    return source;
}

StressDrive read_drive(double vdd) {
    return stress_drive(sense_amplifier(), read_workloads(cases + "workloads_read.toml"), {"BL", "BLB", "SAE"}, vdd);
}

StressResult two_reads() {
    StressResult result = two_devices();
    result.cell = "test_salatch_1";
    result.walk = {read0, read1};
    result.reads = {"BL=0 BLB=1", "BL=1 BLB=0"};
    result.read_weights = {41, 40};
    return result;
}

Setup test_setup(const CornerFile &corners) {
    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.kit = corners.kit;
    setup.reltol = corners.reltol;
    return setup;
}

}  // namespace

// WALKS AND VECTORS

TEST_CASE("the Gray walk over three inputs", "[stress]") {
    auto walk = gray_walk(3);
    REQUIRE(walk.size() == 8);
    CHECK(std::set<unsigned>(walk.begin(), walk.end()).size() == 8);
    for (size_t k = 0; k < walk.size(); ++k) {
        INFO("step " << k);
        CHECK(walk[k] < 8);
        CHECK(bits_apart(walk[k], walk[(k + 1) % walk.size()]) == 1);
    }
}

TEST_CASE("a walk over no input throws", "[stress]") {
    CHECK_THROWS_MATCHES(gray_walk(0), std::invalid_argument, MessageMatches(ContainsSubstring("a walk needs 1 to 16 inputs")));
}

TEST_CASE("a walk takes 1 to 16 inputs", "[stress]") {
    SECTION("one input") {
        CHECK(gray_walk(1) == std::vector<unsigned>{0, 1});
    }
    SECTION("16 inputs") {
        auto walk = gray_walk(16);
        REQUIRE(walk.size() == 65536);
        CHECK(std::set<unsigned>(walk.begin(), walk.end()).size() == 65536);
        CHECK(*std::max_element(walk.begin(), walk.end()) == 65535u);
        size_t single_steps = 0;
        for (size_t k = 0; k < walk.size(); ++k)
            single_steps += bits_apart(walk[k], walk[(k + 1) % walk.size()]) == 1;
        CHECK(single_steps == 65536);
    }
    SECTION("17 inputs") {
        REQUIRE_THROWS_MATCHES(gray_walk(17), std::invalid_argument, MessageMatches(ContainsSubstring("1 to 16 inputs")));
    }
    SECTION("no input") {
        REQUIRE_THROWS_MATCHES(gray_walk(0), std::invalid_argument, MessageMatches(ContainsSubstring("1 to 16 inputs")));
    }
}

TEST_CASE("idle vectors", "[stress]") {
    std::vector<std::string> inputs{"S0", "S1", "S2"};

    CHECK(idle_vector(inputs, "S0=1 S2=1", "idle") == 0b101u);
    CHECK(idle_vector(inputs, "S1=0", "idle") == 0u);
    CHECK(idle_vector(inputs, "", "idle") == 0u);

    CHECK_THROWS_MATCHES(idle_vector(inputs, "S0=1 S7=1", "idle"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("idle: idle vector names S7, which is not an input")));
    CHECK_THROWS_MATCHES(idle_vector(inputs, "S0=2", "idle"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("idle: idle level of S0 is '2'")));
    CHECK_THROWS_MATCHES(idle_vector(inputs, "S0=1 S2", "idle"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("idle: idle vector item 'S2' is not PIN=0 or PIN=1")));
    CHECK_THROWS_MATCHES(idle_vector(inputs, "S0=1 S0=0", "idle"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("idle: idle vector names S0 twice")));
}

TEST_CASE("every input must toggle", "[stress]") {
    std::vector<std::string> inputs{"A", "B"};

    CHECK_THROWS_MATCHES(check_toggles(rail_drive(inputs, 1.8), {0b00, 0b01, 0b00, 0b01}, "test_nand2_1"),
                         std::invalid_argument, MessageMatches(ContainsSubstring("test_nand2_1: input B never toggles")));
    CHECK_NOTHROW(check_toggles(rail_drive(inputs, 1.8), {0b00, 0b01, 0b11, 0b10}, "test_nand2_1"));
}

TEST_CASE("a bitline that moves by 0.1 V toggles; an enable that never rises does not", "[stress]") {
    auto drive = read_drive(1.62);
    CHECK_THAT(drive.middle(0), WithinAbs(1.57, 1e-12));
    CHECK_THAT(drive.middle(2), WithinAbs(0.81, 1e-12));

    CHECK_NOTHROW(check_toggles(drive, {idle_bitlines, read0, read1, idle_bitlines}, "test_salatch_1"));
    CHECK_THROWS_MATCHES(check_toggles(drive, {idle_bitlines, read0 & ~enable_bit, read1 & ~enable_bit}, "test_salatch_1"),
                         std::invalid_argument, MessageMatches(ContainsSubstring("test_salatch_1: input SAE never toggles")));
    // R0 alone never lowers BLB
    CHECK_THROWS_MATCHES(check_toggles(drive, {idle_bitlines, read0, idle_bitlines}, "test_salatch_1"),
                         std::invalid_argument, MessageMatches(ContainsSubstring("test_salatch_1: input BLB never toggles")));
}

// SEQUENCES

TEST_CASE("one-cycle runs start from the end of the walk and close idle", "[stress]") {
    auto walk = gray_walk(2);
    auto cycles = one_cycle_sequence(walk, 0b10);

    REQUIRE(cycles.size() == walk.size() + 3);
    CHECK(cycles.front() == walk.back());
    CHECK(std::equal(walk.begin(), walk.end(), cycles.begin() + 1));
    CHECK(cycles[cycles.size() - 2] == 0b10u);
    CHECK(cycles.back() == 0b10u);
}

TEST_CASE("the worst workload on a two-vector walk", "[stress]") {
    auto walk = gray_walk(1);
    unsigned idle = 0;
    Workload worst{"worst", 81, 19};
    auto cycles = long_sequence(walk, idle, worst);

    // Two periods close the walk, as 81 is odd
    REQUIRE(cycles.size() == 200);
    std::vector<unsigned> active(cycles.begin(), cycles.begin() + 81);
    active.insert(active.end(), cycles.begin() + 100, cycles.begin() + 181);
    CHECK(std::count(active.begin(), active.end(), walk[0]) == 81);
    CHECK(std::count(active.begin(), active.end(), walk[1]) == 81);
    CHECK(std::all_of(cycles.begin() + 81, cycles.begin() + 100, [&](unsigned v) { return v == idle; }));
    CHECK(std::all_of(cycles.begin() + 181, cycles.end(), [&](unsigned v) { return v == idle; }));
}

TEST_CASE("a period of reads restarts with R0", "[stress]") {
    CHECK(read_weights(2, {"best", 2, 198}) == std::vector<int>{1, 1});
    CHECK(read_weights(2, {"mid", 2, 6}) == std::vector<int>{1, 1});
    CHECK(read_weights(2, {"worst", 81, 19}) == std::vector<int>{41, 40});
    CHECK_THROWS_MATCHES(read_weights(0, {"worst", 81, 19}), std::invalid_argument,
                         MessageMatches(ContainsSubstring("a read cell needs a read")));

    auto cycles = read_period({read0, read1}, idle_bitlines, {"worst", 81, 19});
    REQUIRE(cycles.size() == 100);
    CHECK(cycles[0] == read0);
    CHECK(cycles[1] == read1);
    CHECK(cycles[80] == read0);
    CHECK(std::count(cycles.begin(), cycles.end(), read0) == 41);
    CHECK(std::count(cycles.begin(), cycles.end(), read1) == 40);
    CHECK(std::all_of(cycles.begin() + 81, cycles.end(), [](unsigned v) { return v == idle_bitlines; }));
}

// WAVES

TEST_CASE("the waves of a read cycle", "[stress]") {
    auto drive = read_drive(1.62);
    std::vector<unsigned> cycles{idle_bitlines, read0, idle_bitlines};
    auto check_wave = [](const std::vector<std::pair<double, double>> &wave,
                         const std::vector<std::pair<double, double>> &expected) {
        REQUIRE(wave.size() == expected.size());
        for (size_t n = 0; n < wave.size(); ++n) {
            INFO("point " << n);
            CHECK_THAT(wave[n].first, WithinAbs(expected[n].first, 1e-15));
            CHECK_THAT(wave[n].second, WithinAbs(expected[n].second, 1e-12));
        }
    };

    // SAE high from 2.6 ns to 7.4 ns of the read, 48 % of the cycle between the middles of its edges
    check_wave(input_wave(drive, 2, cycles, 10e-9, 0.1e-9),
               {{0, 0}, {12.6e-9, 0}, {12.7e-9, 1.62}, {17.4e-9, 1.62}, {17.5e-9, 0}});
    // BL 100 mV low in R0, from the cycle's start
    check_wave(input_wave(drive, 0, cycles, 10e-9, 0.1e-9),
               {{0, 1.62}, {10e-9, 1.62}, {10.1e-9, 1.52}, {20e-9, 1.52}, {20.1e-9, 1.62}});
    check_wave(input_wave(drive, 1, cycles, 10e-9, 0.1e-9), {{0, 1.62}});

    // A share that leaves no room for the enable's edges
    drive.enable_share = 0.99;
    CHECK_THROWS_MATCHES(input_wave(drive, 2, cycles, 10e-9, 0.1e-9), std::invalid_argument,
                         MessageMatches(ContainsSubstring("an enable share of 0.99 leaves no room for the edges of SAE")));
}

TEST_CASE("a read deck measures each toggle at the middle of the input's levels", "[stress]") {
    Subckt amplifier = find_subckt(cases + "salatch_small.spice", "test_salatch_1");
    auto corners = read_corners(cases + "corners_small.toml");
    auto workloads = read_workloads(cases + "workloads_read.toml");
    auto &corner = corners.corner("age10y_mid_348K_1v80");
    auto drive = stress_drive(sense_amplifier(), workloads, {"BL", "BLB", "SAE"}, corner.vdd);
    auto cycles = one_cycle_sequence({read0, read1}, idle_bitlines);
    std::string deck = stress_deck_text(test_setup(corners), corner, workloads, amplifier, drive, {{"", cycles}},
                                        {{{1, 2}, {2, 3}, {3, 4}, {4, 5}}}, false);

    CHECK_THAT(deck, ContainsSubstring("when v(bl)=1.75 cross=1"));
    CHECK_THAT(deck, ContainsSubstring("when v(blb)=1.75 cross=1"));
    CHECK_THAT(deck, ContainsSubstring("when v(sae)=0.9 cross=1"));
    // R1, R0, R1, then two idle cycles
    CHECK_THAT(deck, ContainsSubstring("Vsae sae 0 pwl(0 0 2.6e-09 0 2.7e-09 1.8 7.4e-09 1.8 7.5e-09 0 "
                                       "1.26e-08 0 1.27e-08 1.8 1.74e-08 1.8 1.75e-08 0 "
                                       "2.26e-08 0 2.27e-08 1.8 2.74e-08 1.8 2.75e-08 0)"));
    CHECK_THAT(deck, ContainsSubstring("Vbl bl 0 pwl(0 1.8 1e-08 1.8 1.01e-08 1.7 2e-08 1.7 2.01e-08 1.8)"));
}

TEST_CASE("a read table must name the cell's inputs", "[stress]") {
    auto corners = read_corners(cases + "corners_small.toml");
    auto &corner = corners.corner("age10y_mid_348K_1v80");
    Subckt amplifier = find_subckt(cases + "salatch_small.spice", "test_salatch_1");
    std::vector<std::string> inputs{"BL", "BLB", "SAE"};
    auto workloads = read_workloads(cases + "workloads_read.toml");
    workloads.workloads.push_back({"mid", 2, 6});
    // Each throws before ngspice runs, so no folder is written
    auto stress = [&] { return extract_stress(test_setup(corners), corner, workloads, sense_amplifier(), amplifier, inputs,
                                              "/nonexistent/justa_stress"); };

    SECTION("an enable that is not an input") {
        workloads.reads["test_salatch_1"].enable = "EN";
        CHECK_THROWS_MATCHES(stress(), std::invalid_argument,
                             MessageMatches(ContainsSubstring("read cycles of test_salatch_1: enable EN is not an input")));
    }
    SECTION("a read that names a pin that is not an input") {
        workloads.reads["test_salatch_1"].cycles[1] = "BL=1 WL=0";
        CHECK_THROWS_MATCHES(stress(), std::invalid_argument,
                             MessageMatches(ContainsSubstring("read 'BL=1 WL=0' of test_salatch_1: idle vector names WL, "
                                                              "which is not an input")));
    }
    SECTION("an idle vector with the enable high") {
        workloads.idle_vectors["test_salatch_1"] = "BL=1 BLB=1 SAE=1";
        CHECK_THROWS_MATCHES(stress(), std::invalid_argument,
                             MessageMatches(ContainsSubstring("idle vector of test_salatch_1 holds the enable SAE high")));
    }
    SECTION("no read table for a cell that allows only some vectors") {
        workloads.reads.clear();
        CellSource source = sense_amplifier();
        source.legal = "BL ^ BLB";
        CHECK_THROWS_MATCHES(stress_drive(source, workloads, inputs, 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_salatch_1 allows only the input vectors of BL ^ BLB") &&
                                            ContainsSubstring("give it read cycles under [read]")));
        source.legal.clear();
        CHECK_FALSE(stress_drive(source, workloads, inputs, 1.8).reads());
    }
    SECTION("levels of a pin that is not an input") {
        CellSource source = sense_amplifier();
        source.levels["WL"] = {"0", "vdd"};
        CHECK_THROWS_MATCHES(stress_drive(source, workloads, inputs, 1.8), std::invalid_argument,
                             MessageMatches(ContainsSubstring("levels of test_salatch_1 name WL, which is not an input")));
    }
}

// DUTY

TEST_CASE("weighted duty", "[stress]") {
    CHECK_THAT(weighted_duty({0.2, 0.4}, 0.9, 0.25), WithinAbs(0.25 * 0.3 + 0.75 * 0.9, 1e-12));
    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.4}, 0.9, -0.01), std::invalid_argument,
                         MessageMatches(ContainsSubstring("stress fraction outside 0 to 1")));
    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.4}, 0.9, 1.01), std::invalid_argument,
                         MessageMatches(ContainsSubstring("stress fraction outside 0 to 1")));
    CHECK_THROWS_MATCHES(weighted_duty({}, 0.9, 0.25), std::invalid_argument,
                         MessageMatches(ContainsSubstring("no active cycle to weigh")));
}

TEST_CASE("weighted duty of unequal reads, in both orders", "[stress]") {
    // worst: R0 41 times and R1 40 times in 81 active cycles of 100
    double r0_low = 0.81 * (41 * 0.2 + 40 * 0.8) / 81 + 0.19 * 0.5;
    double r0_high = 0.81 * (41 * 0.8 + 40 * 0.2) / 81 + 0.19 * 0.5;
    CHECK_THAT(weighted_duty({0.2, 0.8}, {41, 40}, 0.5, 0.81), WithinAbs(r0_low, 1e-12));
    CHECK_THAT(weighted_duty({0.8, 0.2}, {41, 40}, 0.5, 0.81), WithinAbs(r0_high, 1e-12));
    CHECK(r0_high - r0_low > 0.005);
    CHECK_THAT(weighted_duty({0.2, 0.8}, {1, 1}, 0.5, 0.25), WithinAbs(weighted_duty({0.2, 0.8}, 0.5, 0.25), 1e-15));

    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.8}, {41}, 0.5, 0.81), std::invalid_argument,
                         MessageMatches(ContainsSubstring("1 weights for 2 active duties")));
    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.8}, {0, 0}, 0.5, 0.81), std::invalid_argument,
                         MessageMatches(ContainsSubstring("every weight is zero")));
    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.8}, {41, -1}, 0.5, 0.81), std::invalid_argument,
                         MessageMatches(ContainsSubstring("a negative weight")));
    CHECK_THROWS_MATCHES(weighted_duty({0.2, 0.8}, {41, 40}, 0.5, 1.01), std::invalid_argument,
                         MessageMatches(ContainsSubstring("stress fraction outside 0 to 1")));
}

TEST_CASE("a device's duty under each workload: reads by their counts, a walk alike", "[stress]") {
    StressResult reads = two_reads();
    DeviceStress device{"XMpass", Carrier::pfet, {0.2, 0.8}, 0.5};
    CHECK_THAT(workload_duty(reads, device, {"worst", 81, 19}), WithinAbs(0.81 * 40.2 / 81 + 0.19 * 0.5, 1e-12));
    CHECK_THAT(workload_duty(reads, device, {"mid", 2, 6}), WithinAbs(0.5, 1e-12));
    CHECK_THAT(workload_duty(two_devices(), device, {"worst", 81, 19}), WithinAbs(0.81 * 0.5 + 0.19 * 0.5, 1e-12));
}

// JSON

TEST_CASE("stress results survive JSON", "[stress]") {
    auto back = stress_from(to_json(two_devices()), "stress.json");
    CHECK(back.corner == "age1e8_worst_398K_1v62");
    CHECK(back.walk == std::vector<unsigned>{0, 1});
    REQUIRE(back.devices.size() == 2);
    CHECK(back.devices[0].carrier == Carrier::pfet);
    CHECK(back.devices[1].carrier == Carrier::nfet);
    CHECK(back.devices[1].duty == 0.405);
}

TEST_CASE("a read cell's weights survive JSON; a logic cell's JSON has none", "[stress]") {
    auto json = to_json(two_reads());
    auto back = stress_from(json, "stress.json");
    CHECK(back.reads == std::vector<std::string>{"BL=0 BLB=1", "BL=1 BLB=0"});
    CHECK(back.read_weights == std::vector<int>{41, 40});
    CHECK_FALSE(to_json(two_devices()).contains("read_weights"));
    CHECK(stress_from(to_json(two_devices()), "stress.json").reads.empty());

    json["read_weights"] = {41};
    CHECK_THROWS_MATCHES(stress_from(json, "stress.json"), InputError,
                         MessageMatches(ContainsSubstring("stress.json: reads, read_weights and walk differ in length")));
    json.erase("reads");
    CHECK_THROWS_MATCHES(stress_from(json, "stress.json"), InputError,
                         MessageMatches(ContainsSubstring("stress.json: ") && ContainsSubstring("key 'reads' not found")));
}

TEST_CASE("garbled stress JSON throws", "[stress]") {
    auto json = to_json(two_devices());
    std::string expected;

    SECTION("missing key") {
        json.erase("walk");
        expected = "key 'walk' not found";
    }
    SECTION("duty past 1") {
        json["devices"][0]["duty"] = 1.5;
        expected = "duty of XP0 is outside 0 to 1";
    }
    SECTION("unknown carrier") {
        json["devices"][1]["carrier"] = "xfet";
        expected = "carrier 'xfet'";
    }

    CHECK_THROWS_MATCHES(stress_from(json, "stress.json"), InputError,
                         MessageMatches(ContainsSubstring("stress.json: ") && ContainsSubstring(expected)));
}

// LONG-RUN DECK

TEST_CASE("a long-run deck of two copies names every node its devices use", "[stress]") {
    Subckt buffer = find_subckt(cases + "inverter_and_buffer.spice", "test_buf_1");
    auto corners = read_corners(cases + "corners_small.toml");
    auto workloads = read_workloads(cases + "workloads_small.toml");
    Setup setup = test_setup(corners);
    auto &corner = corners.corner("age10y_mid_348K_1v80");

    auto walk = gray_walk(1);
    std::vector<StressCopy> copies;
    std::vector<std::vector<std::pair<size_t, size_t>>> windows;
    for (auto &workload : workloads.workloads) {
        copies.push_back({workload.name, long_sequence(walk, 0, workload)});
        windows.push_back({{0, copies.back().cycles.size()}});
    }
    std::string deck = stress_deck_text(setup, corner, workloads, buffer, rail_drive({"A"}, corner.vdd), copies, windows, true);

    // Nodes on device lines, and nodes that the stress sources read
    std::set<std::string> device_nodes, read_nodes;
    for (auto &line : split_lines(deck)) {
        auto words = split_words(line);
        if (words.size() >= 5 && (words[0][0] == 'x' || words[0][0] == 'X'))
            device_nodes.insert(words.begin() + 1, words.begin() + 5);
        if (!words.empty() && lower(words[0]).rfind("v", 0) == 0 && words.size() >= 2)
            device_nodes.insert(words[1]);
    }
    static const std::regex node(R"(v\(([^)]+)\))");
    for (auto &line : split_lines(deck))
        if (starts_with(line, "Bst_"))
            for (auto it = std::sregex_iterator(line.begin(), line.end(), node); it != std::sregex_iterator(); ++it)
                read_nodes.insert((*it)[1].str());

    CHECK(read_nodes.count("mid_a_27_47_h"));
    CHECK(read_nodes.count("worst_a_27_47_h"));
    CHECK(read_nodes.count("worst_x"));
    for (auto &name : read_nodes) {
        INFO("node " << name);
        CHECK(device_nodes.count(name));
    }
    CHECK(deck.find("xp1_mid ") != std::string::npos);
    CHECK(deck.find("xp1_worst ") != std::string::npos);
    CHECK(deck.find("st_xn0_mid") != std::string::npos);
}
