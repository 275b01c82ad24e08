#include "common/config.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "spice/ngspice.h"
#include "verify/paths.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

const std::string source = JUSTA_SOURCE_DIR;
const std::string cases = source + "/tests/cases/";

// Own cells from their skeletons with the levels and legal vectors of cells.toml. Kit cells have only their pins'
// directions: no path here starts at a kit clock pin or holds a kit pin off the rails.
const std::map<std::string, CellInfo> &known_cells() {
    static const std::map<std::string, CellInfo> cells = [] {
        std::map<std::string, CellInfo> made;
        for (auto &entry : read_cells(source + "/cells/cells.toml").cells) {
            CellInfo cell;
            cell.name = entry.name;
            if (!entry.from_kit()) {
                std::string definition = source + "/" + entry.definition;
                cell = read_cell(read_liberty(definition), entry.name, definition);
                cell.levels = entry.levels;
                cell.legal = entry.legal;
            }
            made[entry.name] = cell;
        }
        std::map<std::string, std::pair<std::vector<std::string>, std::vector<std::string>>> pins = {
            {"sky130_fd_sc_hd__clkinv_8", {{"A"}, {"Y"}}},     {"sky130_fd_sc_hd__buf_1", {{"A"}, {"X"}}},
            {"sky130_fd_sc_hd__nand2_1", {{"A", "B"}, {"Y"}}}, {"sky130_fd_sc_hd__inv_1", {{"A"}, {"Y"}}},
            {"sky130_fd_sc_hd__inv_2", {{"A"}, {"Y"}}},        {"sky130_fd_sc_hd__nor2_1", {{"A", "B"}, {"Y"}}},
            {"sky130_fd_sc_hd__fa_1", {{"A", "B", "CIN"}, {"COUT", "SUM"}}}};
        for (auto &[name, directions] : pins) {
            made[name].name = name;
            for (auto &pin : directions.first)
                made[name].pins.push_back({pin, "input"});
            for (auto &pin : directions.second)
                made[name].pins.push_back({pin, "output"});
        }
        return made;
    }();
    return cells;
}

std::vector<PathSpec> paths_of(const std::string &file) { return read_paths(file, known_cells()); }

const PathSpec &committed(const std::string &name) {
    static const std::vector<PathSpec> specs = paths_of(source + "/sta/paths.toml");
    auto found = std::find_if(specs.begin(), specs.end(), [&](const PathSpec &spec) { return spec.name == name; });
    REQUIRE(found != specs.end());
    return *found;
}

const PathSpec &committed_path() { return committed("addrsel5_clkinv8_clkinv8"); }

const PathSpec &sense_path() { return committed("salatch_clkinv8_nand2"); }

Setup deck_setup() {
    Setup setup;
    setup.root = source;
    setup.kit.models = "/pdk/sky130.lib.spice";
    setup.kit.section = "tt";
    setup.reltol = 1e-4;
    setup.thresholds.slew_derate = 0.5;
    return setup;
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

PathDelays sta_log(const std::string &text) { return sta_delays_of(text, committed_path(), "path.sta.log"); }

PathDelays spice_log(const std::string &text) { return spice_delays_of(records_of(text), committed_path(), 1.62, "path.sp"); }

PathDelays sense_spice_log(const std::string &text) { return spice_delays_of(records_of(text), sense_path(), 1.8, "path.sp"); }

PathDelays arrivals(double wordline_ns, double out_ns) { return {out_ns, out_ns, {{"wordline", wordline_ns, 0}, {"OUT", out_ns, 0}}}; }

}  // namespace

// DECK

