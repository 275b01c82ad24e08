#include "liberty/writer.h"

#include "common/files.h"

#include <fmt/format.h>
#include <algorithm>
#include <numeric>
#include <stdexcept>
#include <tuple>

namespace justa {

namespace {

const char *copied_attributes[] = {
    "technology", "delay_model", "bus_naming_style", "time_unit", "voltage_unit", "leakage_power_unit",
    "current_unit", "pulling_resistance_unit", "capacitive_load_unit", "default_cell_leakage_power",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
    "default_leakage_power_density", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise"};

// Our numbers are written in these units, so the header must state them
const std::pair<const char *, const char *> required_units[] = {
    {"time_unit", "\"1ns\""}, {"voltage_unit", "\"1V\""}, {"leakage_power_unit", "\"1nW\""}};

std::string indent(int depth) { return std::string(size_t(depth) * 4, ' '); }

std::string attribute_text(const LibAttribute &attribute, int depth) {
    if (!attribute.complex)
        return indent(depth) + attribute.name + " : " + attribute.values.at(0) + ";\n";
    std::string args;
    for (auto &value : attribute.values)
        args += (args.empty() ? "" : ", ") + value;
    return indent(depth) + attribute.name + "(" + args + ");\n";
}

std::string group_text(const LibGroup &group, int depth) {
    std::string names;
    for (auto &name : group.names)
        names += (names.empty() ? "" : ", ") + name;
    std::string out = indent(depth) + group.type + " (" + names + ") {\n";
    for (auto &attribute : group.attributes)
        out += attribute_text(attribute, depth + 1);
    for (auto &child : group.groups)
        out += group_text(child, depth + 1);
    return out + indent(depth) + "}\n";
}

std::string number(double value) { return fmt::format("{:.10f}", value); }

std::string joined(const std::vector<double> &values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

std::string delay_template(const Table &table) {
    return fmt::format("del_1_{}_{}", table.index_1.size(), table.index_2.size());
}

std::string power_template(const Table &table) {
    return fmt::format("power_outputs_{}_{}", table.index_1.size(), table.index_2.size());
}

std::string table_text(const std::string &kind, const std::string &template_name, const Table &table, int depth) {
    std::string out = indent(depth) + kind + " (\"" + template_name + "\") {\n";
    out += indent(depth + 1) + "index_1(\"" + joined(table.index_1) + "\");\n";
    out += indent(depth + 1) + "index_2(\"" + joined(table.index_2) + "\");\n";
    out += indent(depth + 1) + "values(";
    for (size_t i = 0; i < table.values.size(); ++i) {
        out += (i ? ", \\\n" + indent(depth + 2) : "") + "\"" + joined(table.values[i]) + "\"";
    }
    return out + ");\n" + indent(depth) + "}\n";
}

std::string quoted(const std::string &text) { return "\"" + text + "\""; }

Table larger(const Table &one, const Table &other) {
    if (one.index_1 != other.index_1 || one.index_2 != other.index_2)
        throw std::invalid_argument("power tables of one pin do not share a grid");
    Table out = one;
    for (size_t i = 0; i < out.values.size(); ++i)
        for (size_t j = 0; j < out.values[i].size(); ++j)
            out.values[i][j] = std::max(one.values[i][j], other.values[i][j]);
    return out;
}

}  // namespace

double max_capacitance_pf(const Table &transition, double max_transition_ns) {
    if (transition.values.empty() || transition.index_2.empty() || transition.values.back().size() != transition.index_2.size())
        throw std::invalid_argument("a transition table without rows");
    const auto &loads = transition.index_2;
    const auto &slowest = transition.values.back();
    if (slowest[0] > max_transition_ns)
        throw std::invalid_argument(fmt::format("output transition {:g} ns at the lightest load is past max_transition {:g} ns",
                                                slowest[0], max_transition_ns));
    for (size_t j = 0; j + 1 < loads.size(); ++j)
        if (slowest[j + 1] > max_transition_ns)
            return loads[j] + (max_transition_ns - slowest[j]) / (slowest[j + 1] - slowest[j]) * (loads[j + 1] - loads[j]);
    return loads.back();
}

std::set<TableSize> sizes_of(const Grids &grids) {
    std::set<TableSize> sizes;
    for (auto &[pin, grid] : grids)
        sizes.insert({grid.slew_ns.size(), grid.load_pf.size()});
    return sizes;
}

std::string header_text(const Header &header, const Corner &corner, const std::set<TableSize> &sizes,
                        const std::string &note) {
    const LibGroup &library = header.library;
    for (auto [name, value] : required_units)
        if (library.simple(name) != value)
            throw std::invalid_argument(header.path + ": " + name + " is not " + value);
    auto load_unit = library.attribute("capacitive_load_unit");
    if (!load_unit || load_unit->values.size() != 2 || std::stod(load_unit->values[0]) != 1.0 ||
        lower(unquoted(load_unit->values[1])) != "pf")
        throw std::invalid_argument(header.path + ": capacitive_load_unit is not 1 pf");

    std::string out = "/* " + note + " */\n";
    out += "library (\"justa_" + corner.name + "\") {\n";
    for (auto name : copied_attributes) {
        auto attribute = library.attribute(name);
        if (!attribute)
            throw std::invalid_argument(header.path + " has no " + name);
        out += attribute_text(*attribute, 1);
    }

    // CORNER
    double celsius = corner.temperature_c();
    out += indent(1) + "nom_process : 1.0000000000;\n";
    out += indent(1) + "nom_temperature : " + number(celsius) + ";\n";
    out += indent(1) + "nom_voltage : " + number(corner.vdd) + ";\n";
    out += indent(1) + "default_operating_conditions : " + quoted(corner.name) + ";\n";
    out += indent(1) + "operating_conditions (" + quoted(corner.name) + ") {\n";
    out += indent(2) + "voltage : " + number(corner.vdd) + ";\n";
    out += indent(2) + "process : 1.0000000000;\n";
    out += indent(2) + "temperature : " + number(celsius) + ";\n";
    out += indent(2) + "tree_type : \"balanced_tree\";\n";
    out += indent(1) + "}\n";

    // Supplies keep the header's names; a supply that the header holds above 0 V is at the corner's vdd
    for (auto &attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw std::invalid_argument(header.path + ": voltage_map needs a name and a value");
        double volts = std::stod(attribute.values[1]);
        out += indent(1) + "voltage_map(" + attribute.values[0] + ", " + number(volts > 0 ? corner.vdd : 0.0) + ");\n";
    }

    // TEMPLATES
    for (auto [rows, columns] : sizes) {
        std::vector<double> first(rows), second(columns);
        std::iota(first.begin(), first.end(), 1.0);
        std::iota(second.begin(), second.end(), 1.0);
        auto index = [](const std::vector<double> &values) {
            std::string text;
            for (double value : values)
                text += (text.empty() ? "" : ", ") + fmt::format("{:g}", value);
            return text;
        };
        out += fmt::format("{}lu_table_template (\"del_1_{}_{}\") {{\n", indent(1), rows, columns);
        out += indent(2) + "variable_1 : \"input_net_transition\";\n";
        out += indent(2) + "variable_2 : \"total_output_net_capacitance\";\n";
        out += indent(2) + "index_1(\"" + index(first) + "\");\n" + indent(2) + "index_2(\"" + index(second) + "\");\n";
        out += indent(1) + "}\n";
        out += fmt::format("{}power_lut_template (\"power_outputs_{}_{}\") {{\n", indent(1), rows, columns);
        out += indent(2) + "variable_1 : \"input_transition_time\";\n";
        out += indent(2) + "variable_2 : \"total_output_net_capacitance\";\n";
        out += indent(2) + "index_1(\"" + index(first) + "\");\n" + indent(2) + "index_2(\"" + index(second) + "\");\n";
        out += indent(1) + "}\n";
    }

    // DRIVER WAVEFORM
    auto waveform = library.first("normalized_driver_waveform");
    if (!waveform || waveform->names.size() != 1)
        throw std::invalid_argument(header.path + " has no normalized_driver_waveform");
    auto waveform_template = library.named("lu_table_template", unquoted(waveform->names[0]));
    if (!waveform_template)
        throw std::invalid_argument(header.path + " has no template for its driver waveform");
    out += group_text(*waveform_template, 1);
    out += group_text(*waveform, 1);
    return out;
}

std::string cell_text(const CellInfo &cell, const CellResult &result) {
    if (result.cell != cell.name)
        throw std::invalid_argument("results of " + result.cell + " given for " + cell.name);
    if (result.leakage_nw.empty())
        throw std::invalid_argument(cell.name + " has no leakage");
    for (auto &arc : result.arcs)
        for (auto [kind, table] : {std::pair{"cell_rise", &arc.cell_rise}, std::pair{"cell_fall", &arc.cell_fall},
                                   std::pair{"rise_transition", &arc.rise_transition}, std::pair{"fall_transition", &arc.fall_transition},
                                   std::pair{"rise_power", &arc.rise_power}, std::pair{"fall_power", &arc.fall_power}}) {
            // Only an edge arc may lack the tables of one output edge, and never its power
            bool optional = arc.type != "combinational" && std::string(kind).find("power") == std::string::npos;
            if (!(optional && absent(*table)))
                check_table(*table, cell.name + " " + arc.related + " to " + arc.output + " " + kind);
        }
    for (auto &arc : result.arcs)
        if (absent(arc.cell_rise) != absent(arc.rise_transition) || absent(arc.cell_fall) != absent(arc.fall_transition) ||
            (absent(arc.cell_rise) && absent(arc.cell_fall)))
            throw std::invalid_argument(cell.name + " " + arc.related + " to " + arc.output + " lacks a delay or its transition");

    // CELL ATTRIBUTES
    std::string out = indent(1) + "cell (" + quoted(cell.name) + ") {\n";
    out += indent(2) + "area : " + number(cell.area) + ";\n";
    if (!cell.footprint.empty())
        out += indent(2) + "cell_footprint : " + quoted(cell.footprint) + ";\n";
    if (!cell.driver_waveform_rise.empty())
        out += indent(2) + "driver_waveform_rise : " + quoted(cell.driver_waveform_rise) + ";\n";
    if (!cell.driver_waveform_fall.empty())
        out += indent(2) + "driver_waveform_fall : " + quoted(cell.driver_waveform_fall) + ";\n";

    // LEAKAGE
    double total = 0;
    for (auto &[when, value] : result.leakage_nw)
        total += value;
    out += indent(2) + "cell_leakage_power : " + number(total / double(result.leakage_nw.size())) + ";\n";
    for (auto &[when, value] : result.leakage_nw)
        out += indent(2) + "leakage_power () {\n" + indent(3) + "value : " + number(value) + ";\n" + indent(3) +
               "when : " + quoted(when) + ";\n" + indent(2) + "}\n";

    // STATE
    if (cell.ff) {
        out += indent(2) + "ff (" + quoted(cell.ff->iq) + ", " + quoted(cell.ff->iqn) + ") {\n";
        out += indent(3) + "clocked_on : " + quoted(cell.ff->clocked_on) + ";\n";
        out += indent(3) + "next_state : " + quoted(cell.ff->next_state) + ";\n";
        out += indent(2) + "}\n";
    }

    // PG PINS
    for (auto &pg : cell.pg_pins) {
        out += indent(2) + "pg_pin (" + quoted(pg.name) + ") {\n";
        out += indent(3) + "pg_type : " + quoted(pg.pg_type) + ";\n";
        if (!pg.physical_connection.empty())
            out += indent(3) + "physical_connection : " + quoted(pg.physical_connection) + ";\n";
        if (!pg.related_bias_pin.empty())
            out += indent(3) + "related_bias_pin : " + quoted(pg.related_bias_pin) + ";\n";
        out += indent(3) + "voltage_name : " + quoted(pg.voltage_name) + ";\n";
        out += indent(2) + "}\n";
    }

    // SIGNAL PINS
    for (auto &pin : cell.pins) {
        out += indent(2) + "pin (" + quoted(pin.name) + ") {\n";
        out += indent(3) + "direction : " + quoted(pin.direction) + ";\n";
        if (!pin.related_power_pin.empty())
            out += indent(3) + "related_power_pin : " + quoted(pin.related_power_pin) + ";\n";
        if (!pin.related_ground_pin.empty())
            out += indent(3) + "related_ground_pin : " + quoted(pin.related_ground_pin) + ";\n";

        // Input
        if (pin.direction == "input") {
            auto found = result.capacitance_pf.find(pin.name);
            if (found == result.capacitance_pf.end())
                throw std::invalid_argument(cell.name + " pin " + pin.name + " has no measured capacitance");
            auto [rise, fall] = found->second;
            out += indent(3) + "capacitance : " + number((rise + fall) / 2) + ";\n";
            out += indent(3) + "rise_capacitance : " + number(rise) + ";\n";
            out += indent(3) + "fall_capacitance : " + number(fall) + ";\n";

            // Late and early analysis both load the largest
            bool timed = std::any_of(result.arcs.begin(), result.arcs.end(), [&](auto &arc) { return arc.related == pin.name; });
            auto largest = result.capacitance_largest_pf.find(pin.name);
            if (timed && largest == result.capacitance_largest_pf.end())
                throw std::invalid_argument(cell.name + " pin " + pin.name + " has arcs but no largest capacitance");
            if (largest != result.capacitance_largest_pf.end())
                for (auto [kind, value, most] : {std::tuple{"rise", rise, largest->second[0]}, std::tuple{"fall", fall, largest->second[1]}}) {
                    if (!(value <= most))
                        throw std::invalid_argument(fmt::format("{} pin {} {}_capacitance {} lies above its largest {}", cell.name,
                                                                pin.name, kind, value, most));
                    out += indent(3) + kind + "_capacitance_range (" + number(most) + ", " + number(most) + ");\n";
                }
            out += indent(3) + "clock : " + quoted(pin.clock ? "true" : "false") + ";\n";
            double slowest = 0;
            for (auto &arc : result.arcs)
                if (arc.related == pin.name)
                    slowest = std::max(slowest, arc.fall_power.index_1.back());
            if (slowest > 0)
                out += indent(3) + "max_transition : " + number(slowest) + ";\n";
            out += indent(2) + "}\n";
            continue;
        }

        // Output
        out += indent(3) + "function : " + quoted(pin.function) + ";\n";
        if (!pin.power_down_function.empty())
            out += indent(3) + "power_down_function : " + quoted(pin.power_down_function) + ";\n";
        // Inputs take the grid's largest slew as max_transition, so an output may drive no more than that
        double limit_pf = -1;
        for (auto &arc : result.arcs)
            if (arc.output == pin.name)
                for (auto *table : {&arc.rise_transition, &arc.fall_transition}) {
                    if (absent(*table))
                        continue;
                    double load = max_capacitance_pf(*table, table->index_1.back());
                    limit_pf = limit_pf < 0 ? load : std::min(limit_pf, load);
                }
        bool any = false;
        std::set<std::string> powered;
        for (auto &arc : result.arcs) {
            if (arc.output != pin.name)
                continue;
            if (!any)
                out += indent(3) + "max_capacitance : " + number(limit_pf) + ";\n";
            any = true;

            // Power once a related pin: a non-unate pin has two timing groups, and takes the larger energy
            if (powered.insert(arc.related).second) {
                Table rise = arc.rise_power, fall = arc.fall_power;
                for (auto &other : result.arcs)
                    if (other.output == pin.name && other.related == arc.related) {
                        rise = larger(rise, other.rise_power);
                        fall = larger(fall, other.fall_power);
                    }
                out += indent(3) + "internal_power () {\n";
                out += indent(4) + "related_pin : " + quoted(arc.related) + ";\n";
                out += table_text("rise_power", power_template(rise), rise, 4);
                out += table_text("fall_power", power_template(fall), fall, 4);
                out += indent(3) + "}\n";
            }

            // Timing of one group
            out += indent(3) + "timing () {\n";
            out += indent(4) + "related_pin : " + quoted(arc.related) + ";\n";
            if (!arc.sense.empty())
                out += indent(4) + "timing_sense : " + quoted(arc.sense) + ";\n";
            out += indent(4) + "timing_type : " + quoted(arc.type) + ";\n";
            for (auto [kind, table] : {std::pair{"cell_rise", &arc.cell_rise}, std::pair{"cell_fall", &arc.cell_fall},
                                       std::pair{"rise_transition", &arc.rise_transition},
                                       std::pair{"fall_transition", &arc.fall_transition}})
                if (!absent(*table))
                    out += table_text(kind, delay_template(*table), *table, 4);
            out += indent(3) + "}\n";
        }
        if (!any)
            throw std::invalid_argument(cell.name + " output " + pin.name + " has no arc");
        out += indent(2) + "}\n";
    }
    return out + indent(1) + "}\n";
}

}  // namespace justa
