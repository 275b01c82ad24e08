#include "spice/profile.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <filesystem>
#include <fmt/format.h>

namespace justa {

namespace {

// ngspice prints the CPU marks with three decimals
constexpr double rounding_s = 0.002;

bool value_after(const std::string &line, const std::string &label, double &value) {
    if (!starts_with(line, label))
        return false;
    std::string rest = trim(line.substr(label.size()));
    if (rest.empty() || rest[0] != '=' || !parse_number(trim(rest.substr(1)), value))
        throw InputError("", "'" + trim(line) + "' holds no number");
    return true;
}

}  // namespace

DeckProfile profile_of_log(const std::string &log, const std::string &where) {
    std::vector<double> cpu, analysis, transient;
    DeckProfile profile;
    int number = 0;
    for (auto &line : split_lines(log)) {
        ++number;
        double value = 0;
        try {
            if (value_after(line, "Total elapsed time (seconds)", value))
                cpu.push_back(value);
            else if (value_after(line, "Total analysis time (seconds)", value))
                analysis.push_back(value);
            else if (value_after(line, "Transient analysis time", value))
                transient.push_back(value);
        } catch (const InputError &error) {
            throw InputError(fmt::format("{}:{}", where, number), error.what());
        }
        auto words = split_words(line);
        if (words.size() >= 2 && words[0] == "justa" && words[1] == "edge")
            ++profile.edges;
    }

    if (cpu.size() == 1 && analysis.empty() && transient.empty()) {
        profile.total_s = cpu[0];
        return profile;
    }
    if (cpu.size() != 3)
        throw InputError(where, fmt::format("holds {} CPU marks, where an arc deck prints 3 and any other deck 1", cpu.size()));
    if (analysis.size() != transient.size())
        throw InputError(where, fmt::format("holds {} analysis times and {} transient times, one of each a transient",
                                            analysis.size(), transient.size()));
    profile.arc = true;
    double analysed = 0;
    for (size_t k = 0; k < analysis.size(); ++k) {
        if (transient[k] > analysis[k] + rounding_s)
            throw InputError(where, fmt::format("transient {} took longer than its whole analysis", k + 1));
        analysed += analysis[k];
        profile.transient_s += transient[k];
    }
    profile.operating_s = analysed - profile.transient_s;
    profile.load_s = cpu[0];
    profile.probe_s = cpu[1] - cpu[0];
    profile.control_s = (cpu[2] - cpu[1]) - analysed;
    profile.total_s = cpu[2];
    for (double part : {profile.load_s, profile.probe_s, profile.control_s})
        if (part < -rounding_s)
            throw InputError(where, "CPU marks go backwards");
    return profile;
}

Profile profile_of_folders(const std::vector<std::string> &folders) {
    namespace fs = std::filesystem;
    Profile sum;
    for (auto &folder : folders) {
        if (!fs::is_directory(folder))
            throw InputError(folder, "is not a folder");
        auto logs = files_under(folder, ".log");
        if (logs.empty())
            throw InputError(folder, "holds no ngspice log");
        for (auto &path : logs) {
            auto deck = profile_of_log(read_text(path), path);
            sum.edges += deck.edges;
            if (!deck.arc) {
                ++sum.other_decks;
                sum.other_s += deck.total_s;
                continue;
            }
            ++sum.arc_decks;
            sum.load_s += deck.load_s;
            sum.probe_s += deck.probe_s;
            sum.operating_s += deck.operating_s;
            sum.transient_s += deck.transient_s;
            sum.control_s += deck.control_s;
        }
    }
    return sum;
}

std::string profile_text(const std::string &label, const Profile &profile) {
    double total = profile.total_s();
    auto share = [total](double part) { return total > 0 ? 100 * part / total : 0.0; };
    return fmt::format("{}: {} arc decks and {} others, {} edges; CPU-s load {:.1f} ({:.1f}%), probe {:.1f} ({:.1f}%), "
                       "DC operating points {:.1f} ({:.1f}%), transients {:.1f} ({:.1f}%), measurement and control {:.1f} "
                       "({:.1f}%), leakage and pin decks {:.1f} ({:.1f}%), in all {:.1f}; before the first point {:.1f}%\n",
                       label, profile.arc_decks, profile.other_decks, profile.edges, profile.load_s, share(profile.load_s),
                       profile.probe_s, share(profile.probe_s), profile.operating_s, share(profile.operating_s),
                       profile.transient_s, share(profile.transient_s), profile.control_s, share(profile.control_s),
                       profile.other_s, share(profile.other_s), total, share(profile.fixed_s()));
}

}  // namespace justa
