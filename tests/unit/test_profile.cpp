#include "common/error.h"
#include "common/files.h"
#include "scratch.h"
#include "spice/profile.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

// An arc deck's log as ngspice writes it: loading took 0.3 s, the probe 2.5 s, and two edges
// 4.2 s, of which 3.0 s stepped transients and 0.4 s found their operating points
const std::string arc_log = "Circuit: * cell A to Y\n"
                            "Total elapsed time (seconds) = 0.300 \n"
                            "justa probe 1e-11 2e-11 800 900 3e-11 700\n"
                            "Total elapsed time (seconds) = 2.800 \n"
                            "justa edge 0 1e-11 1e-15 1 2e-11 3e-11 0 1.8 -1e-14 -2e-15 1e-12\n"
                            "Total analysis time (seconds) = 1.5\n"
                            "Transient analysis time = 1.25\n"
                            "justa edge 0 1e-11 1e-15 0 2e-11 3e-11 1.8 0 -1e-14 2e-15 1e-12\n"
                            "Total analysis time (seconds) = 1.9\n"
                            "Transient analysis time = 1.75\n"
                            "Total elapsed time (seconds) = 7.000 \n";

void write_log(const std::filesystem::path &path, const std::string &text) {
    std::filesystem::create_directories(path.parent_path());
    write_atomic(path.string(), text);
}

}  // namespace

TEST_CASE("an arc deck's CPU marks split its run into parts", "[profile]") {
    auto deck = profile_of_log(arc_log, "arc.log");
    CHECK(deck.arc);
    CHECK(deck.edges == 2);
    CHECK_THAT(deck.load_s, WithinAbs(0.3, 1e-9));
    CHECK_THAT(deck.probe_s, WithinAbs(2.5, 1e-9));
    CHECK_THAT(deck.transient_s, WithinAbs(3.0, 1e-9));
    CHECK_THAT(deck.operating_s, WithinAbs(0.4, 1e-9));
    CHECK_THAT(deck.control_s, WithinAbs(0.8, 1e-9));
    CHECK_THAT(deck.total_s, WithinAbs(7.0, 1e-9));
}

TEST_CASE("a deck with one CPU mark counts whole", "[profile]") {
    auto deck = profile_of_log("justa leakage 0 1e-9\nTotal elapsed time (seconds) = 0.450 \n", "leakage.log");
    CHECK_FALSE(deck.arc);
    CHECK_THAT(deck.total_s, WithinAbs(0.45, 1e-9));
}

TEST_CASE("a log with marks missing, garbled or backwards fails", "[profile]") {
    CHECK_THROWS_MATCHES(profile_of_log("justa edge 0\n", "none.log"), InputError,
                         MessageMatches(ContainsSubstring("none.log: holds 0 CPU marks, where an arc deck prints 3")));
    std::string cut = arc_log.substr(0, arc_log.rfind("Total elapsed time"));
    CHECK_THROWS_MATCHES(profile_of_log(cut, "cut.log"), InputError,
                         MessageMatches(ContainsSubstring("cut.log: holds 2 CPU marks, where an arc deck prints 3")));
    std::string unpaired = arc_log;
    unpaired.erase(unpaired.find("Transient analysis time = 1.75\n"), 31);
    CHECK_THROWS_MATCHES(profile_of_log(unpaired, "unpaired.log"), InputError,
                         MessageMatches(ContainsSubstring("unpaired.log: holds 2 analysis times and 1 transient times")));
    std::string longer = arc_log;
    longer.replace(longer.find("= 1.75"), 6, "= 1.95");
    CHECK_THROWS_MATCHES(profile_of_log(longer, "longer.log"), InputError,
                         MessageMatches(ContainsSubstring("longer.log: transient 2 took longer than its whole analysis")));
    std::string garbled = arc_log;
    garbled.replace(garbled.find("= 2.800"), 7, "= 2.8x0");
    CHECK_THROWS_MATCHES(profile_of_log(garbled, "garbled.log"), InputError,
                         MessageMatches(ContainsSubstring("garbled.log:4") && ContainsSubstring("holds no number")));

    // Marks print with three decimals, so a part just below zero by their rounding stands and one past it fails
    std::string rounded = arc_log;
    rounded.replace(rounded.find("= 2.800"), 7, "= 0.299");
    CHECK_NOTHROW(profile_of_log(rounded, "rounded.log"));
    std::string backwards = arc_log;
    backwards.replace(backwards.find("= 2.800"), 7, "= 0.297");
    CHECK_THROWS_MATCHES(profile_of_log(backwards, "backwards.log"), InputError,
                         MessageMatches(ContainsSubstring("backwards.log: CPU marks go backwards")));
}

TEST_CASE("run folders sum their decks' parts", "[profile]") {
    Scratch folder("justa-profile");
    write_log(folder.path / "a" / "worker0" / "Y_A_0.log", arc_log);
    write_log(folder.path / "a" / "worker1" / "Y_A_1.log", arc_log);
    write_log(folder.path / "a" / "worker1" / "leakage.log", "Total elapsed time (seconds) = 0.500 \n");
    write_log(folder.path / "a" / "worker1" / "Y_A_1.sp", "not a log\n");

    auto sum = profile_of_folders({(folder.path / "a").string()});
    CHECK(sum.arc_decks == 2);
    CHECK(sum.other_decks == 1);
    CHECK(sum.edges == 4);
    CHECK_THAT(sum.total_s(), WithinAbs(14.5, 1e-9));
    CHECK_THAT(sum.fixed_s(), WithinAbs(5.6, 1e-9));
    CHECK_THAT(sum.other_s, WithinAbs(0.5, 1e-9));
    CHECK_THAT(profile_text("bench", sum), ContainsSubstring("before the first point 38.6%"));

    std::filesystem::create_directories(folder.path / "empty");
    CHECK_THROWS_MATCHES(profile_of_folders({(folder.path / "empty").string()}), InputError,
                         MessageMatches(ContainsSubstring("holds no ngspice log")));
    CHECK_THROWS_MATCHES(profile_of_folders({(folder.path / "missing").string()}), InputError,
                         MessageMatches(ContainsSubstring("is not a folder")));
}