TEST_CASE("path deck runs each edge from its own operating point", "[paths]") {
    Setup setup = deck_setup();
    Corner corner{"age1e8_worst_398K_1v62", "1e8 s", 1e8, "worst", 398, 1.62};
    std::map<std::string, std::string> netlists = {{"justa_sc__addrsel5_1", "addrsel5.sp"},
                                                   {"sky130_fd_sc_hd__clkinv_8", "clkinv_8.sp"}};
    std::map<std::string, std::vector<std::string>> ports = {
        {"justa_sc__addrsel5_1", {"S0", "S1", "S2", "S3", "S4", "VGND", "VNB", "VPB", "VPWR", "WL"}},
        {"sky130_fd_sc_hd__clkinv_8", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
    std::string deck = path_deck_text(setup, corner, committed_path(), netlists, ports);

    int transients = 0;
    std::string start;
    for (auto &line : split_lines(deck)) {
        std::string text = trim(line);
        transients += starts_with(text, "tran ");
        if (starts_with(text, "Vfrom "))
            start = text;
    }
    CHECK(transients == 1);
    CHECK_THAT(deck, ContainsSubstring("foreach rising 1 0") && ContainsSubstring("alterparam rising=$rising") &&
                         ContainsSubstring("destroy all") && !ContainsSubstring("uic"));
    CHECK(start == "Vfrom s0 0 pwl(0 'before' 1e-10 'before' '1e-10+5e-10' 'after')");
    CHECK_THAT(deck, ContainsSubstring("justa stage $rising wordline") && ContainsSubstring("justa stage $rising middle") &&
                         ContainsSubstring("justa stage $rising out") && ContainsSubstring("justa path $rising"));
    CHECK_THAT(deck, ContainsSubstring("justa level $rising wordline $&first0 $&last0") &&
                         ContainsSubstring("justa level $rising out $&first2 $&last2"));
}

TEST_CASE("a load inside the path is a capacitor on its net", "[paths]") {
    Setup setup = deck_setup();
    Corner corner{"age0_298K_1v80", "0", 0, "", 298, 1.8};
    auto spec = paths_of(cases + "paths_small.toml").at(0);
    std::map<std::string, std::string> netlists = {{"sky130_fd_sc_hd__nand2_1", "nand2_1.sp"},
                                                   {"sky130_fd_sc_hd__inv_1", "inv_1.sp"}};
    std::map<std::string, std::vector<std::string>> ports = {{"sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
                                                             {"sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
    std::string deck = path_deck_text(setup, corner, spec, netlists, ports);
    CHECK_THAT(deck, ContainsSubstring("Cload_inner inner 0 5e-14\n"));
    spec.net_loads_pf.clear();
    CHECK_THAT(path_deck_text(setup, corner, spec, netlists, ports), !ContainsSubstring("Cload_"));
}

// PIN TO NET

TEST_CASE("OpenSTA pins map to nets of the path", "[paths]") {
    auto &spec = committed_path();
    CHECK(stage_nets(spec) == std::vector<std::string>{"wordline", "middle", "OUT"});
    CHECK(net_of_pin(spec, "S0") == "S0");
    CHECK(net_of_pin(spec, "OUT") == "OUT");
    CHECK(net_of_pin(spec, "select/WL") == "wordline");
    CHECK(net_of_pin(spec, "first/A") == "wordline");
    CHECK(net_of_pin(spec, "second/Y") == "OUT");
    CHECK_FALSE(net_of_pin(spec, "third/A"));
    CHECK_FALSE(net_of_pin(spec, "select/Q"));
    CHECK_FALSE(net_of_pin(spec, "middle"));
}

TEST_CASE("a pin is an input where a cell's arc starts", "[paths]") {
    auto &spec = committed_path();
    for (std::string pin : {"S0", "S1", "select/S0", "select/S4", "first/A", "second/A"})
        CHECK(is_input_pin(spec, pin));
    for (std::string pin : {"OUT", "select/WL", "first/Y", "second/Y", "third/A", "select/Q", "middle"})
        CHECK_FALSE(is_input_pin(spec, pin));
}

// FAN-OUT LOADS

TEST_CASE("a fan-out load hangs on a net of the path and drives none", "[paths]") {
    auto spec = paths_of(cases + "paths_fanout.toml").at(0);
    CHECK(stage_nets(spec) == std::vector<std::string>{"fanned", "OUT"});
    CHECK(net_of_pin(spec, "spare/A") == "fanned");
    for (std::string pin : {"IN", "spare/A", "first/A", "driver/A"})
        CHECK(is_input_pin(spec, pin));
    for (std::string pin : {"driver/X", "first/Y", "spare/Y", "OUT"})
        CHECK_FALSE(is_input_pin(spec, pin));

    CHECK_THAT(path_verilog(spec), ContainsSubstring("  sky130_fd_sc_hd__clkinv_8 spare (.A(fanned));\n"));
    Setup setup = deck_setup();
    Corner corner{"age0_298K_1v80", "0", 0, "", 298, 1.8};
    std::map<std::string, std::string> netlists = {{"sky130_fd_sc_hd__buf_1", "buf_1.sp"}, {"sky130_fd_sc_hd__clkinv_8", "clkinv_8.sp"}};
    std::map<std::string, std::vector<std::string>> ports = {{"sky130_fd_sc_hd__buf_1", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}},
                                                             {"sky130_fd_sc_hd__clkinv_8", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
    std::string deck = path_deck_text(setup, corner, spec, netlists, ports);
    CHECK_THAT(deck, ContainsSubstring("Xspare fanned 0 0 vpwr vpwr open_spare_y sky130_fd_sc_hd__clkinv_8\n"));
    CHECK_THAT(deck, ContainsSubstring("justa stage $rising fanned") && ContainsSubstring("justa stage $rising out") &&
                         !ContainsSubstring("justa stage $rising open_spare_y"));

    SECTION("an output of a fan-out load on a driven net") {
        REQUIRE_THROWS_MATCHES(paths_of(cases + "paths_fanout_output.toml"), InputError,
                               MessageMatches(ContainsSubstring(cases + "paths_fanout_output.toml:1: fan-out load adder connects its "
                                                                        "output COUT to OUT, which another instance drives")));
    }
    SECTION("a path of fan-out loads alone") {
        REQUIRE_THROWS_MATCHES(paths_of(cases + "paths_fanout_only.toml"), InputError,
                               MessageMatches(ContainsSubstring(cases + "paths_fanout_only.toml:1: path spare_only ends at no net, not at OUT")));
    }
}

TEST_CASE("paths named by a command must be in its files", "[paths]") {
    auto specs = paths_of(cases + "paths_small.toml");
    REQUIRE_NOTHROW(require_paths(specs, {}, "paths_small.toml"));
    REQUIRE_NOTHROW(require_paths(specs, {"inv", "nand2_inv"}, "paths_small.toml"));
    REQUIRE_THROWS_MATCHES(require_paths(specs, {"inv", "nand2_in"}, "paths_small.toml"), InputError,
                           MessageMatches(ContainsSubstring("paths_small.toml: has no path nand2_in")));
}

// READERS

TEST_CASE("OpenSTA stage reader", "[paths]") {
    std::string log = read_text(cases + "path_sta_log.txt");

    SECTION("good") {
        auto delays = sta_log(log);
        CHECK_THAT(delays.rise_ns, WithinAbs(0.40, 1e-12));
        CHECK_THAT(delays.fall_ns, WithinAbs(0.38, 1e-12));
        REQUIRE(delays.stages.size() == 3);
        CHECK(delays.stages[0].net == "wordline");
        CHECK_THAT(delays.stages[0].rise_ns, WithinAbs(0.21, 1e-12));  // last pin on the net
        CHECK_THAT(delays.stages[1].fall_ns, WithinAbs(0.32, 1e-12));
        CHECK_THAT(delays.stages[2].rise_ns, WithinAbs(0.40, 1e-12));
        CHECK_THAT(delays.rise_slew_ns, WithinAbs(0.182502, 1e-12));  // first/A
        CHECK_THAT(delays.fall_slew_ns, WithinAbs(0.15, 1e-12));      // the start
    }
    SECTION("a Warning line") {
        CHECK_THROWS_MATCHES(sta_log(log + "Warning: path.v line 3, module sky130_fd_sc_hd__clkinv_8 not found.\n"), RunError,
                             MessageMatches(ContainsSubstring(
                                 "path.sta.log: Warning: path.v line 3, module sky130_fd_sc_hd__clkinv_8 not found.")));
    }
    SECTION("garbled") {
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "justa path fall 0.380000", "justa path fall 0.38 ns")), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: garbled line 'justa path fall 0.38 ns'")));
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "first/Y 0.300000", "first/Y 0.3x")), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: garbled line 'justa stage rise first/Y 0.3x'")));
    }
    SECTION("a missing stage") {
        std::string cut = replaced(replaced(log, "justa stage fall first/Y 0.320000\n", ""), "justa stage fall second/A 0.320000\n", "");
        CHECK_THROWS_MATCHES(sta_log(cut), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: no arrival at middle for the falling edge at S0")));
    }
    SECTION("a missing edge") {
        CHECK_THROWS_MATCHES(sta_log(log.substr(0, log.find("justa stage fall"))), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: no path delay for the falling edge at S0")));
    }
}

TEST_CASE("the largest slew on a path", "[paths]") {
    std::string log = read_text(cases + "path_sta_log.txt");

    SECTION("unequal values in both orders") {
        // The largest moves from first/A to second/A and back with the values given
        std::string later = replaced(log, "justa slew rise second/A 0.046629", "justa slew rise second/A 0.190000");
        CHECK_THAT(sta_log(later).rise_slew_ns, WithinAbs(0.19, 1e-12));
        std::string earlier = replaced(log, "justa slew rise second/A 0.046629", "justa slew rise second/A 0.182501");
        CHECK_THAT(sta_log(earlier).rise_slew_ns, WithinAbs(0.182502, 1e-12));
        std::string first = replaced(log, "justa slew fall S0 0.150000", "justa slew fall S0 0.010000");
        CHECK_THAT(sta_log(first).fall_slew_ns, WithinAbs(0.150000, 1e-12));  // select/S0
    }
    SECTION("equal values") {
        std::string equal = replaced(log, "justa slew rise second/A 0.046629", "justa slew rise second/A 0.182502");
        CHECK_THAT(sta_log(equal).rise_slew_ns, WithinAbs(0.182502, 1e-12));
    }
    SECTION("an output's slew starts no arc on the path") {
        std::string end = replaced(log, "justa slew rise OUT 0.040004", "justa slew rise OUT 0.900000");
        CHECK_THAT(sta_log(end).rise_slew_ns, WithinAbs(0.182502, 1e-12));
        std::string driver = replaced(log, "justa slew rise second/Y 0.040004", "justa slew rise second/Y 0.900000");
        CHECK_THAT(sta_log(driver).rise_slew_ns, WithinAbs(0.182502, 1e-12));
    }
    SECTION("a pin without its slew") {
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "justa slew fall first/Y 0.046629\n", "")), RunError,
                             MessageMatches(ContainsSubstring(
                                 "path.sta.log: the pins that print a slew on the fall edge are not those that print an arrival")));
    }
    SECTION("a slew of a pin off the path") {
        CHECK_THROWS_MATCHES(sta_log(log + "justa slew rise third/A 0.1\n"), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: pin third/A is not on path addrsel5_clkinv8_clkinv8")));
    }
    SECTION("garbled or negative") {
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "justa slew rise OUT 0.040004", "justa slew rise OUT")), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: garbled line 'justa slew rise OUT'")));
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "justa slew rise OUT 0.040004", "justa slew rise OUT 0.04x")), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: garbled line 'justa slew rise OUT 0.04x'")));
        CHECK_THROWS_MATCHES(sta_log(replaced(log, "justa slew rise OUT 0.040004", "justa slew rise OUT -0.04")), RunError,
                             MessageMatches(ContainsSubstring("path.sta.log: line 'justa slew rise OUT -0.04' gives a negative slew")));
    }
}

