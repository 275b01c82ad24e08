#include "common/error.h"
#include "common/files.h"
#include "scratch.h"
#include "spice/cache.h"
#include "spice/pool.h"

#include <atomic>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <chrono>
#include <condition_variable>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <sys/stat.h>
#include <thread>
#include <unistd.h>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::Message;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

const std::string version = "ngspice-45 : Circuit level simulation program";


// Stands in for ngspice: its log echoes the job number written in the deck
class FakeSpice {
public:
    RunResult operator()(const std::string &deck, const std::string &folder, const std::string &name) {
        int in_flight = ++running_;
        int peak = peak_.load();
        while (in_flight > peak && !peak_.compare_exchange_weak(peak, in_flight)) {
        }
        {
            std::lock_guard<std::mutex> hold(lock_);
            ++calls_;
            places_.emplace_back(std::this_thread::get_id(), folder);
            names_.push_back(name);
        }
        wait_for_company();
        --running_;

        if (deck.find("ngspice fails") != std::string::npos)
            throw RunError(folder + "/" + name + ".sp: ngspice exited with code 1");
        RunResult result;
        result.log = "Circuit: " + name + "\n" + "justa job " + number_in(deck) + "\n";
        result.records = records_of(result.log);
        return result;
    }

    // The first calls wait until this many run at once, which shows the pool does run them side by side
    void expect_together(int count) { together_ = count; }

    int calls() {
        std::lock_guard<std::mutex> hold(lock_);
        return calls_;
    }
    int peak() const { return peak_.load(); }
    bool met() const { return met_; }
    std::vector<std::pair<std::thread::id, std::string>> places() {
        std::lock_guard<std::mutex> hold(lock_);
        return places_;
    }

private:
    static std::string number_in(const std::string &deck) {
        auto at = deck.find("job ");
        return split_words(deck.substr(at + 4)).front();
    }

    // A bound on the wait keeps a broken pool from hanging the test run; it is not used for ordering
    void wait_for_company() {
        std::unique_lock<std::mutex> hold(lock_);
        if (together_ <= 1 || met_)
            return;
        ++arrived_;
        if (arrived_ >= together_) {
            met_ = true;
            company_.notify_all();
            return;
        }
        company_.wait_for(hold, std::chrono::seconds(30), [this] { return met_; });
    }

    std::mutex lock_;
    std::condition_variable company_;
    std::atomic<int> running_{0};
    std::atomic<int> peak_{0};
    int calls_ = 0;
    int together_ = 0;
    int arrived_ = 0;
    bool met_ = false;
    std::vector<std::pair<std::thread::id, std::string>> places_;
    std::vector<std::string> names_;
};

DeckJob job_number(int number) {
    DeckJob job;
    job.name = "point_" + std::to_string(number);
    job.deck = "* job " + std::to_string(number) + "\n.end\n";
    job.points = 2;
    job.check = [number](const RunResult &run) {
        if (run.records.size() != 1 || run.records[0] != std::vector<std::string>{"job", std::to_string(number)})
            throw RunError("job " + std::to_string(number) + ": record missing");
    };
    return job;
}

std::vector<DeckJob> jobs_numbered(int count) {
    std::vector<DeckJob> jobs;
    for (int number = 0; number < count; ++number)
        jobs.push_back(job_number(number));
    return jobs;
}

PoolOptions options_for(const fs::path &folder, FakeSpice &spice, std::ostream &progress) {
    PoolOptions options;
    options.jobs = 4;
    options.folder = folder.string();
    options.label = "age0_298K_1v80 cache_inv_1";
    options.version = version;
    options.makeflags = "";
    options.runner = [&spice](const std::string &deck, const std::string &folder, const std::string &name) {
        return spice(deck, folder, name);
    };
    options.progress = &progress;
    return options;
}

void check_order(const std::vector<JobResult> &results, int count) {
    REQUIRE(results.size() == size_t(count));
    for (int number = 0; number < count; ++number) {
        REQUIRE(results[number].run.records.size() == 1);
        CHECK(results[number].run.records[0][1] == std::to_string(number));
    }
}

// A jobserver fifo of its own, holding the given tokens
class Fifo {
public:
    Fifo(const fs::path &folder, const std::string &tokens) : path((folder / "jobserver").string()) {
        if (::mkfifo(path.c_str(), 0600) != 0)
            throw std::runtime_error("mkfifo failed");
        end_ = ::open(path.c_str(), O_RDWR | O_NONBLOCK);
        if (end_ < 0 || ::write(end_, tokens.data(), tokens.size()) != ssize_t(tokens.size()))
            throw std::runtime_error("cannot fill the fifo");
    }
    ~Fifo() { ::close(end_); }

