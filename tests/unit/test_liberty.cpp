#include "common/error.h"
#include "common/files.h"
#include "liberty/function.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "verify/table.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

const std::string cases = std::string(JUSTA_SOURCE_DIR) + "/tests/cases/";

double number_of(const LibGroup &group, const std::string &name) {
    double value = 0;
    INFO(group.type << " " << name);
    REQUIRE(parse_number(group.simple(name), value));
    return value;
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

struct Found {
    std::string where;
    double value;
};

// Every number in every attribute, groups included
void numbers_in(const LibGroup &group, std::vector<Found> &found) {
    for (auto &attribute : group.attributes)
        for (auto &value : attribute.values) {
            try {
                for (double number : number_list(value, attribute.name))
                    found.push_back({group.type + " " + attribute.name, number});
            } catch (const std::invalid_argument &) {
            }
        }
    for (auto &child : group.groups)
        numbers_in(child, found);
}

bool evaluate(const BoolFunction &function, std::map<std::string, bool> levels) { return function(levels); }

}  // namespace

// PARSER

TEST_CASE("a small library is parsed", "[liberty]") {
    const std::string text = "library (small) {\n"                     // 1
                             "    /* units\n"                           // 2
                             "       of this library */\n"              // 3
                             "    delay_model : table_lookup;\n"        // 4
                             "    comment : \"two words\";\n"           // 5
                             "    capacitive_load_unit (1, pf);\n"      // 6
                             "    values (\"1, 2\", \\\n"               // 7
                             "            \"3, 4\");\n"                 // 8
                             "    cell (inv) {\n"                       // 9
                             "        area : 3.75;\n"                   // 10
                             "        pin (A) { direction : input; }\n" // 11
                             "    }\n"
                             "}\n";
    auto library = parse_liberty(text, "small.lib");

    CHECK(library.type == "library");
    CHECK(library.names == std::vector<std::string>{"small"});

    SECTION("simple attributes") {
        CHECK(library.simple("delay_model") == "table_lookup");
        CHECK(library.attribute("delay_model")->line == 4);
        CHECK_FALSE(library.attribute("delay_model")->complex);
        CHECK(library.simple("absent").empty());
    }
    SECTION("quotes are kept on string values") {
        CHECK(library.simple("comment") == "\"two words\"");
        CHECK(unquoted(library.simple("comment")) == "two words");
        CHECK(unquoted("plain") == "plain");
    }
    SECTION("complex attributes") {
        auto unit = library.attribute("capacitive_load_unit");
        REQUIRE(unit);
        CHECK(unit->complex);
        CHECK(unit->values == std::vector<std::string>{"1", "pf"});
        CHECK(unit->line == 6);
    }
    SECTION("a backslash continues the line") {
        auto values = library.attribute("values");
        REQUIRE(values);
        CHECK(values->values == std::vector<std::string>{"\"1, 2\"", "\"3, 4\""});
    }
    SECTION("groups") {
        auto cell = library.named("cell", "inv");
        REQUIRE(cell);
        CHECK(cell->line == 9);
        CHECK(number_of(*cell, "area") == 3.75);
        auto pin = cell->named("pin", "A");
        REQUIRE(pin);
        CHECK(pin->simple("direction") == "input");
        CHECK(pin->line == 11);
    }
}

TEST_CASE("number lists", "[liberty]") {
    CHECK(number_list("0.1, 0.2", "test") == std::vector<double>{0.1, 0.2});
    CHECK(number_list("\"0.1, 0.2\"", "test") == std::vector<double>{0.1, 0.2});
    CHECK_THROWS_MATCHES(number_list("0.1, 0.2x", "test"), std::invalid_argument,
                         MessageMatches(ContainsSubstring("test: '0.2x' is not a number")));
}

TEST_CASE("garbled Liberty names the line", "[liberty]") {
    const std::string path = "garbled.lib";

    SECTION("unclosed group") {
        std::string text = "library (x) {\n"
                           "    cell (inv) {\n"
                           "        area : 3.75;\n"
                           "}\n";
        try {
            parse_liberty(text, path);
            FAIL("an unclosed group was accepted");
        } catch (const InputError &error) {
            CHECK(error.file() == path);
            CHECK(error.line() == 1);
            CHECK_THAT(error.what(), ContainsSubstring("group library is not closed"));
        }
        CHECK_NOTHROW(parse_liberty(text + "}\n", path));
    }
    SECTION("':' without a value") {
        std::string text = "library (x) {\n"
                           "    area : ;\n"
                           "}\n";
        CHECK_THROWS_MATCHES(parse_liberty(text, path), InputError,
                             MessageMatches(ContainsSubstring("garbled.lib:2: attribute area has no value")));
        CHECK_NOTHROW(parse_liberty(replaced(text, "area : ;", "area : 1;"), path));
    }
    SECTION("unclosed string") {
        std::string text = "library (x) {\n"
                           "    delay_model : table_lookup;\n"
                           "    comment : \"open;\n"
                           "    area : 1;\n"
                           "}\n";
        CHECK_THROWS_MATCHES(parse_liberty(text, path), InputError,
                             MessageMatches(ContainsSubstring("garbled.lib:3: string is not closed")));
        CHECK_NOTHROW(parse_liberty(replaced(text, "\"open;", "\"open\";"), path));
    }
}

TEST_CASE("a complex attribute may end without ';'", "[liberty]") {
    std::string text = "library (x) {\n"
                       "    index_1 (\"1, 2\")\n"
                       "    index_2 (\"3, 4\");\n"
                       "}\n";
    auto library = parse_liberty(text, "x.lib");
    CHECK(library.simple("index_1") == "\"1, 2\"");
    CHECK(library.simple("index_2") == "\"3, 4\"");
}

TEST_CASE("a simple attribute may end without ';' before the next name", "[liberty]") {
    // OpenSTA takes the ';' of a simple attribute as optional at the end of a line
    std::string text = "library (x) {\n"
                       "    area : 1\n"
                       "    footprint : inv;\n"
                       "}\n";
    auto library = parse_liberty(text, "x.lib");
    CHECK(library.simple("area") == "1");
    CHECK(library.simple("footprint") == "inv");
}

