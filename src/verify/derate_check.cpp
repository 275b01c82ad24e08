#include "verify/derate_check.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <stdexcept>

namespace justa {

DeratedPath judge_derated(const std::string &path, const std::string &edge, double aged_latest_ns, double derated_latest_ns,
                          double aged_earliest_ns, double derated_earliest_ns, double largest_slew_ns, double stated_ns) {
    for (double arrival : {aged_latest_ns, derated_latest_ns, aged_earliest_ns, derated_earliest_ns})
        if (!std::isfinite(arrival) || !(arrival > 0))
            throw std::invalid_argument(fmt::format("path {} {}: arrival {} is not a positive delay", path, edge, arrival));
    if (!std::isfinite(largest_slew_ns) || largest_slew_ns < 0)
        throw std::invalid_argument(fmt::format("path {} {}: slew {} is not a slew", path, edge, largest_slew_ns));
    if (!(stated_ns > 0))
        throw std::invalid_argument("the stated slew must be positive");

    DeratedPath result{path, edge, aged_latest_ns, derated_latest_ns, aged_earliest_ns, derated_earliest_ns, largest_slew_ns};
    result.late_pessimism_pct = 100 * (derated_latest_ns / aged_latest_ns - 1);
    result.early_pessimism_pct = 100 * (1 - derated_earliest_ns / aged_earliest_ns);
    result.late_pass = derated_latest_ns >= aged_latest_ns;
    result.early_pass = derated_earliest_ns <= aged_earliest_ns;
    result.slew_pass = largest_slew_ns <= stated_ns + printed_slew_ns;
    return result;
}

std::vector<DeratedPath> check_derated_path(const std::string &root, const PathSpec &spec, const std::string &fresh_liberty,
                                            const std::string &aged_liberty, const std::string &sdc, double stated_ns,
                                            const std::string &folder) {
    auto aged_latest = sta_path(root, spec, aged_liberty, folder, {"", false, "aged_latest"});
    auto aged_earliest = sta_path(root, spec, aged_liberty, folder, {"", true, "aged_earliest"});
    auto derated_latest = sta_path(root, spec, fresh_liberty, folder, {sdc, false, "derated_latest"});
    auto derated_earliest = sta_path(root, spec, fresh_liberty, folder, {sdc, true, "derated_earliest"});
    std::vector<DeratedPath> checks;
    for (auto &edge : spec.edges) {
        bool rise = edge == "rise";
        auto delay = [&](const PathDelays &d) { return rise ? d.rise_ns : d.fall_ns; };
        auto slew = [&](const PathDelays &d) { return rise ? d.rise_slew_ns : d.fall_slew_ns; };
        double largest = std::max({slew(aged_latest), slew(aged_earliest), slew(derated_latest), slew(derated_earliest)});
        checks.push_back(judge_derated(spec.name, edge, delay(aged_latest), delay(derated_latest), delay(aged_earliest),
                                       delay(derated_earliest), largest, stated_ns));
    }
    return checks;
}

}  // namespace justa
