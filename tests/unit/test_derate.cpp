#include "common/error.h"
#include "common/files.h"
#include "liberty/parser.h"
#include "verify/derate.h"
#include "verify/derate_check.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

const std::string source = JUSTA_SOURCE_DIR;
const std::string cases = source + "/tests/cases/derate/";
const std::string aged_corner = "age1e8_worst_398K_1v62";

std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

LibGroup fresh_lib() { return read_liberty(cases + "fresh.lib"); }
LibGroup aged_lib() { return read_liberty(cases + "aged.lib"); }
LibGroup parsed(const std::string &text) { return parse_liberty(text, "edited.lib"); }

std::vector<DerateClass> classes_of(double stated_ns) {
    return derate_classes(fresh_lib(), aged_lib(), aged_corner, stated_ns, "derate");
}

const DerateClass &find(const std::vector<DerateClass> &classes, const std::string &cell, bool rise) {
    for (auto &c : classes)
        if (c.cell == cell && c.rise == rise)
            return c;
    FAIL("no class " << cell << (rise ? " rise" : " fall"));
    throw std::logic_error("unreachable");
}

DerateEntry entry(double fresh_ns, double aged_ns, double slew_ns = 0.1, const std::string &corner = aged_corner) {
    return {"A to Y cell_fall", slew_ns, 0.001, fresh_ns, aged_ns, corner};
}

}  // namespace

// WHICH TABLES AN INPUT EDGE DRIVES

TEST_CASE("an input edge drives tables by the group's sense and type", "[derate]") {
    using List = std::vector<std::string>;
    CHECK(driven_tables("combinational", "positive_unate", true, "x") == List{"cell_rise"});
    CHECK(driven_tables("combinational", "positive_unate", false, "x") == List{"cell_fall"});
    CHECK(driven_tables("combinational", "negative_unate", true, "x") == List{"cell_fall"});
    CHECK(driven_tables("combinational", "negative_unate", false, "x") == List{"cell_rise"});
    CHECK(driven_tables("combinational", "non_unate", true, "x") == List{"cell_rise", "cell_fall"});
    CHECK(driven_tables("combinational_rise", "negative_unate", false, "x") == List{"cell_rise"});
    CHECK(driven_tables("rising_edge", "", true, "x") == List{"cell_rise", "cell_fall"});
    CHECK(driven_tables("rising_edge", "", false, "x").empty());
    CHECK(driven_tables("falling_edge", "", false, "x") == List{"cell_rise", "cell_fall"});
    CHECK(driven_tables("falling_edge", "", true, "x").empty());
    CHECK_THROWS_MATCHES(driven_tables("setup_rising", "", true, "x"), InputError,
                         MessageMatches(ContainsSubstring("timing_type setup_rising is not a delay arc that the derate reads")));
    CHECK_THROWS_MATCHES(driven_tables("combinational", "", true, "x"), InputError,
                         MessageMatches(ContainsSubstring("a combinational group has timing_sense ''")));
}

// THE STATED SLEW

TEST_CASE("entries up to the stated slew include the interval that holds it", "[derate]") {
    std::vector<double> slews{0.1, 0.2, 0.4};
    auto taken = [&](double stated) {
        std::vector<size_t> rows;
        for (size_t i = 0; i < slews.size(); ++i)
            if (within_stated_slew(slews, i, stated))
                rows.push_back(i);
        return rows;
    };
    using Rows = std::vector<size_t>;
    CHECK(taken(0.2) == Rows{0, 1});                 // on a point: nothing above it
    CHECK(taken(0.2 * (1 + 1e-10)) == Rows{0, 1});   // a point written to ten digits is still that point
    CHECK(taken(0.2 * (1 + 1e-8)) == Rows{0, 1, 2});  // just past it, OpenSTA reads the interval above
    CHECK(taken(0.3) == Rows{0, 1, 2});
    CHECK(taken(0.05) == Rows{0, 1});  // below the grid OpenSTA carries the first interval on
    CHECK(taken(0.4) == Rows{0, 1, 2});
    CHECK(taken(0.8) == Rows{0, 1, 2});
}

// LARGEST AND LEAST OVER ENTRIES