// FUNCTIONS

TEST_CASE("Liberty functions", "[liberty][function]") {
    SECTION("not") {
        BoolFunction function("(!A)");
        CHECK(function.inputs() == std::set<std::string>{"A"});
        CHECK(evaluate(function, {{"A", false}}));
        CHECK_FALSE(evaluate(function, {{"A", true}}));
    }
    SECTION("and, or and not together") {
        BoolFunction function("(A&B) | !C");
        for (unsigned v = 0; v < 8; ++v) {
            bool a = v & 1u, b = v & 2u, c = v & 4u;
            INFO("vector " << v);
            CHECK(evaluate(function, {{"A", a}, {"B", b}, {"C", c}}) == ((a && b) || !c));
        }
    }
    SECTION("a space is and") {
        BoolFunction function("A B");
        CHECK(evaluate(function, {{"A", true}, {"B", true}}));
        CHECK_FALSE(evaluate(function, {{"A", true}, {"B", false}}));
        CHECK_FALSE(evaluate(function, {{"A", false}, {"B", true}}));
    }
    SECTION("a trailing quote is not") {
        BoolFunction function("A'");
        CHECK(evaluate(function, {{"A", false}}));
        CHECK_FALSE(evaluate(function, {{"A", true}}));
    }
    SECTION("exclusive or") {
        BoolFunction function("A^B");
        CHECK_FALSE(evaluate(function, {{"A", false}, {"B", false}}));
        CHECK(evaluate(function, {{"A", true}, {"B", false}}));
        CHECK(evaluate(function, {{"A", false}, {"B", true}}));
        CHECK_FALSE(evaluate(function, {{"A", true}, {"B", true}}));
    }
    SECTION("constants") {
        CHECK(BoolFunction("1").inputs().empty());
        CHECK(evaluate(BoolFunction("1"), {}));
        CHECK_FALSE(evaluate(BoolFunction("0"), {}));
        CHECK(evaluate(BoolFunction("A | 1"), {{"A", false}}));
        CHECK_FALSE(evaluate(BoolFunction("A & 0"), {{"A", true}}));
    }
    SECTION("outer quotes are dropped") {
        BoolFunction function("\"A*B\"");
        CHECK(function.inputs() == std::set<std::string>{"A", "B"});
        CHECK(evaluate(function, {{"A", true}, {"B", true}}));
    }
    SECTION("a pin with no level") {
        BoolFunction function("A&B");
        CHECK_THROWS_MATCHES(evaluate(function, {{"A", true}}), std::invalid_argument,
                             MessageMatches(ContainsSubstring("no level for pin B")));
    }
    SECTION("malformed functions") {
        const std::pair<const char *, const char *> faults[] = {{"A &", "function \"A &\": ends early"},
                                                                {"(A", "function \"(A\": ')' is missing"},
                                                                {"A)", "function \"A)\": unexpected ')'"},
                                                                {"", "function \"\": ends early"},
                                                                {"A | | B", "function \"A | | B\": a name is expected"}};
        for (auto [text, message] : faults) {
            INFO("function '" << text << "'");
            CHECK_THROWS_MATCHES(BoolFunction(text), std::invalid_argument, MessageMatches(ContainsSubstring(message)));
        }
    }
}

TEST_CASE("exclusive or binds tighter than and", "[liberty][function]") {
    // Liberty and OpenSTA read A&B^C as A&(B^C)
    BoolFunction function("A&B^C");
    CHECK_FALSE(evaluate(function, {{"A", false}, {"B", false}, {"C", true}}));
    CHECK(evaluate(function, {{"A", true}, {"B", false}, {"C", true}}));
}

// HEADER

TEST_CASE("the header of a hand-made library", "[liberty]") {
    std::string path = cases + "header_tt.lib";
    auto header = read_header(read_liberty(path), path);

    CHECK(header.thresholds.input == 45);
    CHECK(header.thresholds.output == 55);
    CHECK(header.thresholds.slew_lower == 30);
    CHECK(header.thresholds.slew_upper == 70);
    CHECK(header.thresholds.slew_derate == 0.5);
    CHECK(header.library.first("cell") == nullptr);
    CHECK(header.library.first("normalized_driver_waveform") != nullptr);
    CHECK(header.path == path);
}

TEST_CASE("rise and fall thresholds must agree", "[liberty]") {
    std::string path = cases + "header_tt.lib";
    std::string text = replaced(read_text(path), "input_threshold_pct_fall : 45", "input_threshold_pct_fall : 40");
    CHECK_THROWS_MATCHES(read_header(parse_liberty(text, path), path), InputError,
                         MessageMatches(ContainsSubstring(path + ":") &&
                                        ContainsSubstring("input_threshold_pct_rise differs from input_threshold_pct_fall")));
}