TEST_CASE("an OpenSTA log with a warning or an error line fails", "[paths]") {
    std::string log = read_text(cases + "path_sta_log.txt");

    for (std::string line : {"Warning: path.v line 3, module sky130_fd_sc_hd__clkinv_8 not found.",
                             "    Warning: liberty line 12, unknown attribute.", "Warning",
                             "Error: path.tcl, 4 cannot open 'merged.lib'."}) {
        DYNAMIC_SECTION(line) {
            REQUIRE_THROWS_MATCHES(sta_log(line + "\n" + log), RunError,
                                   MessageMatches(ContainsSubstring("path.sta.log: " + trim(line))));
            std::string inside = replaced(log, "justa path rise 0.400000\n", "justa path rise 0.400000\n" + line + "\n");
            REQUIRE_THROWS_MATCHES(sta_log(inside), RunError, MessageMatches(ContainsSubstring("path.sta.log: " + trim(line))));
        }
    }
}

TEST_CASE("an OpenSTA log with a garbled line fails", "[paths]") {
    std::string log = read_text(cases + "path_sta_log.txt");

    for (std::string word : {"abc", "0.4.0", "0.4ns", "nan", "inf", "0x"}) {
        DYNAMIC_SECTION("path delay " << word) {
            REQUIRE_THROWS_MATCHES(sta_log(replaced(log, "justa path rise 0.400000", "justa path rise " + word)), RunError,
                                   MessageMatches(ContainsSubstring("garbled line 'justa path rise " + word + "'")));
        }
    }

    for (std::string cut : {"justa path rise", "justa path", "justa stage fall select/WL", "justa stage fall", "justa stage"}) {
        DYNAMIC_SECTION("cut to '" << cut << "'") {
            REQUIRE_THROWS_MATCHES(sta_log(log + cut + "\n"), RunError,
                                   MessageMatches(ContainsSubstring("garbled line '" + cut + "'")));
        }
    }

    SECTION("an unknown edge") {
        REQUIRE_THROWS_MATCHES(sta_log(replaced(log, "justa path rise 0.400000", "justa path up 0.400000")), RunError,
                               MessageMatches(ContainsSubstring("garbled line 'justa path up 0.400000'")));
    }
    SECTION("a log cut before its last line") {
        REQUIRE_THROWS_MATCHES(sta_log(log.substr(0, log.find("justa path fall"))), RunError,
                               MessageMatches(ContainsSubstring("path.sta.log: no path delay for the falling edge at S0")));
    }
    SECTION("an empty log") {
        REQUIRE_THROWS_MATCHES(sta_log(""), RunError,
                               MessageMatches(ContainsSubstring("path.sta.log: no path delay for the rising edge at S0")));
    }
    for (std::string line : {"justa", "justa stag rise select/WL 0.27", "justa paths rise 0.4"}) {
        DYNAMIC_SECTION("an unknown record '" << line << "'") {
            REQUIRE_THROWS_MATCHES(sta_log(log + line + "\n"), RunError,
                                   MessageMatches(ContainsSubstring("garbled line '" + line + "'")));
        }
    }
    SECTION("a path delay printed twice") {
        REQUIRE_THROWS_MATCHES(sta_log(log + "justa path rise 0.41\n"), RunError,
                               MessageMatches(ContainsSubstring("path.sta.log: the path delay on rise is printed twice")));
    }
}