TEST_CASE("the late factor is the largest ratio and the early the least", "[derate]") {
    SECTION("unequal values in both orders") {
        auto forward = derate_class("inv", true, {entry(0.1, 0.11), entry(0.1, 0.13), entry(0.1, 0.12)}, "x");
        CHECK_THAT(forward.late.ratio, WithinAbs(1.3, 1e-12));
        CHECK_THAT(forward.early.ratio, WithinAbs(1.1, 1e-12));
        auto backward = derate_class("inv", true, {entry(0.1, 0.12), entry(0.1, 0.13), entry(0.1, 0.11)}, "x");
        CHECK_THAT(backward.late.ratio, WithinAbs(1.3, 1e-12));
        CHECK_THAT(backward.early.ratio, WithinAbs(1.1, 1e-12));
        CHECK(forward.compared == 3);
    }
    SECTION("equal ratios keep the entry given first") {
        auto tie = derate_class("inv", true, {entry(0.1, 0.12, 0.01), entry(0.2, 0.24, 0.4)}, "x");
        CHECK(tie.late.at.slew_ns == 0.01);
        CHECK(tie.early.at.slew_ns == 0.01);
        auto reversed = derate_class("inv", true, {entry(0.2, 0.24, 0.4), entry(0.1, 0.12, 0.01)}, "x");
        CHECK(reversed.late.at.slew_ns == 0.4);
    }
    SECTION("a negative fresh entry is left out and counted") {
        auto c = derate_class("inv", true, {entry(-0.01, -0.03), entry(0.1, 0.12), entry(0.0, 0.01)}, "x");
        CHECK(c.compared == 1);
        CHECK(c.not_positive == 2);
        CHECK_THAT(c.late.ratio, WithinAbs(1.2, 1e-12));  // -0.03 over -0.01 would give 3
    }
    SECTION("entries of opposite sign are never divided") {
        auto c = derate_class("inv", true, {entry(0.01, -0.002), entry(0.1, 0.12)}, "x");
        CHECK(c.compared == 1);
        CHECK(c.opposite_sign == 1);
        CHECK_THAT(c.early.ratio, WithinAbs(1.2, 1e-12));  // not -0.2
    }
    SECTION("no entry to divide fails") {
        CHECK_THROWS_MATCHES(derate_class("inv", false, {entry(-0.01, -0.02)}, "x"), InputError,
                             MessageMatches(ContainsSubstring("inv falling input: no entry up to the stated slew")));
        CHECK_THROWS_MATCHES(derate_class("inv", false, {}, "x"), InputError,
                             MessageMatches(ContainsSubstring("inv falling input: no entry")));
    }
    SECTION("a value that is not a number fails") {
        double nan = std::numeric_limits<double>::quiet_NaN();
        CHECK_THROWS_MATCHES(derate_class("inv", true, {entry(0.1, nan)}, "x"), InputError,
                             MessageMatches(ContainsSubstring("inv A to Y cell_fall at 0.1 ns, 0.001 pF is not a number")));
    }
}

// LARGEST AND LEAST OVER WORKLOADS

TEST_CASE("the late SDC takes the largest late and the least early factor over workloads", "[derate]") {
    auto set = [](const std::string &corner, double late, double early) {
        return std::vector<DerateClass>{derate_class("inv", true, {entry(0.1, 0.1 * late, 0.1, corner), entry(0.1, 0.1 * early, 0.2, corner)}, "x")};
    };
    SECTION("unequal values in both orders") {
        auto forward = worst_classes({set("best", 1.3, 1.05), set("worst", 1.2, 1.10)}, "x");
        CHECK_THAT(forward[0].late.ratio, WithinAbs(1.3, 1e-12));
        CHECK(forward[0].late.at.corner == "best");
        CHECK(forward[0].early.at.corner == "best");
        auto backward = worst_classes({set("worst", 1.2, 1.10), set("best", 1.3, 1.05)}, "x");
        CHECK(backward[0].late.at.corner == "best");
        CHECK(backward[0].early.at.corner == "best");
        auto split = worst_classes({set("best", 1.3, 1.10), set("worst", 1.2, 1.05)}, "x");
        CHECK(split[0].late.at.corner == "best");
        CHECK(split[0].early.at.corner == "worst");
        auto split_back = worst_classes({set("worst", 1.2, 1.05), set("best", 1.3, 1.10)}, "x");
        CHECK(split_back[0].late.at.corner == "best");
        CHECK(split_back[0].early.at.corner == "worst");
    }
    SECTION("equal values go to the set given first") {
        auto tie = worst_classes({set("mid", 1.2, 1.1), set("best", 1.2, 1.1)}, "x");
        CHECK(tie[0].late.at.corner == "mid");
        CHECK(tie[0].early.at.corner == "mid");
        auto three = worst_classes({set("best", 1.1, 1.09), set("mid", 1.25, 1.02), set("worst", 1.2, 1.04)}, "x");
        CHECK(three[0].late.at.corner == "mid");
        CHECK(three[0].early.at.corner == "mid");
        CHECK(three[0].compared == 6);
    }
    SECTION("a negative entry is never the worst") {
        auto negative = worst_classes({set("best", 1.2, 1.1),
                                       {derate_class("inv", true, {entry(-0.1, -0.5, 0.1, "worst"), entry(0.1, 0.115, 0.2, "worst")}, "x")}},
                                      "x");
        CHECK(negative[0].late.at.corner == "best");
        CHECK(negative[0].not_positive == 1);
    }
    SECTION("sets that differ fail") {
        CHECK_THROWS_MATCHES(worst_classes({set("best", 1.2, 1.1), {}}, "x"), InputError,
                             MessageMatches(ContainsSubstring("the aged libraries hold 1 and 0 classes")));
        auto other = set("worst", 1.2, 1.1);
        other[0].rise = false;
        CHECK_THROWS_MATCHES(worst_classes({set("best", 1.2, 1.1), other}, "x"), InputError,
                             MessageMatches(ContainsSubstring("do not hold the same classes")));
        CHECK_THROWS_MATCHES(worst_classes({}, "x"), InputError, MessageMatches(ContainsSubstring("no aged library")));
    }
}