TEST_CASE("the header at 398 K and 1.62 V", "[liberty]") {
    std::string path = cases + "header_tt.lib";
    auto header = read_header(read_liberty(path), path);
    Corner corner;
    corner.name = "age1e8_worst_398K_1v62";
    corner.temperature_k = 398;
    corner.vdd = 1.62;

    std::string text = header_text(header, corner, {{2, 3}}, "test header");
    auto library = parse_liberty(text + "}\n", "written.lib");

    CHECK(unquoted(library.names.at(0)) == "justa_age1e8_worst_398K_1v62");
    CHECK_THAT(number_of(library, "nom_voltage"), WithinAbs(1.62, 1e-12));
    CHECK_THAT(number_of(library, "nom_temperature"), WithinAbs(125, 1e-12));
    CHECK(unquoted(library.simple("default_operating_conditions")) == corner.name);

    SECTION("one set of operating conditions, the corner's") {
        CHECK(library.all("operating_conditions").size() == 1);
        auto conditions = library.named("operating_conditions", corner.name);
        REQUIRE(conditions);
        CHECK_THAT(number_of(*conditions, "voltage"), WithinAbs(1.62, 1e-12));
        CHECK_THAT(number_of(*conditions, "temperature"), WithinAbs(125, 1e-12));
    }
    SECTION("supplies at vdd, grounds at 0 V") {
        std::map<std::string, double> supplies;
        for (auto &attribute : library.attributes)
            if (attribute.name == "voltage_map") {
                REQUIRE(attribute.values.size() == 2);
                double volts = 0;
                REQUIRE(parse_number(attribute.values[1], volts));
                supplies[unquoted(attribute.values[0])] = volts;
            }
        CHECK(supplies.size() == 5);
        for (auto name : {"VPWR", "VPB", "KAPWR"})
            CHECK_THAT(supplies[name], WithinAbs(1.62, 1e-12));
        for (auto name : {"VGND", "VNB"})
            CHECK(supplies[name] == 0.0);
    }
    SECTION("no value of the tt corner is left") {
        std::vector<Found> found;
        numbers_in(library, found);
        CHECK(found.size() > 20);
        for (auto &item : found) {
            INFO(item.where << " " << item.value);
            CHECK(std::abs(item.value - 1.8) > 1e-9);
            CHECK(std::abs(item.value - 25) > 1e-9);
        }
    }
    SECTION("thresholds, units and the driver waveform are copied") {
        CHECK(number_of(library, "input_threshold_pct_rise") == 45);
        CHECK(number_of(library, "slew_upper_threshold_pct_fall") == 70);
        CHECK(library.simple("time_unit") == "\"1ns\"");
        CHECK(library.named("normalized_driver_waveform", "test_driver_ramp"));
        CHECK(library.named("lu_table_template", "test_driver_ramp"));
        CHECK(library.named("lu_table_template", "del_1_2_3"));
        CHECK(library.named("power_lut_template", "power_outputs_2_3"));
    }
}

TEST_CASE("the header must count time in ns", "[liberty]") {
    std::string path = cases + "header_tt.lib";
    std::string text = replaced(read_text(path), "time_unit : \"1ns\"", "time_unit : \"1ps\"");
    auto header = read_header(parse_liberty(text, path), path);
    Corner corner{"age0_298K_1v80", "0 s", 0, "", 298, 1.8};
    CHECK_THROWS_MATCHES(header_text(header, corner, {{2, 3}}, "test header"), std::invalid_argument,
                         MessageMatches(ContainsSubstring(path + ": time_unit is not \"1ns\"")));
}

// CELLS

TEST_CASE("a cell definition is read", "[liberty]") {
    std::string path = cases + "inverter_definition.lib";
    auto cell = read_cell(read_liberty(path), "test_inv_1", path);

    CHECK(cell.area == 3.75);
    CHECK(cell.driver_waveform_rise == "ramp");
    REQUIRE(cell.pg_pins.size() == 2);
    CHECK(cell.pg_pins[1].name == "VPWR");
    CHECK(cell.pg_pins[1].related_bias_pin == "VPB");
    CHECK(cell.inputs() == std::vector<std::string>{"A"});
    CHECK(cell.outputs() == std::vector<std::string>{"Y"});
    CHECK(cell.pin("Y").function == "(!A)");
    REQUIRE(cell.arcs.size() == 1);
    CHECK(cell.arcs[0].related == "A");
    CHECK(cell.arcs[0].sense == "negative_unate");
    CHECK(cell.arcs[0].type == "combinational");
    CHECK_THROWS_MATCHES(read_cell(read_liberty(path), "test_buf_1", path), InputError,
                         MessageMatches(ContainsSubstring(path + ": has no cell test_buf_1")));
}

TEST_CASE("a kit cell has a grid for each output and related pin, which its tables must share", "[liberty][grid]") {
    std::string path = cases + "grids_by_related_pin.lib";
    auto cell = read_cell(read_liberty(path), "test_nand2_1", path);
    REQUIRE(cell.grids.size() == 2);
    CHECK(cell.grids.at({"Y", "A"}).slew_ns == std::vector<double>{0.01, 1.5});
    CHECK(cell.grids.at({"Y", "A"}).load_pf == std::vector<double>{0.0005, 0.05});
    CHECK(cell.grids.at({"Y", "B"}).slew_ns == std::vector<double>{0.01, 0.2, 1.5});
    CHECK(cell.grids.at({"Y", "B"}).load_pf == std::vector<double>{0.0005, 0.06});
    CHECK_THROWS_MATCHES(read_cell(read_liberty(path), "test_nand2_2", path), InputError,
                         MessageMatches(ContainsSubstring(path + ":41: tables of Y related to A do not share one grid")));
}

namespace {

CellInfo hand_inverter() {
    CellInfo cell;
    cell.name = "test_inv_1";
    cell.area = 3.75;
    cell.footprint = "inv";
    cell.pg_pins = {{"VGND", "primary_ground", "VGND", "VNB", ""}, {"VPWR", "primary_power", "VPWR", "VPB", ""}};
    cell.pins = {{"A", "input", "", "VPWR", "VGND", "", false}, {"Y", "output", "(!A)", "VPWR", "VGND", "(!VPWR + VGND)", false}};
    cell.arcs = {{"Y", "A", "negative_unate", "combinational"}};
    return cell;
}

Table hand_table(double base) {
    Table table;
    table.index_1 = {0.01, 0.5};
    table.index_2 = {0.0005, 0.01, 0.1};
    table.values = {{base + 0.0011, base + 0.0012, base + 0.0013}, {base + 0.0021, base + 0.0022, base + 0.0023}};
    return table;
}

CellResult hand_result() {
    ArcResult arc;
    arc.output = "Y";
    arc.related = "A";
    arc.sense = "negative_unate";
    arc.type = "combinational";
    arc.cell_rise = hand_table(0.1);
    arc.cell_fall = hand_table(0.2);
    arc.rise_transition = hand_table(0.3);
    arc.fall_transition = hand_table(0.4);
    arc.rise_power = hand_table(0.5);
    arc.fall_power = hand_table(0.6);

    CellResult result;
    result.cell = "test_inv_1";
    result.corner = "age0_298K_1v80";
    result.capacitance_pf["A"] = {0.0021, 0.0025};
    result.capacitance_largest_pf["A"] = {0.0024, 0.0026};
    result.leakage_nw = {{"!A", 0.75}, {"A", 1.25}};
    result.arcs = {arc};
    return result;
}

const std::pair<const char *, Table ArcResult::*> arc_tables[] = {{"cell_rise", &ArcResult::cell_rise},
                                                                   {"cell_fall", &ArcResult::cell_fall},
                                                                   {"rise_transition", &ArcResult::rise_transition},
                                                                   {"fall_transition", &ArcResult::fall_transition},
                                                                   {"rise_power", &ArcResult::rise_power},
                                                                   {"fall_power", &ArcResult::fall_power}};

}  // namespace