TEST_CASE("ngspice stage reader", "[paths]") {
    std::string log = read_text(cases + "path_spice_levels_log.txt");

    SECTION("good") {
        auto delays = spice_log(log);
        CHECK_THAT(delays.rise_ns, WithinAbs(0.40, 1e-12));
        CHECK_THAT(delays.fall_ns, WithinAbs(0.39, 1e-12));
        REQUIRE(delays.stages.size() == 3);
        CHECK(delays.stages[2].net == "OUT");
        CHECK_THAT(delays.stages[0].fall_ns, WithinAbs(0.24, 1e-12));
    }
    SECTION("garbled") {
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "middle 3.1e-10", "middle")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: garbled record 'justa stage 1 middle'")));
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa path 0 3.9e-10", "justa path 0 nan(ind)")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: garbled record 'justa path 0 nan(ind)'")));
    }
    SECTION("missing") {
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa stage 0 out 3.9e-10\n", "")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: no arrival at OUT for the falling edge at S0")));
    }
    SECTION("a log without levels") {
        std::string bare = read_text(cases + "path_spice_log.txt");
        CHECK_THROWS_MATCHES(spice_log(bare), RunError,
                             MessageMatches(ContainsSubstring("path.sp: no levels of wordline for the rising edge at S0")));
    }
    SECTION("a net that crossed but did not stay") {
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa level 0 middle 0.0001 1.6199", "justa level 0 middle 0.0001 0.2")),
                             RunError,
                             MessageMatches(ContainsSubstring("path.sp: middle went from 0.000 V to 0.200 V on the falling edge at S0")));
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa level 1 wordline 0.0001", "justa level 1 wordline 0.9")), RunError,
                             MessageMatches(ContainsSubstring(
                                 "path.sp: wordline went from 0.900 V to 1.620 V on the rising edge at S0, not from rail to rail")));
    }
    SECTION("garbled levels") {
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa level 1 out 0.0001 1.6199", "justa level 1 out 1.6199")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: garbled record 'justa level 1 out 1.6199'")));
        CHECK_THROWS_MATCHES(spice_log(replaced(log, "justa level 1 out 0.0001", "justa level 1 out x")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: garbled record 'justa level 1 out x 1.6199'")));
        CHECK_THROWS_MATCHES(spice_log(log + "justa level 1 out 0.0001 1.6199\n"), RunError,
                             MessageMatches(ContainsSubstring("path.sp: record 'justa level 1 out 0.0001 1.6199' comes twice")));
    }
}

