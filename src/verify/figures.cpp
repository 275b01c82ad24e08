#include "verify/figures.h"

#include "common/error.h"

#include <fmt/format.h>

namespace justa {

std::map<std::string, TableWorst> worst_by_table(const std::vector<UnseenReport> &reports, const Bound &bound) {
    std::map<std::string, TableWorst> worst;
    for (auto &[corner, cell, report] : reports) {
        std::string where = corner + "/" + cell;
        try {
            if (report.at("tables").empty())
                throw InputError(where, "unseen report holds no table");
            for (auto &table : report.at("tables")) {
                std::string kind = table.at("table").get<std::string>();
                double pct = table.at("worst_error_pct").get<double>(), ps = table.at("worst_error_ps").get<double>();
                double excess = bound.excess_of(pct, ps * 1e-3);
                auto found = worst.find(kind);
                if (found != worst.end() && !(excess > found->second.excess))
                    continue;
                worst[kind] = {excess, fmt::format("{:+.2f}% ({:+.2f} ps) in {} {}->{} at {}, grid cell {},{}", pct, ps, cell,
                                                   table.at("related").get<std::string>(), table.at("output").get<std::string>(),
                                                   corner, table.at("worst_slew_interval").get<size_t>(),
                                                   table.at("worst_load_interval").get<size_t>())};
            }
        } catch (const nlohmann::json::exception &error) {
            throw InputError(where, error.what());
        }
    }
    return worst;
}

}  // namespace justa
