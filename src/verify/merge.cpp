#include "verify/merge.h"

#include "common/error.h"
#include "common/files.h"
#include "common/json_file.h"
#include "verify/unseen.h"

namespace justa {

Merged merge_library(const std::string &corner, const std::string &header, const std::vector<MergedCell> &cells) {
    Merged merged;
    merged.text = read_text(header);
    for (auto &cell : cells) {
        auto report = read_json(cell.report);
        auto verdict = unseen_verdict(report, cell.report);
        if (report.value("cell", "") != cell.name || report.value("corner", "") != corner)
            throw InputError(cell.report, "is not the report of " + cell.name + " at " + corner);
        if (verdict.pass)
            merged.text += read_text(cell.liberty);
        else
            merged.left_out.push_back({cell.name, verdict.summary});
    }
    merged.text += "}\n";
    return merged;
}

}  // namespace justa