TEST_CASE("written factors round away from optimism", "[derate]") {
    CHECK(late_written(1.23441) == 1.2345);
    CHECK(early_written(1.23449) == 1.2344);
    CHECK(late_written(1.2345) == 1.2345);  // already at 1e-4
    CHECK(early_written(1.2345) == 1.2345);
    CHECK(late_written(0.98761) == 0.9877);
}

// FROM THE LIBRARIES

TEST_CASE("classes from two libraries, by the tables each input edge drives", "[derate]") {
    SECTION("stated slew on a grid point") {
        auto classes = classes_of(0.1);
        REQUIRE(classes.size() == 8);
        auto &inv_rise = find(classes, "inv", true);  // cell_fall
        CHECK_THAT(inv_rise.late.ratio, WithinAbs(1.15, 1e-6));
        CHECK(inv_rise.late.at.arc == "A to Y cell_fall");
        CHECK(inv_rise.late.at.slew_ns == 0.1);
        CHECK(inv_rise.late.at.load_pf == 0.001);
        CHECK(inv_rise.late.at.corner == aged_corner);
        CHECK_THAT(inv_rise.early.ratio, WithinAbs(1.10, 1e-6));
        CHECK(inv_rise.compared == 4);
        auto &inv_fall = find(classes, "inv", false);  // cell_rise
        CHECK_THAT(inv_fall.late.ratio, WithinAbs(1.25, 1e-6));
        CHECK_THAT(inv_fall.early.ratio, WithinAbs(1.20, 1e-6));
        auto &buf_rise = find(classes, "buf", true);
        CHECK_THAT(buf_rise.late.ratio, WithinAbs(1.08, 1e-6));
        CHECK_THAT(buf_rise.early.ratio, WithinAbs(1.05, 1e-6));
        auto &buf_fall = find(classes, "buf", false);
        CHECK_THAT(buf_fall.late.ratio, WithinAbs(1.14, 1e-6));
        // A non-unate pin: the positive group's cell_rise and the negative group's cell_fall
        auto &mux_rise = find(classes, "mux", true);
        CHECK_THAT(mux_rise.late.ratio, WithinAbs(1.35, 1e-6));
        CHECK(mux_rise.late.at.arc == "S to Y cell_fall");
        CHECK_THAT(mux_rise.early.ratio, WithinAbs(1.01, 1e-6));
        CHECK(mux_rise.early.at.arc == "S to Y cell_rise");
        CHECK(mux_rise.compared == 8);
        auto &mux_fall = find(classes, "mux", false);
        CHECK_THAT(mux_fall.late.ratio, WithinAbs(1.11, 1e-6));
        CHECK_THAT(mux_fall.early.ratio, WithinAbs(1.02, 1e-6));
        // The clock's rising edge drives the rising_edge group, its falling edge the return
        auto &sense_rise = find(classes, "sense", true);
        CHECK_THAT(sense_rise.late.ratio, WithinAbs(1.24, 1e-6));
        CHECK(sense_rise.late.at.arc == "SAE to Y cell_fall");
        auto &sense_fall = find(classes, "sense", false);
        CHECK_THAT(sense_fall.late.ratio, WithinAbs(1.34, 1e-6));
        CHECK_THAT(sense_fall.early.ratio, WithinAbs(1.31, 1e-6));
    }
    SECTION("stated slew between points takes the point above") {
        auto classes = classes_of(0.2);
        CHECK_THAT(find(classes, "inv", true).late.ratio, WithinAbs(1.60, 1e-6));
        CHECK(find(classes, "inv", true).late.at.slew_ns == 0.4);
        CHECK(find(classes, "inv", true).compared == 6);
    }
    SECTION("the libraries given the other way round") {
        auto classes = derate_classes(aged_lib(), fresh_lib(), "age0_398K_1v62", 0.1, "derate");
        CHECK_THAT(find(classes, "inv", true).late.ratio, WithinAbs(1 / 1.10, 1e-6));
        CHECK_THAT(find(classes, "inv", true).early.ratio, WithinAbs(1 / 1.15, 1e-6));
    }
}