    std::string drain() {
        std::string tokens;
        char byte = 0;
        while (::read(end_, &byte, 1) == 1)
            tokens += byte;
        return tokens;
    }

    std::string path;

private:
    int end_ = -1;
};

std::multiset<char> sorted(const std::string &tokens) {
    return std::multiset<char>(tokens.begin(), tokens.end());
}

}  // namespace

// WORKERS

TEST_CASE("four workers keep to their own folders and results come back in job order", "[pool]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    spice.expect_together(4);
    std::ostringstream progress;
    auto results = run_jobs(jobs_numbered(16), options_for(scratch.path / "run", spice, progress));

    check_order(results, 16);
    CHECK(spice.calls() == 16);
    CHECK(spice.met());
    CHECK(spice.peak() <= 4);
    std::map<std::string, std::set<std::thread::id>> threads_in;
    for (auto &[thread, folder] : spice.places())
        threads_in[folder].insert(thread);
    CHECK(threads_in.size() == 4);
    for (auto &[folder, threads] : threads_in) {
        CHECK(threads.size() == 1);
        CHECK_THAT(folder, ContainsSubstring((scratch.path / "run" / "worker").string()));
    }
}

TEST_CASE("progress counts points over every job", "[pool]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.jobs = 1;
    auto jobs = jobs_numbered(3);
    jobs[2].points = 5;
    run_jobs(jobs, options);
    CHECK(progress.str() == "age0_298K_1v80 cache_inv_1 point_0: 2 of 9 points\n"
                            "age0_298K_1v80 cache_inv_1 point_1: 4 of 9 points\n"
                            "age0_298K_1v80 cache_inv_1 point_2: 9 of 9 points\n");
}

TEST_CASE("every job runs before the first failure in job order is thrown", "[pool][cache]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.cache = (scratch.path / "cache").string();
    auto jobs = jobs_numbered(8);
    jobs[2].check = [](const RunResult &) { throw RunError("job 2: delay record missing"); };
    jobs[5].deck = "* job 5 where ngspice fails\n.end\n";

    CHECK_THROWS_MATCHES(run_jobs(jobs, options), RunError, Message("job 2: delay record missing"));
    CHECK(spice.calls() == 8);
    CHECK_THAT(progress.str(), ContainsSubstring("point_2: failed") && ContainsSubstring("point_5: failed"));
    for (int number = 0; number < 8; ++number) {
        bool stored = cache_load(options.cache, cache_key(jobs[number].deck, version)).has_value();
        CHECK(stored == (number != 2 && number != 5));
    }

    jobs[2] = job_number(2);
    jobs[5] = job_number(5);
    check_order(run_jobs(jobs, options), 8);
    CHECK(spice.calls() == 10);
}

// JOBSERVER

TEST_CASE("under a jobserver fifo at most one job more than the tokens runs", "[pool]") {
    Scratch scratch{"justa-pool"};
    Fifo fifo(scratch.path, "ab");
    FakeSpice spice;
    spice.expect_together(3);
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.jobs = 8;
    options.makeflags = " -j3 --jobserver-auth=fifo:" + fifo.path;
    auto jobs = jobs_numbered(24);

    SECTION("every job passes") {
        check_order(run_jobs(jobs, options), 24);
    }
    SECTION("some jobs fail") {
        jobs[3].deck = "* job 3 where ngspice fails\n.end\n";
        jobs[17].deck = "* job 17 where ngspice fails\n.end\n";
        CHECK_THROWS_MATCHES(run_jobs(jobs, options), RunError,
                             MessageMatches(ContainsSubstring("/point_3.sp: ngspice exited with code 1")));
    }
    CHECK(spice.calls() == 24);
    CHECK(spice.met());
    CHECK(spice.peak() == 3);
    CHECK(sorted(fifo.drain()) == sorted("ab"));
}

TEST_CASE("under jobserver descriptors at most one job more than the tokens runs", "[pool]") {
    Scratch scratch{"justa-pool"};
    int ends[2];
    REQUIRE(::pipe(ends) == 0);
    REQUIRE(::write(ends[1], "x", 1) == 1);
    FakeSpice spice;
    spice.expect_together(2);
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.jobs = 6;
    options.makeflags = "-j2 --jobserver-auth=" + std::to_string(ends[0]) + "," + std::to_string(ends[1]);

    check_order(run_jobs(jobs_numbered(12), options), 12);
    CHECK(spice.met());
    CHECK(spice.peak() == 2);
    REQUIRE(::fcntl(ends[0], F_SETFL, O_NONBLOCK) == 0);
    char token = 0;
    CHECK(::read(ends[0], &token, 1) == 1);
    CHECK(token == 'x');
    CHECK(::read(ends[0], &token, 1) == -1);
    ::close(ends[0]);
    ::close(ends[1]);
}

