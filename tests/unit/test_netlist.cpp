#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/netlist.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <map>
#include <stdexcept>
#include <string>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

struct GateSource {
    std::string pin;
    double volts = 0;
};

// "V<gate> <gate> <pin> <value>" lines, keyed by the device whose gate they drive
std::map<std::string, GateSource> gate_sources(const std::string &text) {
    std::map<std::string, std::string> gate_of;
    std::map<std::string, GateSource> by_node;
    for (auto &line : split_lines(text)) {
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (words[0][0] == 'X' && words.size() >= 6)
            gate_of[words[0]] = words[2];
        if (words[0][0] == 'V') {
            REQUIRE(words.size() == 4);
            CHECK(words[0] == "V" + words[1]);
            double volts = 0;
            REQUIRE(parse_number(words[3], volts));
            by_node[words[1]] = {words[2], volts};
        }
    }
    std::map<std::string, GateSource> sources;
    for (auto &[device, gate] : gate_of) {
        REQUIRE(by_node.count(gate));
        sources[device] = by_node[gate];
    }
    return sources;
}

std::string second_line(const std::string &text) { return split_lines(text).at(1); }

}  // namespace

// READING

TEST_CASE("a hand-made cell is read with its ports in order", "[netlist]") {
    auto cell = find_subckt(cases + "inverter_and_buffer.spice", "test_inv_1");

    CHECK(cell.name == "test_inv_1");
    CHECK(cell.ports == std::vector<std::string>{"Y", "A", "VPWR", "VGND", "VNB", "VPB"});
    REQUIRE(cell.devices.size() == 2);

    auto &pfet = cell.devices[0];
    CHECK(pfet.name == "XP0");
    CHECK(pfet.carrier == Carrier::pfet);
    CHECK(pfet.drain == "Y");
    CHECK(pfet.gate == "A");
    CHECK(pfet.source == "VPWR");
    CHECK(pfet.bulk == "VPB");
    CHECK(pfet.model == "sky130_fd_pr__pfet_01v8");

    auto &nfet = cell.devices[1];
    CHECK(nfet.name == "XN0");
    CHECK(nfet.carrier == Carrier::nfet);
    CHECK(nfet.source == "VGND");
    CHECK(nfet.parameters == "w=0.65 l=0.15");
    CHECK(nfet.line == 5);
}

TEST_CASE("every cell of a netlist is read, keyed by lower-case name", "[netlist]") {
    auto cells = read_netlist(cases + "inverter_and_buffer.spice");
    REQUIRE(cells.size() == 2);
    CHECK(cells.at("test_buf_1").devices.size() == 4);
    CHECK(cells.at("test_buf_1").ports.back() == "X");
}

TEST_CASE("a missing cell names the file", "[netlist]") {
    std::string path = cases + "inverter_and_buffer.spice";
    CHECK_THROWS_MATCHES(find_subckt(path, "test_nand2_1"), InputError,
                         MessageMatches(ContainsSubstring(path + ": has no .subckt test_nand2_1")));
}

TEST_CASE("garbled netlists name the file and the line", "[netlist]") {
    const std::string path = "garbled.spice";
    std::string text, expected;
    int line = 0;

    const std::string clean = ".subckt good Y A VGND VNB VPB VPWR\n"
                              "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                              ".ends\n";
    CHECK(read_netlist_text(clean, path, "").count("good") == 1);

    SECTION(".subckt without .ends") {
        text = "* no end\n"
               ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
        line = 2;
        expected = ".subckt bad has no .ends";
    }
    SECTION(".ends without .subckt") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
               ".ends\n"
               "\n"
               ".ends\n";
        line = 5;
        expected = ".ends without .subckt";
    }
    SECTION("too few nodes") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
               "XN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
               ".ends\n";
        line = 3;
        expected = "XN0 needs drain, gate, source, bulk and a model";
    }
    SECTION("a model that is not a sky130_fd_pr FET") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XN0 Y A VGND VNB nokit__nfet_01v8 w=0.65 l=0.15\n"
               ".ends\n";
        line = 2;
        expected = "XN0 is not a sky130_fd_pr FET (nokit__nfet_01v8)";
    }
    SECTION("no w=") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "* pull-down\n"
               "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n"
               ".ends\n";
        line = 3;
        expected = "XN0 has no w=";
    }
    SECTION("no l=") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n"
               ".ends\n";
        line = 2;
        expected = "XN0 has no l=";
    }
    SECTION("a resistor inside the cell") {
        text = ".subckt bad Y A VGND VNB VPB VPWR\n"
               "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
               "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
               "R0 Y VGND 1k\n"
               ".ends\n";
        line = 4;
        expected = "only FET instances are read inside a cell: R0";
    }

    std::string place = path + ":" + std::to_string(line) + ": ";
    CHECK_THROWS_MATCHES(read_netlist_text(text, path, ""), InputError, MessageMatches(ContainsSubstring(place + expected)));
}

TEST_CASE("ports of a netlist that holds gate sources", "[netlist]") {
    std::string path = cases + "inverter_aged.spice";
    CHECK(subckt_ports(path, "test_inv_1") == std::vector<std::string>{"Y", "A", "VPWR", "VGND", "VNB", "VPB"});
    CHECK_THROWS_MATCHES(subckt_ports(path, "test_buf_1"), InputError,
                         MessageMatches(ContainsSubstring(path + ": has no .subckt test_buf_1")));
}

