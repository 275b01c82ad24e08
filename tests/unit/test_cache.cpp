#include "common/error.h"
#include "common/files.h"
#include "scratch.h"
#include "spice/cache.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

const std::string version = "ngspice-45 : Circuit level simulation program";


// Model library, its nested corner file and the aged netlist, copied under one folder
fs::path copy_cases(const fs::path &folder) {
    fs::path cases = fs::path(JUSTA_SOURCE_DIR) / "tests" / "cases";
    fs::create_directories(folder / "cache_corners");
    for (std::string name : {"cache_models.lib", "cache_models_tt.spice", "cache_models_ff.spice", "cache_inverter.spice",
                             "cache_corners/cache_models_fet.spice"})
        fs::copy_file(cases / name, folder / name);
    return folder;
}

std::string deck_for(const std::string &models, const std::string &netlist) {
    return "* cache_inv_1 A to Y\n"
           ".lib \"" + models + "\" tt\n"
           ".include \"" + netlist + "\"\n"
           ".temp 25\n"
           "Xdut y a vpwr 0 0 vpwr cache_inv_1\n"
           ".end\n";
}

std::string deck_in(const fs::path &folder) {
    return deck_for((folder / "cache_models.lib").string(), (folder / "cache_inverter.spice").string());
}

// One byte changed in place, so the size stays the same
void flip_byte(const fs::path &path, const std::string &from, const std::string &to) {
    std::string text = read_text(path.string());
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    REQUIRE(from.size() == to.size());
    text.replace(at, from.size(), to);
    write_atomic(path.string(), text);
}

}  // namespace

// KEY

TEST_CASE("the key is 32 hex digits and follows the ngspice version", "[cache]") {
    Scratch scratch{"justa-cache"};
    copy_cases(scratch.path);
    std::string key = cache_key(deck_in(scratch.path), version);
    CHECK(key.size() == 32);
    CHECK(key.find_first_not_of("0123456789abcdef") == std::string::npos);
    CHECK(cache_key(deck_in(scratch.path), version) == key);
    CHECK(cache_key(deck_in(scratch.path), "ngspice-44 : Circuit level simulation program") != key);
    CHECK(cache_path("/cache", key) == "/cache/" + key.substr(0, 2) + "/" + key);
}

TEST_CASE("the key holds across checkouts and run folders but not across netlist bytes", "[cache]") {
    Scratch first{"justa-cache"};
    Scratch second{"justa-cache"};
    copy_cases(first.path / "checkout");
    copy_cases(second.path / "elsewhere" / "checkout");
    std::string key = cache_key(deck_in(first.path / "checkout"), version);

    SECTION("the same files at another absolute path") {
        CHECK(cache_key(deck_in(second.path / "elsewhere" / "checkout"), version) == key);
    }
    SECTION("paths relative to the working folder, quoted or not") {
        fs::path relative = fs::relative(first.path / "checkout", fs::current_path());
        std::string deck = deck_in(first.path / "checkout");
        std::string models = (relative / "cache_models.lib").string();
        std::string netlist = (relative / "cache_inverter.spice").string();
        CHECK(cache_key(deck_for(models, netlist), version) == key);
        std::string bare = "* cache_inv_1 A to Y\n.lib " + models + " tt\n.include '" + netlist +
                           "'\n.temp 25\nXdut y a vpwr 0 0 vpwr cache_inv_1\n.end\n";
        CHECK(cache_key(bare, version) == key);
    }
    SECTION("one changed byte in the netlist") {
        flip_byte(first.path / "checkout" / "cache_inverter.spice", "0.0315", "0.0316");
        CHECK(cache_key(deck_in(first.path / "checkout"), version) != key);
    }
    SECTION("one changed byte in a file reached only through a nested include") {
        flip_byte(first.path / "checkout" / "cache_corners" / "cache_models_fet.spice", "kp=200u", "kp=201u");
        CHECK(cache_key(deck_in(first.path / "checkout"), version) != key);
    }
    SECTION("a change in the deck text itself") {
        std::string deck = deck_in(first.path / "checkout");
        deck.replace(deck.find(".temp 25"), 8, ".temp 26");
        CHECK(cache_key(deck, version) != key);
    }
}