TEST_CASE("libraries that cannot be compared fail", "[derate]") {
    std::string fresh = read_text(cases + "fresh.lib"), aged = read_text(cases + "aged.lib");
    auto fails = [&](const std::string &fresh_text, const std::string &aged_text, const std::string &message) {
        CHECK_THROWS_MATCHES(derate_classes(parsed(fresh_text), parsed(aged_text), aged_corner, 0.1, "derate"), InputError,
                             MessageMatches(ContainsSubstring(message)));
    };
    SECTION("a cell in one library only") {
        fails(replaced(fresh, "cell (\"buf\")", "cell (\"buf_2\")"), aged, "justa_age1e8_worst_398K_1v62 holds buf, which");
        fails(fresh, replaced(aged, "cell (\"buf\")", "cell (\"buf_2\")"),
              "justa_age1e8_worst_398K_1v62 holds buf_2, which justa_age0_398K_1v62 does not");
        auto from = aged.find("    cell (\"buf\")"), to = aged.find("    cell (\"mux\")");
        fails(fresh, aged.substr(0, from) + aged.substr(to), "justa_age0_398K_1v62 holds buf, which justa_age1e8_worst_398K_1v62 does not");
    }
    SECTION("a group in one library only") {
        fails(fresh, replaced(aged, "timing_sense : \"positive_unate\";", "timing_sense : \"non_unate\";"),
              "has group A to Y combinational non_unate, which justa_age0_398K_1v62 does not");
    }
    SECTION("a table in one library only") {
        std::string cut = replaced(aged, "cell_fall (\"del_1_3_2\")", "fall_transition (\"del_1_3_2\")");
        fails(fresh, cut, "inv A to Y combinational negative_unate cell_fall is in justa_age0_398K_1v62 only");
    }
    SECTION("another grid") {
        fails(fresh, replaced(aged, "index_2(\"0.001, 0.01\");", "index_2(\"0.001, 0.02\");"),
              "inv A to Y combinational negative_unate cell_rise lies on another grid");
    }
    SECTION("a template that is not slew by load") {
        fails(fresh, replaced(aged, "variable_1 : \"input_net_transition\";", "variable_1 : \"total_output_net_capacitance\";"),
              "template del_1_3_2 does not index input_net_transition and total_output_net_capacitance");
        fails(fresh, replaced(aged, "lu_table_template (\"del_1_3_2\")", "lu_table_template (\"del_1_3_3\")"),
              "names template del_1_3_2, which the library does not hold");
    }
    SECTION("a garbled table") {
        fails(fresh, replaced(aged, "\"0.0375, 0.0484\"", "\"0.0375, x\""),
              "derate: justa_age1e8_worst_398K_1v62 inv A to Y combinational negative_unate: 'x' is not a number");
        fails(fresh, replaced(aged, "\"0.0375, 0.0484\"", "\"0.0375\""), "has a row unlike index_2");
    }
    SECTION("a group twice") {
        std::string group = "            timing () {\n                related_pin : \"A\";\n                timing_sense : \"negative_unate\";";
        fails(replaced(fresh, group, group.substr(0, group.find("timing ()")) + "timing () {\n related_pin : \"A\";\n timing_sense : "
                                                                             "\"negative_unate\";\n }\n" + group),
              aged, "holds timing group A to Y combinational negative_unate twice");
    }
    SECTION("an edge that drives a table with no entry up to the stated slew") {
        std::string negative = replaced(replaced(fresh, "values(\"0.011, 0.021\"", "values(\"-0.011, -0.021\""),
                                        "\"0.031, 0.041\"", "\"-0.031, -0.041\"");
        fails(negative, aged, "inv rising input: no entry up to the stated slew has a positive fresh and aged delay");
    }
    SECTION("a file whose top group is not a library") {
        CHECK_THROWS_MATCHES(derate_classes(parsed("cell (\"inv\") {\n}\n"), aged_lib(), aged_corner, 0.1, "derate"), InputError,
                             MessageMatches(ContainsSubstring("derate: holds a cell group where a library is expected")));
    }
    SECTION("no stated slew") {
        CHECK_THROWS_MATCHES(derate_classes(fresh_lib(), aged_lib(), aged_corner, 0, "derate"), InputError,
                             MessageMatches(ContainsSubstring("the stated slew must be positive")));
    }
}