TEST_CASE("a cell written by hand is read back", "[liberty]") {
    auto cell = hand_inverter();
    auto result = hand_result();
    const ArcResult &arc = result.arcs[0];

    auto library = parse_liberty("library (x) {" + cell_text(cell, result) + "}", "cell.lib");
    auto group = library.named("cell", "test_inv_1");
    REQUIRE(group);

    CHECK(number_of(*group, "area") == 3.75);
    CHECK_THAT(number_of(*group, "cell_leakage_power"), WithinAbs(1.0, 1e-12));
    CHECK(group->all("leakage_power").size() == 2);

    auto input = group->named("pin", "A");
    REQUIRE(input);
    CHECK_THAT(number_of(*input, "capacitance"), WithinAbs(0.0023, 1e-12));
    CHECK_THAT(number_of(*input, "rise_capacitance"), WithinAbs(0.0021, 1e-12));
    CHECK_THAT(number_of(*input, "fall_capacitance"), WithinAbs(0.0025, 1e-12));
    // Both ends are the largest, so that early analysis loads it too
    for (auto [name, largest] : {std::pair{"rise_capacitance_range", 0.0024}, std::pair{"fall_capacitance_range", 0.0026}}) {
        INFO(name);
        auto range = input->attribute(name);
        REQUIRE(range);
        CHECK(range->complex);
        REQUIRE(range->values.size() == 2);
        CHECK_THAT(std::stod(range->values[0]), WithinAbs(largest, 1e-12));
        CHECK_THAT(std::stod(range->values[1]), WithinAbs(largest, 1e-12));
    }

    auto output = group->named("pin", "Y");
    REQUIRE(output);
    CHECK(unquoted(output->simple("function")) == "(!A)");
    auto timing = output->first("timing");
    REQUIRE(timing);
    CHECK(unquoted(timing->simple("related_pin")) == "A");
    CHECK(unquoted(timing->simple("timing_sense")) == "negative_unate");

    auto power = output->first("internal_power");
    REQUIRE(power);
    std::vector<std::pair<const LibGroup *, std::pair<const char *, const Table *>>> tables = {
        {timing, {"cell_rise", &arc.cell_rise}},
        {timing, {"cell_fall", &arc.cell_fall}},
        {timing, {"rise_transition", &arc.rise_transition}},
        {timing, {"fall_transition", &arc.fall_transition}},
        {power, {"rise_power", &arc.rise_power}},
        {power, {"fall_power", &arc.fall_power}}};
    for (auto &[parent, entry] : tables) {
        auto [kind, expected] = entry;
        INFO(kind);
        auto found = parent->first(kind);
        REQUIRE(found);
        Table read = table_of(*found, "cell.lib");
        CHECK(read.index_1 == expected->index_1);
        CHECK(read.index_2 == expected->index_2);
        REQUIRE(read.values.size() == 2);
        for (size_t i = 0; i < 2; ++i)
            for (size_t j = 0; j < 3; ++j)
                CHECK_THAT(read.values[i][j], WithinAbs(expected->values[i][j], 1e-12));
    }
}

// MAX CAPACITANCE

TEST_CASE("max_capacitance from the transition at the largest input slew", "[liberty]") {
    auto library = read_liberty(cases + "transition_max_load.lib");
    Table rise = table_of(*library.first("rise_transition"), "rise_transition");
    Table fall = table_of(*library.first("fall_transition"), "fall_transition");

    SECTION("inside an interval, by hand") {
        // rise reaches 1.5 ns a quarter of the way from 0.5 to 1.0 pF, fall halfway
        CHECK_THAT(max_capacitance_pf(rise, 1.5), WithinAbs(0.625, 1e-12));
        CHECK_THAT(max_capacitance_pf(fall, 1.5), WithinAbs(0.75, 1e-12));
    }
    SECTION("a limit on a grid value stops there, and just below it stops earlier") {
        CHECK_THAT(max_capacitance_pf(rise, 1.4), WithinAbs(0.5, 1e-12));
        CHECK(max_capacitance_pf(rise, 1.3999) < 0.5);
    }
    SECTION("every load within the limit gives the last load, never more") {
        CHECK_THAT(max_capacitance_pf(rise, 1.8), WithinAbs(1.0, 1e-12));
        CHECK_THAT(max_capacitance_pf(rise, 2.5), WithinAbs(1.0, 1e-12));
        CHECK(max_capacitance_pf(rise, 1.7999) < 1.0);
    }
    SECTION("a miss at the lightest load fails") {
        CHECK_NOTHROW(max_capacitance_pf(rise, 0.2));
        CHECK_THROWS_MATCHES(max_capacitance_pf(rise, 0.1999), std::invalid_argument,
                             MessageMatches(ContainsSubstring("at the lightest load is past max_transition 0.1999 ns")));
    }
    SECTION("rows of the quickest slew do not count") {
        Table quick = rise;
        quick.values[0] = {1.9, 1.9, 1.9, 1.9};
        CHECK_THAT(max_capacitance_pf(quick, 1.5), WithinAbs(0.625, 1e-12));
    }
    SECTION("a garbled table fails") {
        Table empty;
        CHECK_THROWS_MATCHES(max_capacitance_pf(empty, 1.5), std::invalid_argument,
                             MessageMatches(ContainsSubstring("a transition table without rows")));
        Table ragged = rise;
        ragged.values.back().pop_back();
        CHECK_THROWS_MATCHES(max_capacitance_pf(ragged, 1.5), std::invalid_argument,
                             MessageMatches(ContainsSubstring("a transition table without rows")));
    }
}