TEST_CASE("a paths file is read back", "[paths]") {
    auto specs = paths_of(cases + "paths_small.toml");
    REQUIRE(specs.size() == 2);

    auto &first = specs[0];
    CHECK(first.name == "nand2_inv");
    CHECK(first.from == "A");
    CHECK(first.to == "Y");
    CHECK(first.inputs == std::vector<std::string>{"A", "B"});
    CHECK(first.high == std::vector<std::string>{"B"});
    CHECK(first.slew_ns == 0.2);
    CHECK(first.load_pf == 0.005);
    REQUIRE(first.instances.size() == 2);
    CHECK(first.instances[0].name == "gate");
    CHECK(first.instances[0].cell == "sky130_fd_sc_hd__nand2_1");
    CHECK(first.instances[0].pins == std::map<std::string, std::string>{{"A", "A"}, {"B", "B"}, {"Y", "inner"}});
    CHECK(first.instances[1].name == "out");
    CHECK(first.instances[1].cell == "sky130_fd_sc_hd__inv_1");
    CHECK(first.instances[1].pins == std::map<std::string, std::string>{{"A", "inner"}, {"Y", "Y"}});
    CHECK(stage_nets(first) == std::vector<std::string>{"inner", "Y"});
    CHECK(first.net_loads_pf == std::map<std::string, double>{{"inner", 0.05}});

    auto &second = specs[1];
    CHECK(second.name == "inv");
    CHECK(second.inputs == std::vector<std::string>{"IN"});
    CHECK(second.high.empty());
    CHECK(second.slew_ns == 1.5);
    CHECK(second.load_pf == 0.1);
    REQUIRE(second.instances.size() == 1);
    CHECK(second.instances[0].pins == std::map<std::string, std::string>{{"A", "IN"}, {"Y", "OUT"}});
    CHECK(stage_nets(second) == std::vector<std::string>{"OUT"});
    CHECK(second.net_loads_pf.empty());
}

