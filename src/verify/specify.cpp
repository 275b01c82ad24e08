#include "verify/specify.h"

#include "common/error.h"
#include "common/files.h"
#include "common/limits.h"
#include "common/table.h"
#include "verify/table.h"

#include <cmath>
#include <regex>
#include <set>

namespace justa {

std::map<std::pair<std::string, std::string>, PathDelay> specify_delays(const std::string &text, const std::string &where) {
    static const std::regex path(R"(^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;\s*$)");
    static const std::regex edge_path(
        R"(^\s*\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*[+-]?:\s*\w+\s*\)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;\s*$)");
    std::map<std::pair<std::string, std::string>, PathDelay> delays;
    bool inside = false, seen = false;
    int number = 0, opened = 0;
    for (auto &line : split_lines(text)) {
        ++number;
        std::string stripped = trim(line);
        if (stripped == "specify") {
            inside = seen = true;
            opened = number;
            continue;
        }
        if (stripped == "endspecify") {
            inside = false;
            continue;
        }
        if (!inside || stripped.empty() || starts_with(stripped, "//"))
            continue;
        if (starts_with(stripped, "endmodule"))
            throw InputError(where, number, "endmodule inside the specify block of line " + std::to_string(opened) + ", which has no endspecify");
        std::smatch match;
        PathDelay delay;
        if (std::regex_match(line, match, edge_path))
            delay.edge = "posedge";
        else if (!std::regex_match(line, match, path))
            match = std::smatch{};
        if (match.empty() || !parse_number(match[3].str(), delay.rise_ns) || !parse_number(match[4].str(), delay.fall_ns))
            throw InputError(where, number, "specify line is not (IN => OUT) = (rise, fall); or (posedge CLK => (OUT +: D)) = (rise, fall);");
        if (!delays.emplace(std::make_pair(match[1].str(), match[2].str()), delay).second)
            throw InputError(where, number, "path " + match[1].str() + " => " + match[2].str() + " is given twice");
    }
    if (!seen)
        throw InputError(where, "has no specify block");
    if (inside)
        throw InputError(where, "the specify block of line " + std::to_string(opened) + " has no endspecify");
    return delays;
}

bool specify_holds(double verilog_ns, double table_ns) {
    // A limit met exactly must not fail on the rounding of a decimal picosecond
    return std::abs(verilog_ns - table_ns) <= specify_tolerance_ns * (1 + 1e-9);
}

bool SpecifyReport::pass() const {
    if (!problems.empty() || checks.empty())
        return false;
    for (auto &check : checks)
        if (!check.pass)
            return false;
    return true;
}

SpecifyReport check_specify(const std::map<std::pair<std::string, std::string>, PathDelay> &delays, const LibGroup &cell,
                            double slew_ns, double load_pf, const std::string &where) {
    SpecifyReport report;
    std::set<std::pair<std::string, std::string>> arcs;
    for (auto pin : cell.all("pin"))
        for (auto timing : pin->all("timing")) {
            std::string output = unquoted(pin->names.at(0)), related = unquoted(timing->simple("related_pin"));
            arcs.insert({related, output});
            auto found = delays.find({related, output});
            if (found == delays.end()) {
                report.problems.push_back("no specify path " + related + " => " + output);
                continue;
            }
            // A clocked group whose output moves one way holds that one table: a rising_edge group the
            // clock's fall of the output, a combinational_rise group its return
            std::string type = unquoted(timing->simple("timing_type"));
            bool clocked = type == "rising_edge" || type == "combinational_rise";
            if (clocked && !timing->first("cell_rise") && !timing->first("cell_fall"))
                throw InputError(where, related + " => " + output + " has no delay table");
            for (auto [kind, stated] : {std::pair{"cell_rise", found->second.rise_ns}, std::pair{"cell_fall", found->second.fall_ns}}) {
                auto group = timing->first(kind);
                if (!group && clocked)
                    continue;
                if (!group)
                    throw InputError(where, related + " => " + output + " has no " + kind);
                double table = interpolate(table_of(*group, where), slew_ns, load_pf);
                report.checks.push_back({related, output, kind, stated, table, specify_holds(stated, table)});
            }
        }
    for (auto &[path, delay] : delays)
        if (!arcs.count(path))
            report.problems.push_back("specify path " + path.first + " => " + path.second + " has no timing arc");
    return report;
}

}  // namespace justa