TEST_CASE("the written max_capacitance is the lesser of rise and fall, in both orders", "[liberty]") {
    auto library = read_liberty(cases + "transition_max_load.lib");
    Table rise = table_of(*library.first("rise_transition"), "rise_transition");
    Table fall = table_of(*library.first("fall_transition"), "fall_transition");

    CellInfo cell;
    cell.name = "test_inv_1";
    cell.area = 3.75;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND", "VNB", ""}, {"VPWR", "primary_power", "VPWR", "VPB", ""}};
    cell.pins = {{"A", "input", "", "VPWR", "VGND", "", false}, {"Y", "output", "(!A)", "VPWR", "VGND", "", false}};
    cell.arcs = {{"Y", "A", "negative_unate", "combinational"}};
    CellResult result;
    result.cell = "test_inv_1";
    result.capacitance_pf["A"] = {0.0021, 0.0025};
    result.capacitance_largest_pf["A"] = {0.0021, 0.0025};
    result.leakage_nw = {{"!A", 0.75}, {"A", 1.25}};

    for (bool swapped : {false, true}) {
        INFO((swapped ? "fall table slower" : "rise table slower"));
        ArcResult arc;
        arc.output = "Y";
        arc.related = "A";
        arc.sense = "negative_unate";
        arc.type = "combinational";
        arc.cell_rise = arc.cell_fall = arc.rise_power = arc.fall_power = rise;
        arc.rise_transition = swapped ? fall : rise;
        arc.fall_transition = swapped ? rise : fall;
        result.arcs = {arc};
        auto written = parse_liberty("library (x) {" + cell_text(cell, result) + "}", "cell.lib");
        auto pin = written.named("cell", "test_inv_1")->named("pin", "Y");
        REQUIRE(pin);
        CHECK_THAT(number_of(*pin, "max_capacitance"), WithinAbs(0.625, 1e-9));
        CHECK_THAT(number_of(*written.named("cell", "test_inv_1")->named("pin", "A"), "max_transition"), WithinAbs(1.5, 1e-9));
    }
}

// GARBLED TABLES

TEST_CASE("a hand-made cell is written whole", "[liberty]") {
    REQUIRE_NOTHROW(cell_text(hand_inverter(), hand_result()));
}

TEST_CASE("the writer refuses a garbled transition table", "[liberty]") {
    auto cell = hand_inverter();
    for (auto kind : {&ArcResult::rise_transition, &ArcResult::fall_transition}) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;
        std::string name = kind == &ArcResult::rise_transition ? "rise_transition" : "fall_transition";

        std::string where = "test_inv_1 A to Y " + name + ": ";

        DYNAMIC_SECTION(name << " with a short last row") {
            table.values.back().pop_back();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a row of 2 values for 3 of index_2")));
        }
        DYNAMIC_SECTION(name << " with a long last row") {
            table.values.back().push_back(0.9);
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a row of 4 values for 3 of index_2")));
        }
        DYNAMIC_SECTION(name << " without rows") {
            table.values.clear();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "0 rows for 2 values of index_1")));
        }
        DYNAMIC_SECTION(name << " with an empty index_2") {
            table.index_2.clear();
            for (auto &row : table.values)
                row.clear();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "index_2 is empty or not finite")));
        }
        DYNAMIC_SECTION(name << " past max_transition at the lightest load") {
            table.values.back()[0] = 0.5001;
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring("past max_transition")));
        }
        DYNAMIC_SECTION(name << " at max_transition at the lightest load") {
            table.values.back() = {0.5, 0.5, 0.5};
            REQUIRE_NOTHROW(cell_text(cell, result));
        }
    }
}

TEST_CASE("the writer refuses results that do not fit the cell", "[liberty]") {
    auto cell = hand_inverter();
    auto result = hand_result();

    SECTION("results of another cell") {
        result.cell = "test_inv_2";
        REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                               MessageMatches(ContainsSubstring("results of test_inv_2 given for test_inv_1")));
    }
    SECTION("no leakage") {
        result.leakage_nw.clear();
        REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                               MessageMatches(ContainsSubstring("test_inv_1 has no leakage")));
    }
    SECTION("an input without capacitance") {
        result.capacitance_pf.clear();
        REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                               MessageMatches(ContainsSubstring("pin A has no measured capacitance")));
    }
    SECTION("an input with an arc but no largest capacitance") {
        result.capacitance_largest_pf.clear();
        REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                               MessageMatches(ContainsSubstring("pin A has arcs but no largest capacitance")));
    }
    SECTION("a largest capacitance just below the written one") {
        auto &largest = result.capacitance_largest_pf["A"];
        for (auto [edge, value, message] : {std::tuple{0, 0.0020999999, "rise_capacitance 0.0021 lies above its largest"},
                                            std::tuple{1, 0.0024999999, "fall_capacitance 0.0025 lies above its largest"}}) {
            double kept = largest[edge];
            largest[edge] = value;
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument, MessageMatches(ContainsSubstring(message)));
            largest[edge] = kept;
        }
        REQUIRE_NOTHROW(cell_text(cell, result));
    }
    SECTION("an output without an arc") {
        result.arcs.clear();
        REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                               MessageMatches(ContainsSubstring("output Y has no arc")));
    }
}

TEST_CASE("a written table with rows unlike index_1 is refused", "[liberty]") {
    auto cell = hand_inverter();
    for (auto [name, kind] : arc_tables) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;

        std::string where = std::string("test_inv_1 A to Y ") + name + ": ";

        DYNAMIC_SECTION(name << " with a row more") {
            table.values.push_back(table.values.back());
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "3 rows for 2 values of index_1")));
        }
        DYNAMIC_SECTION(name << " with a row less") {
            table.values.pop_back();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "1 rows for 2 values of index_1")));
        }
    }
}