TEST_CASE("kit node names are made legal", "[netlist]") {
    CHECK(plain_node("a_27_47#") == "a_27_47_h");
    CHECK(plain_node("Y") == "Y");
}

// INSTANCE NODES

TEST_CASE("a plain port list gives its nodes, supplies on the rails", "[netlist]") {
    CHECK(instance_nodes({"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}, "sky130_fd_sc_hd__nand2_1") ==
          std::vector<std::string>{"a", "b", "0", "0", "vpwr", "vpwr", "y"});
    CHECK(instance_nodes({"Y", "A", "vpwr", "vgnd", "vnb", "vpb"}, "test_inv_1") ==
          std::vector<std::string>{"y", "a", "vpwr", "0", "0", "vpwr"});
    CHECK(instance_nodes({"S0", "WL"}, "justa_sc__addrsel5_1") == std::vector<std::string>{"s0", "wl"});
    CHECK(instance_nodes({}, "empty").empty());
}

TEST_CASE("a supply port the decks do not drive is refused", "[netlist]") {
    struct Refused {
        std::string cell, supply;
        std::vector<std::string> ports;
    };
    Refused cells[] = {
        {"sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1", "VPWRIN", {"A", "VGND", "VPB", "VPWRIN", "VPWR", "X"}},
        {"sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "KAPWR", {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}},
        {"test_inv_1", "VSS", {"A", "VSS", "VPWR", "Y"}}};
    for (auto &[cell, supply, ports] : cells) {
        DYNAMIC_SECTION(cell << " " << supply) {
            REQUIRE_THROWS_MATCHES(instance_nodes(ports, cell), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(cell + " has supply port " + supply)));
        }
    }
}

TEST_CASE("a LOWLVPWR supply port is refused", "[netlist]") {
    std::vector<std::string> ports{"A", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "X"};
    REQUIRE_THROWS_MATCHES(instance_nodes(ports, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"), std::invalid_argument,
                           MessageMatches(ContainsSubstring("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 has supply port LOWLVPWR, "
                                                            "which the decks do not drive")));
}

// AGED NETLISTS

TEST_CASE("gate sources raise the threshold of both carriers", "[netlist]") {
    auto cell = find_subckt(cases + "inverter_and_buffer.spice", "test_inv_1");
    std::string text = write_aged(cell, {{"XP0", 0.0315}, {"XN0", 0.0158}}, "test_inv_1 aged");

    CHECK(second_line(text) == ".subckt test_inv_1 Y A VPWR VGND VNB VPB");
    auto sources = gate_sources(text);
    REQUIRE(sources.size() == 2);
    CHECK(sources["XP0"].pin == "A");
    CHECK(sources["XP0"].volts == 0.0315);
    CHECK(sources["XN0"].pin == "A");
    CHECK(sources["XN0"].volts == -0.0158);
}

TEST_CASE("gate sources on kit node names", "[netlist]") {
    auto cell = find_subckt(cases + "inverter_and_buffer.spice", "test_buf_1");
    std::string text = write_aged(cell, {{"XP0", 0.01}, {"XN0", 0.02}, {"XP1", 0.03}, {"XN1", 0.04}}, "test_buf_1 aged");

    CHECK(second_line(text) == ".subckt test_buf_1 A VGND VNB VPB VPWR X");
    CHECK(text.find('#') == std::string::npos);
    auto sources = gate_sources(text);
    CHECK(sources["XP1"].pin == "a_27_47_h");
    CHECK(sources["XP1"].volts == 0.03);
    CHECK(sources["XN1"].pin == "a_27_47_h");
    CHECK(sources["XN1"].volts == -0.04);
}

TEST_CASE("age zero writes 0 V on every source", "[netlist]") {
    auto cell = find_subckt(cases + "inverter_and_buffer.spice", "test_buf_1");
    std::string text = write_aged(cell, {{"XP0", 0.0}, {"XN0", 0.0}, {"XP1", 0.0}, {"XN1", 0.0}}, "test_buf_1 fresh");
    auto sources = gate_sources(text);
    REQUIRE(sources.size() == 4);
    for (auto &[device, source] : sources) {
        INFO(device);
        CHECK(source.volts == 0.0);
    }
}

TEST_CASE("shifts that do not fit the cell throw", "[netlist]") {
    auto cell = find_subckt(cases + "inverter_and_buffer.spice", "test_inv_1");

    SECTION("a device without a shift") {
        CHECK_THROWS_MATCHES(write_aged(cell, {{"XP0", 0.03}}, "aged"), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no threshold shift for test_inv_1 XN0")));
    }
    SECTION("a shift for a device the cell lacks") {
        CHECK_THROWS_MATCHES(write_aged(cell, {{"XP0", 0.03}, {"XN0", 0.01}, {"XN9", 0.01}}, "aged"), std::invalid_argument,
                             MessageMatches(ContainsSubstring("threshold shift for XN9, which test_inv_1 does not have")));
    }
    SECTION("a negative shift") {
        CHECK_THROWS_MATCHES(write_aged(cell, {{"XP0", -0.001}, {"XN0", 0.01}}, "aged"), std::invalid_argument,
                             MessageMatches(ContainsSubstring("negative threshold shift for test_inv_1 XP0")));
    }
}