TEST_CASE("garbled paths files name the file and the line", "[paths]") {
    std::pair<const char *, const char *> files[] = {
        {"paths_none.toml", ": has no [[path]]"},
        {"paths_missing_load.toml", ":1: load_pf is missing"},
        {"paths_zero_slew.toml", ":1: slew_ns is missing or not positive"},
        {"paths_inputs_not_from.toml", ":1: inputs must start with from"},
        {"paths_held_from.toml", ":1: held input A is not a side input"},
        {"paths_held_not_input.toml", ":1: held input D is not a side input"},
        {"paths_side_input_free.toml", ":1: every input but from must be held"},
        {"paths_no_instance.toml", ":1: path nand2_inv has no [[path.instance]]"},
        {"paths_instance_without_cell.toml", ":10: an instance needs name, cell and pins"},
        {"paths_pin_net_number.toml", ":15: net of pin Y must be a string"},
        {"paths_edge_unknown.toml", ":1: edge up is neither rise nor fall"},
        {"paths_edges_empty.toml", ":1: edges names no edge"},
        {"paths_open_connected.toml", ":12: pin OUT of latch is both connected and open"},
        {"paths_open_input.toml", ":1: open pin BLB of instance latch is not an output"},
        {"paths_unknown_cell.toml", ":1: cell sky130_fd_sc_hd__nand2_8 of instance gate is not in the cells file"},
        {"paths_loads_output.toml", ":1: loads names Y, which is not a net inside the path (load_pf loads Y)"},
        {"paths_loads_unknown.toml", ":1: loads names B, which is not a net inside the path (load_pf loads Y)"},
        {"paths_loads_zero.toml", ":1: load of net inner is missing or not positive"}};
    for (auto [file, message] : files) {
        DYNAMIC_SECTION(file) {
            REQUIRE_THROWS_MATCHES(paths_of(cases + file), InputError,
                                   MessageMatches(ContainsSubstring(cases + file + message)));
        }
    }
}

TEST_CASE("a path instance on a net nothing drives is refused", "[paths]") {
    REQUIRE_THROWS_MATCHES(paths_of(cases + "paths_undriven_net.toml"), InputError,
                           MessageMatches(ContainsSubstring(cases + "paths_undriven_net.toml:1: path nand2_inv: instance out "
                                                                    "brings 2 new nets, not one")));
}

TEST_CASE("a side input held twice is refused", "[paths]") {
    REQUIRE_THROWS_MATCHES(paths_of(cases + "paths_held_twice.toml"), InputError,
                           MessageMatches(ContainsSubstring(cases + "paths_held_twice.toml:1: a held input is named twice in high")));
}

TEST_CASE("a path that does not end at its to port is refused", "[paths]") {
    REQUIRE_THROWS_MATCHES(paths_of(cases + "paths_wrong_end.toml"), InputError,
                           MessageMatches(ContainsSubstring(cases + "paths_wrong_end.toml:1: path nand2_inv ends at Z, not at Y")));
}

// ERRORS

TEST_CASE("stage and path errors", "[paths]") {
    auto stages = compare_stages(arrivals(0.22, 0.40), arrivals(0.20, 0.40), true);
    REQUIRE(stages.size() == 2);
    CHECK_THAT(stages[0].arrival_error_pct, WithinAbs(10, 1e-9));
    CHECK_THAT(stages[0].stage_error_pct, WithinAbs(10, 1e-9));
    CHECK_THAT(stages[1].stage_sta_ns, WithinAbs(0.18, 1e-12));
    CHECK_THAT(stages[1].stage_error_pct, WithinAbs(-10, 1e-9));
    CHECK_THAT(stages[1].arrival_error_pct, WithinAbs(0, 1e-9));

    CHECK_FALSE(path_passes(1.1001, 1));
    CHECK(path_passes(1.0999, 1));
    CHECK_FALSE(path_passes(0.8999, 1));
    CHECK(path_passes(0.9001, 1));
}