TEST_CASE("a written row unlike index_2 is refused", "[liberty]") {
    auto cell = hand_inverter();
    for (auto [name, kind] : arc_tables) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;

        std::string where = std::string("test_inv_1 A to Y ") + name + ": ";

        DYNAMIC_SECTION(name << " with a short first row") {
            table.values.front().pop_back();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a row of 2 values for 3 of index_2")));
        }
        DYNAMIC_SECTION(name << " with a long first row") {
            table.values.front().push_back(0.9);
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a row of 4 values for 3 of index_2")));
        }
    }
}

TEST_CASE("a written table with an empty index is refused", "[liberty]") {
    auto cell = hand_inverter();
    for (auto [name, kind] : arc_tables) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;

        std::string where = std::string("test_inv_1 A to Y ") + name + ": ";

        DYNAMIC_SECTION(name << " with an empty index_1") {
            table.index_1 = std::vector<double>();
            table.values.clear();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "index_1 is empty or not finite")));
        }
        DYNAMIC_SECTION(name << " with an empty index_2") {
            table.index_2.clear();
            for (auto &row : table.values)
                row.clear();
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "index_2 is empty or not finite")));
        }
    }
}

TEST_CASE("a written index that does not rise is refused", "[liberty]") {
    auto cell = hand_inverter();
    for (auto [name, kind] : arc_tables) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;

        std::string where = std::string("test_inv_1 A to Y ") + name + ": ";

        DYNAMIC_SECTION(name << " with index_1 falling") {
            std::swap(table.index_1[0], table.index_1[1]);
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "index_1 does not rise")));
        }
        DYNAMIC_SECTION(name << " with index_2 falling") {
            std::swap(table.index_2[0], table.index_2[1]);
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "index_2 does not rise")));
        }
    }
}

TEST_CASE("a written value that is not a number is refused", "[liberty]") {
    auto cell = hand_inverter();
    for (auto [name, kind] : arc_tables) {
        auto result = hand_result();
        Table &table = result.arcs[0].*kind;

        std::string where = std::string("test_inv_1 A to Y ") + name + ": ";

        DYNAMIC_SECTION(name << " holding nan") {
            table.values[0][1] = std::nan("");
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a value is not finite")));
        }
        DYNAMIC_SECTION(name << " holding inf") {
            table.values[0][1] = HUGE_VAL;
            REQUIRE_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                                   MessageMatches(ContainsSubstring(where + "a value is not finite")));
        }
    }
}

// NON-UNATE PINS

TEST_CASE("a non-unate pin takes two timing groups and one internal_power of the larger energy", "[liberty]") {
    CellInfo cell = hand_inverter();
    cell.name = "test_xor2_1";
    cell.pins = {{"A", "input", "", "VPWR", "VGND", "", false},
                 {"B", "input", "", "VPWR", "VGND", "", false},
                 {"Y", "output", "(A^B)", "VPWR", "VGND", "", false}};
    auto result = hand_result();
    result.cell = "test_xor2_1";
    result.capacitance_pf["B"] = {0.0022, 0.0024};
    result.capacitance_largest_pf["B"] = {0.0022, 0.0024};
    ArcResult positive = result.arcs[0], negative = result.arcs[0];
    positive.sense = "positive_unate";
    negative.sense = "negative_unate";
    negative.cell_rise = hand_table(0.7);
    positive.rise_power.values[0][0] = 0.9;   // the larger at the first entry
    negative.rise_power.values[1][2] = 0.95;  // and at the last
    ArcResult from_b = result.arcs[0];
    from_b.related = "B";
    result.arcs = {positive, negative, from_b};

    auto library = parse_liberty("library (x) {" + cell_text(cell, result) + "}", "cell.lib");
    auto output = library.named("cell", "test_xor2_1")->named("pin", "Y");
    REQUIRE(output);
    auto timings = output->all("timing");
    REQUIRE(timings.size() == 3);
    CHECK(unquoted(timings[0]->simple("timing_sense")) == "positive_unate");
    CHECK(unquoted(timings[1]->simple("timing_sense")) == "negative_unate");
    CHECK(number_list(timings[1]->first("cell_rise")->attribute("values")->values.at(0), "cell_rise").at(0) ==
          Catch::Approx(0.7011));

    auto powers = output->all("internal_power");
    REQUIRE(powers.size() == 2);
    CHECK(unquoted(powers[0]->simple("related_pin")) == "A");
    auto rise = powers[0]->first("rise_power")->attribute("values")->values;
    CHECK(number_list(rise.at(0), "rise_power").at(0) == Catch::Approx(0.9));
    CHECK(number_list(rise.at(1), "rise_power").at(2) == Catch::Approx(0.95));
    CHECK(number_list(rise.at(0), "rise_power").at(1) == Catch::Approx(0.5012));
    CHECK(unquoted(powers[1]->simple("related_pin")) == "B");
}

// TABLE SIZES