TEST_CASE("jobserver descriptors that are closed leave one worker", "[pool]") {
    Scratch scratch{"justa-pool"};
    int ends[2];
    REQUIRE(::pipe(ends) == 0);
    ::close(ends[0]);
    ::close(ends[1]);
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);

    SECTION("descriptors given but closed") {
        options.makeflags = "-j4 --jobserver-auth=" + std::to_string(ends[0]) + "," + std::to_string(ends[1]);
    }
    SECTION("the form make passes to a recipe without +") {
        options.makeflags = "-j4 --jobserver-auth=" + std::to_string(ends[0]) + "," + std::to_string(ends[1]) +
                            " --jobserver-auth=-2,-2";
    }
    check_order(run_jobs(jobs_numbered(8), options), 8);
    CHECK(spice.peak() == 1);
    std::set<std::string> folders;
    for (auto &place : spice.places())
        folders.insert(place.second);
    CHECK(folders == std::set<std::string>{(scratch.path / "run" / "worker0").string()});
    CHECK_THAT(progress.str(), ContainsSubstring("jobserver cannot be used"));
}

// CACHE

TEST_CASE("a second run of unchanged jobs runs no deck", "[pool][cache]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "first", spice, progress);
    options.cache = (scratch.path / "cache").string();
    auto first = run_jobs(jobs_numbered(8), options);
    CHECK(spice.calls() == 8);
    for (auto &result : first)
        CHECK_FALSE(result.cached);

    options.folder = (scratch.path / "second").string();
    auto second = run_jobs(jobs_numbered(8), options);
    CHECK(spice.calls() == 8);
    check_order(second, 8);
    for (size_t number = 0; number < second.size(); ++number) {
        CHECK(second[number].cached);
        CHECK(second[number].run.log == first[number].run.log);
    }
    CHECK_THAT(progress.str(), ContainsSubstring("point_7: ") && ContainsSubstring("of 16 points (cached)"));
}

TEST_CASE("a torn or garbled entry is run again and written anew", "[pool][cache]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.cache = (scratch.path / "cache").string();
    auto jobs = jobs_numbered(4);
    run_jobs(jobs, options);
    REQUIRE(spice.calls() == 4);

    std::vector<std::string> paths;
    for (auto &job : jobs)
        paths.push_back(cache_path(options.cache, cache_key(job.deck, version)));
    std::string torn = read_text(paths[0]);
    write_atomic(paths[0], torn.substr(0, torn.size() - 4));
    std::string garbled = read_text(paths[1]);
    garbled[garbled.find("justa job 1")] = 'J';
    write_atomic(paths[1], garbled);
    write_atomic(paths[2], "justa-cache one\n" + read_text(paths[2]));

    std::vector<JobResult> results;
    std::string errors;
    {
        ErrorCapture capture;
        results = run_jobs(jobs, options);
        errors = capture.text();
    }
    check_order(results, 4);
    CHECK(spice.calls() == 7);
    CHECK_FALSE(results[0].cached);
    CHECK_FALSE(results[1].cached);
    CHECK_FALSE(results[2].cached);
    CHECK(results[3].cached);
    CHECK_THAT(errors, ContainsSubstring(paths[0] + " does not match its checksum"));
    CHECK_THAT(errors, ContainsSubstring(paths[1] + " does not match its checksum"));
    CHECK_THAT(errors, ContainsSubstring(paths[2] + " has a header that does not parse"));
    for (auto &job : jobs)
        CHECK(cache_load(options.cache, cache_key(job.deck, version)).has_value());

    run_jobs(jobs, options);
    CHECK(spice.calls() == 7);
}

TEST_CASE("a cached log that fails a stricter check is run again", "[pool][cache]") {
    Scratch scratch{"justa-pool"};
    FakeSpice spice;
    std::ostringstream progress;
    auto options = options_for(scratch.path / "run", spice, progress);
    options.cache = (scratch.path / "cache").string();
    auto jobs = jobs_numbered(2);
    run_jobs(jobs, options);

    int strict_calls = 0;
    jobs[1].check = [&strict_calls](const RunResult &run) {
        if (++strict_calls == 1)
            throw RunError("job 1: slew record missing");
        if (run.records.empty())
            throw RunError("job 1: no records");
    };
    auto results = run_jobs(jobs, options);
    CHECK(spice.calls() == 3);
    CHECK(results[0].cached);
    CHECK_FALSE(results[1].cached);
    CHECK(strict_calls == 2);
    CHECK_THAT(progress.str(), ContainsSubstring("point_1: cached log fails its check"));
}
