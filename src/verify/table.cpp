#include "verify/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace justa {

Table table_of(const LibGroup &group, const std::string &where) {
    Table table;
    auto index_1 = group.attribute("index_1"), index_2 = group.attribute("index_2"), values = group.attribute("values");
    if (!index_1 || !index_2 || !values)
        throw std::invalid_argument(where + ": " + group.type + " lacks index_1, index_2 or values");
    table.index_1 = number_list(index_1->values.at(0), where);
    table.index_2 = number_list(index_2->values.at(0), where);
    for (auto &row : values->values)
        table.values.push_back(number_list(row, where));
    if (table.values.size() != table.index_1.size())
        throw std::invalid_argument(where + ": " + group.type + " has a row count unlike index_1");
    for (auto &row : table.values)
        if (row.size() != table.index_2.size())
            throw std::invalid_argument(where + ": " + group.type + " has a row unlike index_2");
    return table;
}

}  // namespace justa