namespace {

std::vector<double> spread(double first, double last, size_t count) {
    std::vector<double> axis;
    for (size_t step = 0; step < count; ++step)
        axis.push_back(first * std::pow(last / first, double(step) / double(count - 1)));
    return axis;
}

Table grid_table(const Grid &grid, double base) {
    Table table{grid.slew_ns, grid.load_pf, {}};
    for (double slew : grid.slew_ns) {
        table.values.emplace_back();
        for (double load : grid.load_pf)
            table.values.back().push_back(base + 0.2 * slew + 5 * load);
    }
    return table;
}

struct SizedCell {
    CellInfo cell;
    CellResult result;
    Grids grids;
};

// A nand2 whose timing groups each have a grid of their own size
SizedCell two_size_nand(TableSize from_a, TableSize from_b) {
    SizedCell sized;
    sized.cell = hand_inverter();
    sized.cell.name = "test_nand2_1";
    sized.cell.pins = {{"A", "input", "", "VPWR", "VGND", "", false},
                       {"B", "input", "", "VPWR", "VGND", "", false},
                       {"Y", "output", "!(A&B)", "VPWR", "VGND", "", false}};
    sized.cell.arcs = {{"Y", "A", "negative_unate", "combinational"}, {"Y", "B", "negative_unate", "combinational"}};
    sized.result = hand_result();
    sized.result.cell = "test_nand2_1";
    sized.result.capacitance_pf["B"] = {0.0022, 0.0024};
    sized.result.capacitance_largest_pf["B"] = {0.0022, 0.0024};
    sized.result.arcs.clear();

    for (auto [related, size] : {std::pair{"A", from_a}, std::pair{"B", from_b}}) {
        Grid grid{spread(0.01, 1.5, size.first), spread(0.0005, 0.2, size.second)};
        sized.grids[{"Y", related}] = grid;
        ArcResult arc;
        arc.output = "Y";
        arc.related = related;
        arc.sense = "negative_unate";
        arc.type = "combinational";
        double base = 0;
        for (auto [name, kind] : arc_tables)
            arc.*kind = grid_table(grid, base += 0.01);
        sized.result.arcs.push_back(arc);
    }
    return sized;
}

std::string size_name(TableSize size) { return std::to_string(size.first) + "_" + std::to_string(size.second); }

size_t count_of(const LibGroup &group, const std::string &name) {
    auto attribute = group.attribute(name);
    INFO(group.type << " " << name);
    REQUIRE(attribute);
    return number_list(attribute->values.at(0), name).size();
}

}  // namespace

TEST_CASE("each table of a cell of two sizes names the template of its own size", "[liberty]") {
    std::string path = cases + "header_tt.lib";
    auto header = read_header(read_liberty(path), path);
    Corner corner{"age0_298K_1v80", "0 s", 0, "", 298, 1.8};

    for (auto [from_a, from_b] : {std::pair{TableSize{9, 11}, TableSize{13, 8}}, std::pair{TableSize{13, 8}, TableSize{9, 11}}}) {
        DYNAMIC_SECTION("A " << size_name(from_a) << ", B " << size_name(from_b)) {
            auto sized = two_size_nand(from_a, from_b);
            auto sizes = sizes_of(sized.grids);
            REQUIRE(sizes == std::set<TableSize>{{9, 11}, {13, 8}});
            std::string text = header_text(header, corner, sizes, "test header") + cell_text(sized.cell, sized.result) + "}\n";
            auto library = parse_liberty(text, "written.lib");

            // Templates of the header
            std::set<std::string> delay, power;
            for (auto *group : library.all("lu_table_template"))
                delay.insert(unquoted(group->names.at(0)));
            for (auto *group : library.all("power_lut_template"))
                power.insert(unquoted(group->names.at(0)));
            CHECK(delay == std::set<std::string>{"del_1_9_11", "del_1_13_8", "test_driver_ramp"});
            CHECK(power == std::set<std::string>{"power_outputs_9_11", "power_outputs_13_8"});
            for (auto size : sizes) {
                INFO(size_name(size));
                auto delay_shape = library.named("lu_table_template", "del_1_" + size_name(size));
                auto power_shape = library.named("power_lut_template", "power_outputs_" + size_name(size));
                REQUIRE(delay_shape);
                REQUIRE(power_shape);
                CHECK(unquoted(delay_shape->simple("variable_1")) == "input_net_transition");
                CHECK(unquoted(power_shape->simple("variable_1")) == "input_transition_time");
                for (auto *shape : {delay_shape, power_shape}) {
                    CHECK(unquoted(shape->simple("variable_2")) == "total_output_net_capacitance");
                    CHECK(count_of(*shape, "index_1") == size.first);
                    CHECK(count_of(*shape, "index_2") == size.second);
                }
            }

            // Tables of the cell
            auto output = library.named("cell", "test_nand2_1")->named("pin", "Y");
            REQUIRE(output);
            std::map<std::string, TableSize> own = {{"A", from_a}, {"B", from_b}};
            size_t tables = 0;
            for (auto [type, shape_type, prefix] : {std::tuple{"timing", "lu_table_template", "del_1_"},
                                                    std::tuple{"internal_power", "power_lut_template", "power_outputs_"}})
                for (auto *group : output->all(type)) {
                    std::string related = unquoted(group->simple("related_pin"));
                    TableSize size = own.at(related);
                    for (auto &table : group->groups) {
                        INFO(type << " " << related << " " << table.type);
                        std::string name = unquoted(table.names.at(0));
                        CHECK(name == prefix + size_name(size));
                        auto shape = library.named(shape_type, name);
                        REQUIRE(shape);
                        Table read = table_of(table, "written.lib");
                        CHECK(read.index_1.size() == size.first);
                        CHECK(read.index_2.size() == size.second);
                        CHECK(count_of(*shape, "index_1") == read.index_1.size());
                        CHECK(count_of(*shape, "index_2") == read.index_2.size());
                        ++tables;
                    }
                }
            CHECK(tables == 12);
        }
    }
}

