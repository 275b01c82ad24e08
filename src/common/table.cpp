#include "common/table.h"

#include "common/error.h"

#include <cmath>
#include <fmt/format.h>
#include <stdexcept>

namespace justa {

namespace {

size_t interval_of(const std::vector<double> &axis, double value) {
    if (axis.size() < 2)
        throw std::invalid_argument("an axis of one point cannot be interpolated");
    size_t i = 0;
    while (i + 2 < axis.size() && value > axis[i + 1])
        ++i;
    return i;
}

}  // namespace

void check_table(const Table &table, const std::string &what) {
    auto finite = [](const std::vector<double> &values) {
        for (double value : values)
            if (!std::isfinite(value))
                return false;
        return true;
    };
    for (auto *axis : {&table.index_1, &table.index_2}) {
        const char *name = axis == &table.index_1 ? "index_1" : "index_2";
        if (axis->empty() || !finite(*axis))
            throw std::invalid_argument(what + ": " + name + " is empty or not finite");
        for (size_t i = 1; i < axis->size(); ++i)
            if (!((*axis)[i] > (*axis)[i - 1]))
                throw std::invalid_argument(what + ": " + name + " does not rise");
    }
    if (table.values.size() != table.index_1.size())
        throw std::invalid_argument(what + ": " + std::to_string(table.values.size()) + " rows for " +
                                    std::to_string(table.index_1.size()) + " values of index_1");
    for (auto &row : table.values) {
        if (row.size() != table.index_2.size())
            throw std::invalid_argument(what + ": a row of " + std::to_string(row.size()) + " values for " +
                                        std::to_string(table.index_2.size()) + " of index_2");
        if (!finite(row))
            throw std::invalid_argument(what + ": a value is not finite");
    }
}

double interpolate(const Table &table, double x, double y) {
    size_t i = interval_of(table.index_1, x), j = interval_of(table.index_2, y);
    double x0 = table.index_1[i], x1 = table.index_1[i + 1];
    double y0 = table.index_2[j], y1 = table.index_2[j + 1];
    double u = (x - x0) / (x1 - x0), v = (y - y0) / (y1 - y0);
    const auto &z = table.values;
    return (1 - u) * (1 - v) * z[i][j] + u * (1 - v) * z[i + 1][j] + (1 - u) * v * z[i][j + 1] + u * v * z[i + 1][j + 1];
}

// JSON

namespace {

nlohmann::json table_json(const Table &table) {
    return {{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

Table table_from(const nlohmann::json &json, const std::string &where) {
    Table table;
    table.index_1 = json.at("index_1").get<std::vector<double>>();
    table.index_2 = json.at("index_2").get<std::vector<double>>();
    table.values = json.at("values").get<std::vector<std::vector<double>>>();
    if (!absent(table))
        check_table(table, where);
    return table;
}

std::array<double, 2> largest_from(const nlohmann::json &json, const std::string &where, const std::string &pin) {
    std::array<double, 2> pf{json.at("rise").get<double>(), json.at("fall").get<double>()};
    if (!(pf[0] > 0) || !(pf[1] > 0))
        throw InputError(where, "largest capacitance of " + pin + " is not positive");
    return pf;
}

}  // namespace

nlohmann::json to_json(const CellResult &result) {
    nlohmann::json json;
    json["cell"] = result.cell;
    json["corner"] = result.corner;
    for (auto &[pin, value] : result.capacitance_pf)
        json["capacitance_pf"][pin] = {{"rise", value[0]}, {"fall", value[1]}};
    json["capacitance_largest_pf"] = nlohmann::json::object();
    for (auto &[pin, value] : result.capacitance_largest_pf)
        json["capacitance_largest_pf"][pin] = {{"rise", value[0]}, {"fall", value[1]}};
    for (auto &[when, value] : result.leakage_nw)
        json["leakage_nw"].push_back({{"when", when}, {"value", value}});
    for (auto &arc : result.arcs)
        json["arcs"].push_back({{"output", arc.output},
                                {"related", arc.related},
                                {"sense", arc.sense},
                                {"type", arc.type},
                                {"cell_rise", table_json(arc.cell_rise)},
                                {"cell_fall", table_json(arc.cell_fall)},
                                {"rise_transition", table_json(arc.rise_transition)},
                                {"fall_transition", table_json(arc.fall_transition)},
                                {"rise_power", table_json(arc.rise_power)},
                                {"fall_power", table_json(arc.fall_power)},
                                {"rise_state", arc.rise_state},
                                {"fall_state", arc.fall_state}});
    return json;
}

CellResult cell_result_from(const nlohmann::json &json, const std::string &where) {
    try {
        CellResult result;
        result.cell = json.at("cell").get<std::string>();
        result.corner = json.at("corner").get<std::string>();
        for (auto &[pin, value] : json.at("capacitance_pf").items())
            result.capacitance_pf[pin] = {value.at("rise").get<double>(), value.at("fall").get<double>()};
        for (auto &[pin, value] : json.at("capacitance_largest_pf").items())
            result.capacitance_largest_pf[pin] = largest_from(value, where, pin);
        for (auto &item : json.at("leakage_nw"))
            result.leakage_nw.emplace_back(item.at("when").get<std::string>(), item.at("value").get<double>());
        for (auto &item : json.at("arcs")) {
            ArcResult arc;
            arc.output = item.at("output").get<std::string>();
            arc.related = item.at("related").get<std::string>();
            arc.sense = item.at("sense").get<std::string>();
            arc.type = item.at("type").get<std::string>();
            std::string arc_name = arc.related + " to " + arc.output + " ";
            arc.cell_rise = table_from(item.at("cell_rise"), arc_name + "cell_rise");
            arc.cell_fall = table_from(item.at("cell_fall"), arc_name + "cell_fall");
            arc.rise_transition = table_from(item.at("rise_transition"), arc_name + "rise_transition");
            arc.fall_transition = table_from(item.at("fall_transition"), arc_name + "fall_transition");
            arc.rise_power = table_from(item.at("rise_power"), arc_name + "rise_power");
            arc.fall_power = table_from(item.at("fall_power"), arc_name + "fall_power");
            arc.rise_state = item.at("rise_state").get<std::vector<std::vector<unsigned>>>();
            arc.fall_state = item.at("fall_state").get<std::vector<std::vector<unsigned>>>();
            result.arcs.push_back(arc);
        }
        if (result.arcs.empty())
            throw std::invalid_argument("no arc");
        return result;
    } catch (const nlohmann::json::exception &error) {
        throw InputError(where, error.what());
    } catch (const std::invalid_argument &error) {
        throw InputError(where, error.what());
    }
}

std::vector<ArcResult> replace_arcs(const std::vector<ArcResult> &whole, const std::vector<ArcResult> &measured,
                                    const std::string &where) {
    std::vector<ArcResult> out = whole;
    for (auto &arc : measured) {
        std::vector<size_t> same;
        for (size_t k = 0; k < out.size(); ++k)
            if (out[k].related == arc.related && out[k].output == arc.output && out[k].type == arc.type && out[k].sense == arc.sense)
                same.push_back(k);
        if (same.size() != 1)
            throw InputError(where, fmt::format("holds {} {} groups from {} to {}{}, where one was measured", same.size(),
                                                arc.type, arc.related, arc.output, arc.sense.empty() ? "" : " " + arc.sense));
        out[same[0]] = arc;
    }
    return out;
}

ArcName arc_name(const std::string &text) {
    auto colon = text.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == text.size() || text.find(':', colon + 1) != std::string::npos)
        throw InputError("--arc", "'" + text + "' is not RELATED:OUTPUT");
    return {text.substr(0, colon), text.substr(colon + 1)};
}

}  // namespace justa
