#include "common/error.h"
#include "common/files.h"
#include "scratch.h"
#include "spice/models.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

std::string kit(const std::string &name) {
    return (fs::path(JUSTA_SOURCE_DIR) / "tests" / "cases" / "models_kit" / name).string();
}

bool holds_line(const std::string &text, const std::string &line) {
    for (auto &each : split_lines(text))
        if (trim(each) == line)
            return true;
    return false;
}

}  // namespace

TEST_CASE("a model subset holds the devices that the netlist names and what they name", "[models]") {
    std::string text = model_subset(kit("kit.lib.spice"), "tt", read_text(kit("cell.spice")));

    // SECTION WRAPPER
    auto lines = split_lines(text);
    CHECK(holds_line(text, ".lib tt"));
    CHECK(trim(lines.back()) == ".endl tt");

    // KEPT
    CHECK(holds_line(text, ".subckt kit_fet_n d g s b mult=1"));
    CHECK(holds_line(text, ".subckt kit_fet_p d g s b mult=1"));
    CHECK(holds_line(text, ".subckt kit_core d g s b"));
    CHECK(holds_line(text, ".model kit_diode d is=1e-15"));
    CHECK(holds_line(text, "+ vth0='0.4+swx_vth'"));
    CHECK(holds_line(text, ".param corner_factor=1"));
    CHECK(holds_line(text, "+ sw_vth0_fet_p=-0.02"));
    CHECK(holds_line(text, ".option scale=1.0u"));
    CHECK(holds_line(text, ".param res_factor=1"));

    // DROPPED
    CHECK_FALSE(holds_line(text, ".subckt kit_fet_unused d g s b"));
    CHECK_FALSE(holds_line(text, ".model kit_diode_unused d is=2e-15"));
    CHECK_FALSE(holds_line(text, ".subckt kit_res a b"));
    CHECK_FALSE(holds_line(text, ".param corner_factor=2"));
    CHECK(text.find(".include") == std::string::npos);
}

TEST_CASE("a model subset of another section takes that section's parameters", "[models]") {
    std::string text = model_subset(kit("kit.lib.spice"), "ss", read_text(kit("cell.spice")));
    CHECK(holds_line(text, ".param corner_factor=2"));
    CHECK_FALSE(holds_line(text, ".param corner_factor=1"));
    CHECK_FALSE(holds_line(text, ".param res_factor=1"));
}

TEST_CASE("a model subset file is written once under models and named by its text", "[models]") {
    Scratch folder("justa-models");
    std::string first = model_subset_file(kit("kit.lib.spice"), "tt", kit("cell.spice"), folder.path.string());
    std::string again = model_subset_file(kit("kit.lib.spice"), "tt", kit("cell.spice"), folder.path.string());
    std::string other = model_subset_file(kit("kit.lib.spice"), "ss", kit("cell.spice"), folder.path.string());
    CHECK(first == again);
    CHECK(first != other);
    CHECK(fs::path(first).parent_path() == folder.path / "models");
    CHECK(read_text(first) == model_subset(kit("kit.lib.spice"), "tt", read_text(kit("cell.spice"))));
}

TEST_CASE("a model subset fails on a device, section or file that is not there", "[models]") {
    CHECK_THROWS_MATCHES(model_subset(kit("kit.lib.spice"), "tt", read_text(kit("cell_unknown_device.spice"))),
                         InputError, MessageMatches(ContainsSubstring("line 4 of the netlist") &&
                                                    ContainsSubstring("kit_fet_hvt is defined neither there nor in section tt")));
    CHECK_THROWS_MATCHES(model_subset(kit("kit.lib.spice"), "ff", read_text(kit("cell.spice"))), InputError,
                         MessageMatches(ContainsSubstring("kit.lib.spice") && ContainsSubstring("has no section ff")));
    CHECK_THROWS_MATCHES(model_subset(kit("missing.lib.spice"), "tt", read_text(kit("cell.spice"))), std::exception,
                         MessageMatches(ContainsSubstring("missing.lib.spice")));
}

TEST_CASE("a model subset fails on a garbled library", "[models]") {
    CHECK_THROWS_MATCHES(model_subset(kit("no_ends.lib.spice"), "tt", read_text(kit("cell.spice"))), InputError,
                         MessageMatches(ContainsSubstring("no_ends.lib.spice:3") &&
                                        ContainsSubstring(".subckt kit_fet_n has no .ends")));
    CHECK_THROWS_MATCHES(model_subset(kit("loop.lib.spice"), "tt", read_text(kit("cell.spice"))), InputError,
                         MessageMatches(ContainsSubstring("is included again from itself")));
}
