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
    CHECK_THROWS_AS(gray_walk(0), std::invalid_argument);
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

    CHECK_THROWS_AS(idle_vector(inputs, "S0=1 S7=1", "idle"), std::invalid_argument);
    CHECK_THROWS_AS(idle_vector(inputs, "S0=2", "idle"), std::invalid_argument);
    CHECK_THROWS_AS(idle_vector(inputs, "S0=1 S2", "idle"), std::invalid_argument);
    CHECK_THROWS_AS(idle_vector(inputs, "S0=1 S0=0", "idle"), std::invalid_argument);
}

TEST_CASE("every input must toggle", "[stress]") {
    std::vector<std::string> inputs{"A", "B"};

    CHECK_THROWS_MATCHES(check_toggles(inputs, {0b00, 0b01, 0b00, 0b01}, "test_nand2_1"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("input B")));
    CHECK_NOTHROW(check_toggles(inputs, {0b00, 0b01, 0b11, 0b10}, "test_nand2_1"));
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

// DUTY

TEST_CASE("weighted duty", "[stress]") {
    CHECK_THAT(weighted_duty({0.2, 0.4}, 0.9, 0.25), WithinAbs(0.25 * 0.3 + 0.75 * 0.9, 1e-12));
    CHECK_THROWS_AS(weighted_duty({0.2, 0.4}, 0.9, -0.01), std::invalid_argument);
    CHECK_THROWS_AS(weighted_duty({0.2, 0.4}, 0.9, 1.01), std::invalid_argument);
    CHECK_THROWS_AS(weighted_duty({}, 0.9, 0.25), std::invalid_argument);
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

TEST_CASE("garbled stress JSON throws", "[stress]") {
    auto json = to_json(two_devices());

    SECTION("missing key") {
        json.erase("walk");
    }
    SECTION("duty past 1") {
        json["devices"][0]["duty"] = 1.5;
    }
    SECTION("unknown carrier") {
        json["devices"][1]["carrier"] = "xfet";
    }

    CHECK_THROWS_MATCHES(stress_from(json, "stress.json"), InputError, MessageMatches(ContainsSubstring("stress.json")));
}

// LONG-RUN DECK

TEST_CASE("a long-run deck of two copies names every node its devices use", "[stress]") {
    const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";
    Subckt buffer = find_subckt(cases + "inverter_and_buffer.spice", "test_buf_1");
    auto corners = read_corners(cases + "corners_small.toml");
    auto workloads = read_workloads(cases + "workloads_small.toml");
    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.kit = corners.kit;
    setup.reltol = corners.reltol;

    auto walk = gray_walk(1);
    std::vector<StressCopy> copies;
    std::vector<std::vector<std::pair<size_t, size_t>>> windows;
    for (auto &workload : workloads.workloads) {
        copies.push_back({workload.name, long_sequence(walk, 0, workload)});
        windows.push_back({{0, copies.back().cycles.size()}});
    }
    std::string deck = stress_deck_text(setup, corners.corner("age10y_mid_348K_1v80"), workloads, buffer, {"A"}, copies,
                                        windows, true);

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