// HELD LOW, AND CORNERS

TEST_CASE("side inputs held low, and a path timed at named corners", "[paths]") {
    auto specs = paths_of(cases + "paths_low_held.toml");
    REQUIRE(specs.size() == 1);
    CHECK(specs[0].high == std::vector<std::string>{"C"});
    CHECK(specs[0].low == std::vector<std::string>{"B"});
    CHECK(specs[0].corners == std::vector<std::string>{"age0_298K_1v80"});

    Setup setup;
    setup.root = JUSTA_SOURCE_DIR;
    setup.thresholds = Thresholds{};
    Corner corner;
    corner.name = "age0_298K_1v80";
    corner.temperature_k = 298;
    corner.vdd = 1.8;
    std::map<std::string, std::vector<std::string>> ports = {{"sky130_fd_sc_hd__nor2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
                                                             {"sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
    std::map<std::string, std::string> netlists = {{"sky130_fd_sc_hd__nor2_1", "nor2.sp"}, {"sky130_fd_sc_hd__nand2_1", "nand2.sp"}};
    auto deck = path_deck_text(setup, corner, specs[0], netlists, ports);
    CHECK_THAT(deck, ContainsSubstring("Vc c 0 'vdd'\n"));
    CHECK_THAT(deck, ContainsSubstring("Vb b 0 0\n"));

    CHECK_THROWS_MATCHES(paths_of(cases + "paths_held_high_and_low.toml"), InputError,
                         MessageMatches(ContainsSubstring(cases + "paths_held_high_and_low.toml:1: held input C is named in both high and low")));
    CHECK_THROWS_MATCHES(paths_of(cases + "paths_no_corner.toml"), InputError,
                         MessageMatches(ContainsSubstring(cases + "paths_no_corner.toml:1: corners names no corner")));
}

// CLOCKED START

TEST_CASE("a start on a rising_edge clock pin is timed rising only", "[paths]") {
    auto &spec = sense_path();
    CHECK(spec.from == "SAE");
    CHECK(spec.edges == std::vector<std::string>{"rise"});
    CHECK(spec.clocked);
    REQUIRE(spec.instances.size() == 3);
    CHECK(spec.instances[0].open == std::vector<std::string>{"OUTB"});
    CHECK(stage_nets(spec) == std::vector<std::string>{"sensed", "inverted", "OUT"});

    CHECK(committed_path().edges == std::vector<std::string>{"rise", "fall"});
    CHECK_FALSE(committed_path().clocked);
    CHECK(committed_path().levels.empty());

    auto specs = paths_of(cases + "paths_clocked_rise.toml");
    REQUIRE(specs.size() == 1);
    CHECK(specs[0].clocked);
    CHECK(specs[0].edges == std::vector<std::string>{"rise"});

    for (auto file : {"paths_clocked_fall.toml", "paths_clocked_no_edges.toml"}) {
        DYNAMIC_SECTION(file) {
            REQUIRE_THROWS_MATCHES(paths_of(cases + file), InputError,
                                   MessageMatches(ContainsSubstring(cases + file + ":1: start SAE clocks a rising_edge arc") &&
                                                  ContainsSubstring("edges = [\"rise\"]")));
        }
    }
}

TEST_CASE("a held bitline takes its cell's level, not the rail", "[paths]") {
    auto &spec = sense_path();
    CHECK(spec.levels == std::map<std::string, std::string>{{"BL", "vdd - 0.1"}});

    std::map<std::string, std::string> netlists = {{"justa_sc__salatch_1", "salatch.sp"},
                                                   {"sky130_fd_sc_hd__clkinv_8", "clkinv_8.sp"},
                                                   {"sky130_fd_sc_hd__nand2_1", "nand2.sp"}};
    std::map<std::string, std::vector<std::string>> ports = {
        {"justa_sc__salatch_1", {"BL", "BLB", "OUT", "OUTB", "SAE", "VGND", "VNB", "VPB", "VPWR"}},
        {"sky130_fd_sc_hd__clkinv_8", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}},
        {"sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
    for (auto [name, vdd, low] : {std::tuple{"age0_298K_1v80", 1.8, "1.7"}, std::tuple{"age1e8_worst_398K_1v62", 1.62, "1.52"}}) {
        DYNAMIC_SECTION(name) {
            Corner corner{name, "", 0, "", 298, vdd};
            std::string deck = path_deck_text(deck_setup(), corner, spec, netlists, ports);
            CHECK_THAT(deck, ContainsSubstring(std::string("Vbl bl 0 ") + low + "\n"));
            CHECK_THAT(deck, ContainsSubstring("Vblb blb 0 'vdd'\n") && ContainsSubstring("Ven en 0 'vdd'\n"));
            CHECK_THAT(deck, ContainsSubstring("Xlatch bl blb sensed open_latch_outb sae 0 0 vpwr vpwr justa_sc__salatch_1\n"));
            CHECK_THAT(deck, ContainsSubstring("foreach rising 1\n") && ContainsSubstring("justa level $rising out $&first2 $&last2"));
            CHECK_THAT(deck, ContainsSubstring("Vfrom sae 0 pwl(0 'before'"));
        }
    }

    std::pair<const char *, const char *> files[] = {
        {"paths_level_clash.toml", ":1: held input BL meets pins of differing levels: 0, vdd - 0.1"},
        {"paths_start_with_levels.toml", ":1: start BL drives latch/BL, whose levels are not the rails"},
        {"paths_sense_illegal.toml", ":1: held inputs of latch are not a legal vector (BL ^ BLB)"}};
    for (auto [file, message] : files) {
        DYNAMIC_SECTION(file) {
            REQUIRE_THROWS_MATCHES(paths_of(cases + file), InputError, MessageMatches(ContainsSubstring(cases + file + message)));
        }
    }
}

TEST_CASE("a clocked path's logs hold the rising edge only", "[paths]") {
    std::string sta = read_text(cases + "path_sense_sta_log.txt");
    auto timed = sta_delays_of(sta, sense_path(), "path.sta.log");
    CHECK_THAT(timed.rise_ns, WithinAbs(0.367575, 1e-12));
    CHECK(std::isnan(timed.fall_ns));
    REQUIRE(timed.stages.size() == 3);
    CHECK(timed.stages[0].net == "sensed");
    CHECK_THAT(timed.stages[0].rise_ns, WithinAbs(0.161439, 1e-12));
    CHECK_THAT(timed.stages[1].rise_ns, WithinAbs(0.190728, 1e-12));
    CHECK_THAT(timed.rise_slew_ns, WithinAbs(0.061234, 1e-12));  // first/A; gate/Y and OUT start no arc
    CHECK_THROWS_MATCHES(sta_delays_of(sta + "justa path fall 0.3\n", sense_path(), "path.sta.log"), RunError,
                         MessageMatches(ContainsSubstring(
                             "path.sta.log: line 'justa path fall 0.3' is for an edge path salatch_clkinv8_nand2 does not time")));

    std::string spice = read_text(cases + "path_sense_spice_log.txt");
    auto run = sense_spice_log(spice);
    CHECK_THAT(run.rise_ns, WithinAbs(0.37, 1e-12));
    CHECK(std::isnan(run.fall_ns));
    CHECK_THAT(run.stages[2].rise_ns, WithinAbs(0.37, 1e-12));

    auto checks = compare_stages(timed, run, true);
    REQUIRE(checks.size() == 3);
    CHECK_THAT(checks[2].arrival_error_pct, WithinAbs(100 * (0.367575 - 0.37) / 0.37, 1e-9));

    SECTION("a wrong read, with OUT left high, fails") {
        std::string wrong = replaced(replaced(replaced(spice, "sensed 1.7999 0.0001", "sensed 1.7999 1.7999"),
                                              "inverted 0.0001 1.7999", "inverted 0.0001 0.0001"),
                                     "out 1.7999 0.0001", "out 1.7999 1.7999");
        CHECK_THROWS_MATCHES(sense_spice_log(wrong), RunError,
                             MessageMatches(ContainsSubstring(
                                 "path.sp: sensed went from 1.800 V to 1.800 V on the rising edge at SAE")));
    }
    SECTION("a falling record") {
        CHECK_THROWS_MATCHES(sense_spice_log(spice + "justa stage 0 sensed 1.6e-10\n"), RunError,
                             MessageMatches(ContainsSubstring(
                                 "path.sp: record 'justa stage 0 sensed 1.6e-10' is for an edge path salatch_clkinv8_nand2 "
                                 "does not time")));
    }
    SECTION("a missing level") {
        CHECK_THROWS_MATCHES(sense_spice_log(replaced(spice, "justa level 1 inverted 0.0001 1.7999\n", "")), RunError,
                             MessageMatches(ContainsSubstring("path.sp: no levels of inverted for the rising edge at SAE")));
    }
}
