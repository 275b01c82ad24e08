#include "liberty/kit.h"

#include "common/error.h"
#include "common/files.h"

#include <stdexcept>

namespace justa {

namespace {

double number_of(const LibGroup &group, const std::string &name, const std::string &path) {
    auto attribute = group.attribute(name);
    if (!attribute)
        throw InputError(path, group.line, group.type + " has no " + name);
    double value = 0;
    if (attribute->values.size() != 1 || !parse_number(attribute->values[0], value))
        throw InputError(path, attribute->line, name + " is not a number");
    return value;
}

Grid index_grid(const LibGroup &table, const std::string &path) {
    auto index_1 = table.attribute("index_1");
    auto index_2 = table.attribute("index_2");
    if (!index_1 || !index_2 || index_1->values.size() != 1 || index_2->values.size() != 1)
        throw InputError(path, table.line, table.type + " has no index_1 and index_2");
    Grid grid;
    try {
        grid.slew_ns = number_list(index_1->values[0], table.type);
        grid.load_pf = number_list(index_2->values[0], table.type);
        check_grid(grid, table.type);
    } catch (const std::invalid_argument &error) {
        throw InputError(path, table.line, error.what());
    }
    return grid;
}

}  // namespace

Header read_header(const LibGroup &library, const std::string &path) {
    if (library.type != "library")
        throw InputError(path, library.line, "is not a Liberty library");
    Header header;
    header.path = path;
    header.library.type = library.type;
    header.library.names = library.names;
    header.library.line = library.line;
    header.library.attributes = library.attributes;
    for (auto &group : library.groups)
        if (group.type != "cell")
            header.library.groups.push_back(group);

    auto &thresholds = header.thresholds;
    thresholds.input = number_of(library, "input_threshold_pct_rise", path);
    thresholds.output = number_of(library, "output_threshold_pct_rise", path);
    thresholds.slew_lower = number_of(library, "slew_lower_threshold_pct_rise", path);
    thresholds.slew_upper = number_of(library, "slew_upper_threshold_pct_rise", path);
    thresholds.slew_derate = number_of(library, "slew_derate_from_library", path);

    // The decks measure one threshold for both edges
    for (auto [rise, fall] : {std::pair{"input_threshold_pct_rise", "input_threshold_pct_fall"},
                              std::pair{"output_threshold_pct_rise", "output_threshold_pct_fall"},
                              std::pair{"slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"},
                              std::pair{"slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"}})
        if (number_of(library, rise, path) != number_of(library, fall, path))
            throw InputError(path, library.line, std::string(rise) + " differs from " + fall);
    if (!(thresholds.slew_upper > thresholds.slew_lower))
        throw InputError(path, library.line, "slew thresholds are not in order");
    if (!(thresholds.slew_derate > 0 && thresholds.slew_derate <= 1))
        throw InputError(path, library.line, "slew_derate_from_library is outside (0, 1]");
    if (!library.first("normalized_driver_waveform"))
        throw InputError(path, library.line, "has no normalized_driver_waveform");
    for (auto name : {"time_unit", "voltage_unit", "capacitive_load_unit", "leakage_power_unit"})
        if (!library.attribute(name))
            throw InputError(path, library.line, std::string("has no ") + name);
    return header;
}

CellInfo read_cell(const LibGroup &library, const std::string &name, const std::string &path) {
    auto group = library.named("cell", name);
    if (!group)
        throw InputError(path, "has no cell " + name);

    CellInfo cell;
    cell.name = name;
    cell.area = number_of(*group, "area", path);
    cell.footprint = unquoted(group->simple("cell_footprint"));
    cell.driver_waveform_rise = unquoted(group->simple("driver_waveform_rise"));
    cell.driver_waveform_fall = unquoted(group->simple("driver_waveform_fall"));

    for (auto pg : group->all("pg_pin")) {
        PgPin pin;
        pin.name = unquoted(pg->names.at(0));
        pin.pg_type = unquoted(pg->simple("pg_type"));
        pin.voltage_name = unquoted(pg->simple("voltage_name"));
        pin.related_bias_pin = unquoted(pg->simple("related_bias_pin"));
        pin.physical_connection = unquoted(pg->simple("physical_connection"));
        if (pin.pg_type.empty() || pin.voltage_name.empty())
            throw InputError(path, pg->line, "pg_pin " + pin.name + " lacks pg_type or voltage_name");
        cell.pg_pins.push_back(pin);
    }

    // STATE
    auto flops = group->all("ff");
    if (flops.size() > 1)
        throw InputError(path, group->line, "cell " + name + " has more than one ff");
    if (!flops.empty()) {
        auto ff = flops[0];
        if (ff->names.size() != 2)
            throw InputError(path, ff->line, "ff names two state variables");
        cell.ff = FlipFlop{unquoted(ff->names[0]), unquoted(ff->names[1]), unquoted(ff->simple("clocked_on")),
                           unquoted(ff->simple("next_state"))};
        if (cell.ff->clocked_on.empty() || cell.ff->next_state.empty())
            throw InputError(path, ff->line, "ff lacks clocked_on or next_state");
        for (auto attribute : {"clear", "preset", "clocked_on_also"})
            if (ff->attribute(attribute))
                throw InputError(path, ff->line, std::string("an ff with ") + attribute + " is not characterised yet");
    }

    for (auto found : group->all("pin")) {
        PinInfo pin;
        if (found->names.size() != 1)
            throw InputError(path, found->line, "a pin group names one pin");
        pin.name = unquoted(found->names[0]);
        pin.direction = unquoted(found->simple("direction"));
        pin.function = unquoted(found->simple("function"));
        pin.related_power_pin = unquoted(found->simple("related_power_pin"));
        pin.related_ground_pin = unquoted(found->simple("related_ground_pin"));
        pin.power_down_function = unquoted(found->simple("power_down_function"));
        pin.clock = unquoted(found->simple("clock")) == "true";
        if (pin.direction != "input" && pin.direction != "output")
            throw InputError(path, found->line, "pin " + pin.name + " is neither input nor output");
        if (pin.direction == "output" && pin.function.empty())
            throw InputError(path, found->line, "output " + pin.name + " has no function");

        for (auto timing : found->all("timing")) {
            ArcInfo arc;
            arc.output = pin.name;
            arc.related = unquoted(timing->simple("related_pin"));
            arc.sense = unquoted(timing->simple("timing_sense"));
            arc.type = unquoted(timing->simple("timing_type"));
            if (arc.type.empty())
                arc.type = "combinational";
            bool edge = arc.type == "rising_edge", back = arc.type == "combinational_rise";
            if (arc.related.empty() || (arc.sense.empty() && !edge))
                throw InputError(path, timing->line, "timing of " + pin.name + " lacks related_pin or timing_sense");
            if (arc.type != "combinational" && !edge && !back)
                throw InputError(path, timing->line, "timing_type " + arc.type + " is not characterised yet");
            if ((edge || back) && (!cell.ff || cell.ff->clocked_on != arc.related))
                throw InputError(path, timing->line, arc.type + " from " + arc.related + ", which clocks no ff of the cell");

            // combinational_rise is only the return of an edge arc's output as the clock falls
            if (back) {
                bool after_edge = false;
                for (auto &earlier : cell.arcs)
                    after_edge = after_edge || (earlier.output == pin.name && earlier.related == arc.related && earlier.type == "rising_edge");
                if (!after_edge || arc.sense != "negative_unate")
                    throw InputError(path, timing->line, "combinational_rise of " + pin.name +
                                                             " must be negative_unate and follow its rising_edge group");
            }
            if (timing->attribute("when"))
                throw InputError(path, timing->line, "timing with when is not characterised yet");
            cell.arcs.push_back(arc);

            for (auto kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
                auto table = timing->first(kind);
                if (!table)
                    continue;
                Grid grid = index_grid(*table, path);
                auto [known, first] = cell.grids.insert({{pin.name, arc.related}, grid});
                if (!first && (grid.slew_ns != known->second.slew_ns || grid.load_pf != known->second.load_pf))
                    throw InputError(path, table->line, "tables of " + pin.name + " related to " + arc.related + " do not share one grid");
            }
        }
        cell.pins.push_back(pin);
    }
    if (cell.outputs().empty())
        throw InputError(path, group->line, "cell " + name + " has no output");
    return cell;
}

}  // namespace justa
