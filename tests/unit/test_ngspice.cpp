#include "common/error.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string clean_log = "Circuit: test_inv_1 A to Y at age0_298K_1v80\n"
                              "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                              "No. of Data Rows : 1204\n"
                              "justa point 0 1e-11 5e-16 2.1e-11 3e-11 0.001 1.799 -1e-14 2e-15\n"
                              "delay_rise          =  2.100000e-11 targ=  1.210000e-10 trig=  1.000000e-10\n";

}  // namespace

// LOG CHECKS

TEST_CASE("a clean log passes", "[ngspice]") {
    CHECK_NOTHROW(check_log(clean_log, 0, "arc.sp"));
}

TEST_CASE("failed runs are caught in the log", "[ngspice]") {
    SECTION("a non-zero exit") {
        CHECK_THROWS_MATCHES(check_log(clean_log, 1, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: ngspice exited with code 1")));
    }
    SECTION("ngspice not found") {
        CHECK_THROWS_MATCHES(check_log("", 127, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: ngspice was not found on PATH")));
    }
    SECTION("a line starting with Error") {
        CHECK_THROWS_MATCHES(check_log(clean_log + "Error: unknown subckt: xdut a y test_inv_1\n", 0, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: Error: unknown subckt: xdut a y test_inv_1")));
    }
    SECTION("a failed measurement") {
        CHECK_THROWS_MATCHES(check_log(clean_log + "meas delay_fall failed!\n", 0, "arc.sp"), RunError,
                             MessageMatches(ContainsSubstring("arc.sp: meas delay_fall failed!")));
    }
    SECTION("a time step too small") {
        CHECK_THROWS_MATCHES(check_log(clean_log + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n", 0, "arc.sp"),
                             RunError, MessageMatches(ContainsSubstring("arc.sp: doAnalyses: TRAN:  Timestep too small")));
    }
}

TEST_CASE("a failed run names its first failed measure, else its first error", "[ngspice]") {
    std::string failed_measure = clean_log + "Error: measure  probe_up_lo  when(WHEN) : out of interval\n"
                                             " meas tran probe_up_lo when v(out)=0.36 cross=1 td=1e-10 failed!\n"
                                             " meas tran probe_up_hi when v(out)=1.44 cross=1 td=1e-10 failed!\n";
    CHECK_THROWS_MATCHES(check_log(failed_measure, 1, "sense.sp"), RunError,
                         MessageMatches(ContainsSubstring(
                             "sense.sp: ngspice exited with code 1, first at: meas tran probe_up_lo when v(out)=0.36 cross=1 td=1e-10 failed!")));
    CHECK_THROWS_MATCHES(check_log(failed_measure, 0, "sense.sp"), RunError,
                         MessageMatches(ContainsSubstring("sense.sp: meas tran probe_up_lo when v(out)=0.36 cross=1 td=1e-10 failed!")));

    std::string two_errors = clean_log + "Error: unknown subckt: xdut a y test_inv_1\nError: no such vector tout\n";
    CHECK_THROWS_MATCHES(check_log(two_errors, 1, "arc.sp"), RunError,
                         MessageMatches(ContainsSubstring("arc.sp: ngspice exited with code 1, first at: Error: unknown subckt: xdut a y test_inv_1")));
    CHECK_THROWS_MATCHES(check_log(clean_log, 1, "arc.sp"), RunError,
                         MessageMatches(Catch::Matchers::EndsWith("arc.sp: ngspice exited with code 1")));
}

TEST_CASE("records are the lines that start with the word justa", "[ngspice]") {
    std::string log = "justa point 0 1e-11\n"
                      "  justa toggle a 1e-9\n"
                      "justa_extra 1 2\n"
                      "echo justa not a record\n"
                      "Note: justa inside a line\n";
    auto records = records_of(log);
    REQUIRE(records.size() == 2);
    CHECK(records[0] == std::vector<std::string>{"point", "0", "1e-11"});
    CHECK(records[1] == std::vector<std::string>{"toggle", "a", "1e-9"});
}

// DECK TEMPLATES

TEST_CASE("deck templates", "[deck]") {
    std::string text = "* {{A}}\nV1 in 0 {{B2}}\n.tran {{B2}} 1n\n";

    SECTION("every field filled") {
        CHECK(fill_template(text, {{"A", "title"}, {"B2", "1.8"}}, "test.sp") == "* title\nV1 in 0 1.8\n.tran 1.8 1n\n");
    }
    SECTION("a field with no value") {
        CHECK_THROWS_MATCHES(fill_template(text, {{"A", "title"}}, "test.sp"), InputError,
                             MessageMatches(ContainsSubstring("test.sp: field {{B2}} has no value")));
    }
    SECTION("a value with no field") {
        CHECK_THROWS_MATCHES(fill_template(text, {{"A", "title"}, {"B2", "1.8"}, {"C", "x"}}, "test.sp"), InputError,
                             MessageMatches(ContainsSubstring("test.sp: has no field {{C}}")));
    }
}

TEST_CASE("a misspelt field is not left in the deck", "[deck]") {
    // Only upper-case names are taken for fields, so {{Vdd}} passes through to ngspice untouched
    CHECK(fill_template("V1 in 0 {{VDD}}\n", {{"VDD", "1.8"}}, "test.sp") == "V1 in 0 1.8\n");
    CHECK_THROWS_MATCHES(fill_template("V1 in 0 {{Vdd}}\n", {}, "test.sp"), InputError,
                         MessageMatches(ContainsSubstring("test.sp: field {{Vdd}} is not a field name")));
    CHECK_THROWS_MATCHES(fill_template("V1 in 0 {{ VDD }}\n", {}, "test.sp"), InputError,
                         MessageMatches(ContainsSubstring("test.sp: field {{ VDD }} is not a field name")));
}
