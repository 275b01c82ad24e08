#pragma once

#include <array>
#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

namespace justa {

struct Table {
    std::vector<double> index_1, index_2;  // ns, pF
    std::vector<std::vector<double>> values;
};

// One arc by its pins, to measure or check it alone
struct ArcName {
    std::string related, output;
};

// RELATED:OUTPUT, as --arc gives it
ArcName arc_name(const std::string &text);

struct ArcResult {
    std::string output, related, sense, type;
    Table cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    Table rise_power, fall_power;                                  // pJ
    std::vector<std::vector<unsigned>> rise_state, fall_state;     // the side state of each entry
};

// A table that an arc does not have, such as cell_rise of an edge arc whose output only falls
inline bool absent(const Table &table) { return table.index_1.empty() && table.index_2.empty() && table.values.empty(); }

// Both indexes rising, one row per index_1 value, one column per index_2 value, every number finite
void check_table(const Table &table, const std::string &what);

// Bilinear in the index values, carried on linearly past the edges, as OpenSTA reads a table
double interpolate(const Table &table, double index_1, double index_2);

struct CellResult {
    std::string cell, corner;
    std::map<std::string, std::array<double, 2>> capacitance_pf;  // rise, fall
    std::map<std::string, std::array<double, 2>> capacitance_largest_pf;  // rise, fall over every grid point
    std::vector<std::pair<std::string, double>> leakage_nw;      // when, value
    std::vector<ArcResult> arcs;
};

nlohmann::json to_json(const CellResult &result);
CellResult cell_result_from(const nlohmann::json &json, const std::string &where);

// Each measured group in place of the group of whole with the same pins, type and sense, which must
// be there exactly once
std::vector<ArcResult> replace_arcs(const std::vector<ArcResult> &whole, const std::vector<ArcResult> &measured,
                                    const std::string &where);

}  // namespace justa