TEST_CASE("the SDC holds a late and an early line per class, on the fresh library's cells", "[derate]") {
    auto classes = classes_of(0.1);
    std::string sdc = derate_sdc(classes, "justa_age0_398K_1v62", 0.1, "a title");
    CHECK_THAT(sdc, ContainsSubstring("# a title\n"));
    CHECK_THAT(sdc, ContainsSubstring("set_max_transition 0.1 [current_design]\n"));
    CHECK_THAT(sdc, ContainsSubstring("set_timing_derate -cell_delay -late -rise 1.1500 [get_lib_cells {justa_age0_398K_1v62/inv}]\n"));
    CHECK_THAT(sdc, ContainsSubstring("set_timing_derate -cell_delay -early -rise 1.1000 [get_lib_cells {justa_age0_398K_1v62/inv}]\n"));
    CHECK_THAT(sdc, ContainsSubstring("set_timing_derate -cell_delay -late -fall 1.2500 [get_lib_cells {justa_age0_398K_1v62/inv}]\n"));
    CHECK_THAT(sdc, ContainsSubstring("set_timing_derate -cell_delay -late -rise 1.3500 [get_lib_cells {justa_age0_398K_1v62/mux}]\n"));
    size_t lines = 0;
    for (auto &line : split_lines(sdc))
        lines += starts_with(line, "set_timing_derate");
    CHECK(lines == 16);
}

// THE CHECK

TEST_CASE("a derated path is judged on each side and by its slews", "[derate]") {
    SECTION("at the limits") {
        auto equal = judge_derated("p", "rise", 0.4, 0.4, 0.3, 0.3, 0.2, 0.282311);
        CHECK(equal.pass());
        CHECK(equal.late_pessimism_pct == 0);
        auto later = judge_derated("p", "rise", 0.4, 0.4 - 1e-9, 0.3, 0.3, 0.2, 0.282311);  // just faster than aged
        CHECK_FALSE(later.late_pass);
        CHECK(later.early_pass);
        auto earlier = judge_derated("p", "rise", 0.4, 0.4, 0.3, 0.3 + 1e-9, 0.2, 0.282311);  // just slower than aged
        CHECK_FALSE(earlier.early_pass);
        CHECK(earlier.late_pass);
        CHECK(judge_derated("p", "rise", 0.4, 0.44, 0.3, 0.27, 0.282311 + printed_slew_ns, 0.282311).slew_pass);
        CHECK_FALSE(judge_derated("p", "rise", 0.4, 0.44, 0.3, 0.27, 0.282311 + 2 * printed_slew_ns, 0.282311).slew_pass);
    }
    SECTION("pessimism on each side") {
        auto check = judge_derated("p", "fall", 0.4, 0.44, 0.3, 0.27, 0.1, 0.282311);
        CHECK_THAT(check.late_pessimism_pct, WithinAbs(10, 1e-9));
        CHECK_THAT(check.early_pessimism_pct, WithinAbs(10, 1e-9));
        CHECK(check.pass());
    }
    SECTION("garbled figures fail") {
        double nan = std::numeric_limits<double>::quiet_NaN();
        CHECK_THROWS_MATCHES(judge_derated("p", "rise", nan, 0.4, 0.3, 0.3, 0.1, 0.28), std::invalid_argument,
                             MessageMatches(ContainsSubstring("path p rise: arrival nan is not a positive delay")));
        CHECK_THROWS_MATCHES(judge_derated("p", "rise", 0.4, 0.4, 0.3, 0, 0.1, 0.28), std::invalid_argument,
                             MessageMatches(ContainsSubstring("arrival 0 is not a positive delay")));
        CHECK_THROWS_MATCHES(judge_derated("p", "rise", 0.4, 0.4, 0.3, 0.3, -0.1, 0.28), std::invalid_argument,
                             MessageMatches(ContainsSubstring("slew -0.1 is not a slew")));
        CHECK_THROWS_MATCHES(judge_derated("p", "rise", 0.4, 0.4, 0.3, 0.3, 0.1, 0), std::invalid_argument,
                             MessageMatches(ContainsSubstring("the stated slew must be positive")));
    }
}