TEST_CASE("a file that an include names must exist", "[cache]") {
    Scratch scratch{"justa-cache"};
    copy_cases(scratch.path);
    REQUIRE_NOTHROW(cache_key(deck_in(scratch.path), version));

    SECTION("the netlist") {
        fs::remove(scratch.path / "cache_inverter.spice");
        std::string netlist = (scratch.path / "cache_inverter.spice").string();
        CHECK_THROWS_MATCHES(cache_key(deck_in(scratch.path), version), InputError,
                             MessageMatches(ContainsSubstring("includes " + netlist + ", which does not exist")));
    }
    SECTION("a file reached through the model library") {
        fs::remove(scratch.path / "cache_corners" / "cache_models_fet.spice");
        CHECK_THROWS_MATCHES(cache_key(deck_in(scratch.path), version), InputError,
                             MessageMatches(ContainsSubstring("cache_models_tt.spice: includes") &&
                                            ContainsSubstring("cache_models_fet.spice, which does not exist")));
    }
    SECTION("a .lib line with one word is a section, not a file") {
        CHECK_NOTHROW(cache_key("* title\n.lib tt\n.endl tt\n.end\n", version));
    }
}

// ENTRIES

TEST_CASE("an entry holds its log behind a checksummed first line", "[cache]") {
    Scratch scratch{"justa-cache"};
    std::string key = std::string(32, 'a');
    std::string log = "Circuit: cache_inv_1\njusta point 0 1e-11\n";
    CHECK_FALSE(cache_load(scratch.path.string(), key).has_value());

    cache_store(scratch.path.string(), key, log);
    std::string text = read_text(cache_path(scratch.path.string(), key));
    auto words = split_words(split_lines(text).front());
    REQUIRE(words.size() == 3);
    CHECK(words[0] == "justa-cache");
    CHECK(words[1] == "1");
    CHECK(words[2].size() == 32);
    CHECK(text.substr(text.find('\n') + 1) == log);
    REQUIRE(cache_load(scratch.path.string(), key).has_value());
    CHECK(*cache_load(scratch.path.string(), key) == log);
}

TEST_CASE("a torn or garbled entry is a miss, never an error", "[cache]") {
    Scratch scratch{"justa-cache"};
    std::string folder = scratch.path.string();
    std::string key = std::string(32, 'b');
    std::string log = "Circuit: cache_inv_1\njusta point 0 1e-11\njusta point 1 2e-11\n";
    cache_store(folder, key, log);
    std::string path = cache_path(folder, key);
    std::string good = read_text(path);
    REQUIRE(cache_load(folder, key) == log);
    std::string problem;

    SECTION("cut short") {
        write_atomic(path, good.substr(0, good.size() - 10));
        problem = "does not match its checksum";
    }
    SECTION("cut inside the first line") {
        write_atomic(path, good.substr(0, 20));
        problem = "has no header line";
    }
    SECTION("a body that does not match its checksum") {
        std::string garbled = good;
        garbled[garbled.find("1e-11")] = '2';
        write_atomic(path, garbled);
        problem = "does not match its checksum";
    }
    SECTION("a first line that does not parse") {
        write_atomic(path, "justa-cache 2 " + std::string(32, '0') + "\n" + log);
        problem = "has a header that does not parse";
    }
    SECTION("an empty file") {
        write_atomic(path, "");
        problem = "has no header line";
    }

    std::string errors;
    {
        ErrorCapture capture;
        CHECK_FALSE(cache_load(folder, key).has_value());
        errors = capture.text();
    }
    CHECK_THAT(errors, ContainsSubstring("justa: cache entry " + path + " " + problem + "; the deck runs again"));
}

// FOLDER

TEST_CASE("the cache folder comes from JUSTA_CACHE, then XDG_CACHE_HOME, then HOME", "[cache]") {
    std::map<std::string, std::string> variables = {
        {"JUSTA_CACHE", "/scratch/justa"}, {"XDG_CACHE_HOME", "/home/chip/.xdg"}, {"HOME", "/home/chip"}};
    auto environment = [&](const char *name) -> const char * {
        auto found = variables.find(name);
        return found == variables.end() ? nullptr : found->second.c_str();
    };

    CHECK(cache_folder(environment) == "/scratch/justa");
    variables.erase("JUSTA_CACHE");
    CHECK(cache_folder(environment) == "/home/chip/.xdg/justa");
    variables["XDG_CACHE_HOME"] = "";
    CHECK(cache_folder(environment) == "/home/chip/.cache/justa");
    variables.erase("XDG_CACHE_HOME");
    CHECK(cache_folder(environment) == "/home/chip/.cache/justa");
    variables.erase("HOME");
    CHECK(cache_folder(environment).empty());
}

TEST_CASE("the cache folder reads the process environment", "[cache]") {
    const char *before = std::getenv("JUSTA_CACHE");
    std::string saved = before ? before : "";
    ::setenv("JUSTA_CACHE", "/scratch/justa-environment", 1);
    std::string folder = cache_folder();
    if (before)
        ::setenv("JUSTA_CACHE", saved.c_str(), 1);
    else
        ::unsetenv("JUSTA_CACHE");
    CHECK(folder == "/scratch/justa-environment");
}