TEST_CASE("a cell of two sizes refuses a table unlike its index and power groups apart", "[liberty]") {
    auto sized = two_size_nand({9, 11}, {13, 8});
    ArcResult &from_a = sized.result.arcs[0], &from_b = sized.result.arcs[1];
    REQUIRE_NOTHROW(cell_text(sized.cell, sized.result));

    SECTION("a 13 by 8 table with a short last row") {
        from_b.cell_rise.values.back().pop_back();
        CHECK_THROWS_MATCHES(cell_text(sized.cell, sized.result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_nand2_1 B to Y cell_rise: a row of 7 values for 8 of index_2")));
    }
    SECTION("a 9 by 11 table with a row more") {
        from_a.fall_power.values.push_back(from_a.fall_power.values.back());
        CHECK_THROWS_MATCHES(cell_text(sized.cell, sized.result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_nand2_1 A to Y fall_power: 10 rows for 9 values of index_1")));
    }
    SECTION("a 9 by 11 table on the 13 by 8 index_2") {
        from_a.rise_transition.index_2 = from_b.rise_transition.index_2;
        CHECK_THROWS_MATCHES(cell_text(sized.cell, sized.result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_nand2_1 A to Y rise_transition: a row of 11 values for 8 of index_2")));
    }

    // A non-unate pin's two groups share the grid of their output and related pin, and so their power tables
    SECTION("two groups of one related pin on one grid") {
        from_b = from_a;
        from_b.sense = "positive_unate";
        CHECK_NOTHROW(cell_text(sized.cell, sized.result));
    }
    SECTION("two groups of one related pin on grids of two sizes") {
        from_b.related = "A";
        from_b.sense = "positive_unate";
        CHECK_THROWS_MATCHES(cell_text(sized.cell, sized.result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("power tables of one pin do not share a grid")));
    }
}

// CLOCKED CELLS
namespace {

CellInfo latch_definition(const std::string &name) {
    return read_cell(read_liberty(cases + "latch_definition.lib"), name, cases + "latch_definition.lib");
}

CellResult latch_result() {
    CellResult result;
    result.cell = "test_latch_1";
    result.corner = "age0_298K_1v80";
    result.capacitance_pf = {{"BL", {0.0038, 0.0039}}, {"BLB", {0.0038, 0.0039}}, {"SAE", {0.0036, 0.0035}}};
    result.capacitance_largest_pf = {{"SAE", {0.0037, 0.0035}}};
    result.leakage_nw = {{"BL&!BLB&!SAE", 0.24}, {"!BL&BLB&!SAE", 0.24}};
    for (auto output : {"OUT", "OUTB"}) {
        ArcResult arc;
        arc.output = output;
        arc.related = "SAE";
        arc.type = "rising_edge";
        arc.cell_fall = hand_table(0.1);
        arc.fall_transition = hand_table(0.05);
        arc.rise_power = hand_table(0.02);
        arc.fall_power = hand_table(0.01);
        result.arcs.push_back(arc);
    }
    return result;
}

}  // namespace

TEST_CASE("a clocked cell definition is read", "[liberty][edge]") {
    auto cell = latch_definition("test_latch_1");
    REQUIRE(cell.ff);
    CHECK(cell.ff->iq == "IQ");
    CHECK(cell.ff->iqn == "IQN");
    CHECK(cell.ff->clocked_on == "SAE");
    CHECK(cell.ff->next_state == "BL");
    CHECK(cell.pin("SAE").clock);
    REQUIRE(cell.arcs.size() == 2);
    CHECK(cell.arcs[0].type == "rising_edge");
    CHECK(cell.arcs[0].sense.empty());

    SECTION("a rising_edge arc from a pin that clocks nothing") {
        CHECK_THROWS_MATCHES(latch_definition("test_unclocked_1"), InputError,
                             MessageMatches(ContainsSubstring("rising_edge from D, which clocks no ff")));
    }
    SECTION("the output's return as the clock falls") {
        auto with_return = latch_definition("test_return_1");
        REQUIRE(with_return.arcs.size() == 2);
        CHECK(with_return.arcs[1].type == "combinational_rise");
        CHECK(with_return.arcs[1].sense == "negative_unate");
        for (auto name : {"test_return_first_1", "test_return_positive_1"})
            CHECK_THROWS_MATCHES(latch_definition(name), InputError,
                                 MessageMatches(ContainsSubstring("must be negative_unate and follow its rising_edge group")));
    }
}

TEST_CASE("an edge arc is written with the tables of its output edge", "[liberty][edge]") {
    auto cell = latch_definition("test_latch_1");
    auto result = latch_result();
    std::string text = cell_text(cell, result);
    auto library = parse_liberty("library (part) {\n" + text + "}\n", "written");
    auto written = library.named("cell", "test_latch_1");
    REQUIRE(written);

    auto ff = written->first("ff");
    REQUIRE(ff);
    CHECK(ff->names == std::vector<std::string>{"\"IQ\"", "\"IQN\""});
    CHECK(unquoted(ff->simple("clocked_on")) == "SAE");
    CHECK(unquoted(ff->simple("next_state")) == "BL");
    CHECK(unquoted(written->named("pin", "SAE")->simple("clock")) == "true");
    CHECK(std::stod(written->named("pin", "BL")->simple("fall_capacitance")) == 0.0039);
    // A data pin has no arc, so no range; the clock's comes from its edges
    CHECK_FALSE(written->named("pin", "BL")->attribute("rise_capacitance_range"));
    CHECK(written->named("pin", "SAE")->attribute("fall_capacitance_range")->values ==
          std::vector<std::string>{"0.0035000000", "0.0035000000"});

    auto out = written->named("pin", "OUT");
    auto timing = out->first("timing");
    CHECK(unquoted(timing->simple("timing_type")) == "rising_edge");
    CHECK_FALSE(timing->attribute("timing_sense"));
    CHECK(timing->first("cell_fall"));
    CHECK(timing->first("fall_transition"));
    CHECK_FALSE(timing->first("cell_rise"));
    CHECK_FALSE(timing->first("rise_transition"));
    auto power = out->first("internal_power");
    CHECK(power->first("rise_power"));
    CHECK(power->first("fall_power"));

    SECTION("a delay without its transition") {
        result.arcs[1].fall_transition = Table{};
        CHECK_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("SAE to OUTB lacks a delay or its transition")));
    }
    SECTION("an edge arc without energy") {
        result.arcs[0].rise_power = Table{};
        CHECK_THROWS_MATCHES(cell_text(cell, result), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_latch_1 SAE to OUT rise_power: index_1 is empty or not finite")));
    }
    SECTION("a combinational arc without cell_rise") {
        auto inverter = hand_result();
        inverter.arcs[0].cell_rise = Table{};
        inverter.arcs[0].rise_transition = Table{};
        CHECK_THROWS_MATCHES(cell_text(hand_inverter(), inverter), std::invalid_argument,
                             MessageMatches(ContainsSubstring("test_inv_1 A to Y cell_rise: index_1 is empty or not finite")));
    }
}
