#include "common/age.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <stdexcept>
#include <string>
#include <utility>

using justa::age_seconds;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

TEST_CASE("ages in seconds, hours and years", "[age]") {
    CHECK(age_seconds("1e8 s") == 1e8);
    CHECK(age_seconds("87600 h") == 87600.0 * 3600.0);
    CHECK(age_seconds("10 y") == 10.0 * 8760.0 * 3600.0);
    CHECK(age_seconds("0 s") == 0.0);
}

TEST_CASE("garbled ages throw", "[age]") {
    for (auto [text, expected] : {std::pair<std::string, std::string>{"1e8", "is not a number and a unit"},
                                  {"abc s", "has no valid non-negative number"},
                                  {"1e8 d", "has unit 'd', not s, h or y"},
                                  {"-5 s", "has no valid non-negative number"},
                                  {"", "is not a number and a unit"},
                                  {"1e8 s extra", "is not a number and a unit"}}) {
        INFO("age '" << text << "'");
        CHECK_THROWS_MATCHES(age_seconds(text), std::invalid_argument,
                             MessageMatches(ContainsSubstring("age '" + text + "' " + expected)));
    }
}
