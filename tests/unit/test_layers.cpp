#include "common/files.h"

#include <algorithm>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <regex>

using Catch::Matchers::ContainsSubstring;

namespace {

// Stage folders of src/ in flow order. A file includes its own folder and those before it, never a later one.
const std::vector<std::string> stages = {"common", "spice", "liberty", "bti", "char", "verify"};

int rank_of(const std::string &folder) {
    if (folder == "main")
        return int(stages.size());
    auto found = std::find(stages.begin(), stages.end(), folder);
    return found == stages.end() ? -1 : int(found - stages.begin());
}

std::vector<std::string> layer_errors(const std::string &folder, const std::string &text, const std::string &where) {
    static const std::regex project(R"(^\s*#\s*include\s*"([a-z_]+)/[a-z_]+\.h"\s*$)");
    static const std::regex system(R"(^\s*#\s*include\s*<[A-Za-z0-9_./+]+>\s*$)");
    static const std::regex any(R"(^\s*#\s*include\b.*$)");
    std::vector<std::string> errors;
    int own = rank_of(folder);
    if (own < 0)
        return {where + ": folder " + folder + " is not a stage"};
    int number = 0;
    for (auto &line : justa::split_lines(text)) {
        ++number;
        std::string at = where + ":" + std::to_string(number) + ": ";
        std::smatch match;
        if (std::regex_match(line, match, project)) {
            int rank = rank_of(match[1].str());
            if (rank < 0 || rank == int(stages.size()))
                errors.push_back(at + "includes from " + match[1].str() + ", which is not a stage");
            else if (rank > own)
                errors.push_back(at + folder + " includes from the later stage " + match[1].str());
            else if (folder == "verify" && match[1].str() == "char")
                // A check never shares the characteriser's deck, reader or side-state pick
                errors.push_back(at + "verify includes from char");
        } else if (std::regex_match(line, any) && !std::regex_match(line, system)) {
            errors.push_back(at + "include line is not \"stage/file.h\" or <file>");
        }
    }
    return errors;
}

}  // namespace

TEST_CASE("an include from a later stage fails, one from an earlier stage passes", "[layers]") {
    CHECK(layer_errors("char", "#include \"bti/stress.h\"\n#include \"char/arcs.h\"\n#include <vector>\n", "a.h").empty());
    auto back = layer_errors("bti", "#include <map>\n#include \"char/characterise.h\"\n", "bti/stress.h");
    REQUIRE(back.size() == 1);
    CHECK_THAT(back[0], ContainsSubstring("bti/stress.h:2: bti includes from the later stage char"));
    CHECK(layer_errors("liberty", "#include \"char/grid.h\"\n", "kit.h").size() == 1);
    CHECK(layer_errors("spice", "#include \"bti/rd_model.h\"\n", "netlist.h").size() == 1);
    CHECK(layer_errors("main", "#include \"verify/gate.h\"\n#include \"common/files.h\"\n", "main.cpp").empty());
}

TEST_CASE("a check includes nothing from the characteriser", "[layers]") {
    CHECK(layer_errors("verify", "#include \"char/characterise.h\"\n", "unseen.h").size() == 1);
    CHECK(layer_errors("verify", "#include \"liberty/parser.h\"\n#include \"bti/stress.h\"\n", "duty.h").empty());
}

TEST_CASE("an unknown folder or an unreadable include line fails", "[layers]") {
    CHECK(layer_errors("tools", "#include <map>\n", "tools/x.h").size() == 1);
    CHECK(layer_errors("char", "#include \"app/run.h\"\n", "x.h").size() == 1);
    CHECK(layer_errors("char", "#include \"main/run.h\"\n", "x.h").size() == 1);
    CHECK(layer_errors("char", "#include \"grid.h\"\n", "x.h").size() == 1);
    CHECK(layer_errors("char", "#include GRID_HEADER\n", "x.h").size() == 1);
    CHECK(layer_errors("char", "#include \"char/grid.h\n", "x.h").size() == 1);
}

TEST_CASE("the source tree keeps its stages in order", "[layers]") {
    namespace fs = std::filesystem;
    fs::path root = fs::path(JUSTA_SOURCE_DIR) / "src";
    REQUIRE(fs::is_directory(root));
    size_t files = 0;
    std::vector<std::string> errors;
    for (auto &entry : fs::recursive_directory_iterator(root)) {
        auto extension = entry.path().extension();
        if (!entry.is_regular_file() || (extension != ".h" && extension != ".cpp"))
            continue;
        auto relative = fs::relative(entry.path(), root);
        std::string folder = relative.has_parent_path() ? relative.begin()->string() : "main";
        auto more = layer_errors(folder, justa::read_text(entry.path().string()), relative.string());
        errors.insert(errors.end(), more.begin(), more.end());
        ++files;
    }
    for (auto &error : errors)
        UNSCOPED_INFO(error);
    CHECK(files > 40);
    CHECK(errors.empty());
}
