#include "spice/pool.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <exception>
#include <fcntl.h>
#include <iostream>
#include <memory>
#include <mutex>
#include <poll.h>
#include <sched.h>
#include <sstream>
#include <thread>
#include <unistd.h>

namespace justa {

namespace {

// The cores this process may run on, as nproc counts them, so that taskset limits the pool too
int usable_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (::sched_getaffinity(0, sizeof(set), &set) == 0)
        return std::max(1, CPU_COUNT(&set));
    return int(std::max(1u, std::thread::hardware_concurrency()));
}

// JOBSERVER

class Jobserver {
public:
    Jobserver(int read_end, int write_end) : read_end_(read_end), write_end_(write_end) {
        if (::pipe2(wake_, O_CLOEXEC) != 0) {
            ::close(read_end_);
            throw RunError("cannot make a pipe for the job pool");
        }
    }

    ~Jobserver() {
        ::close(read_end_);
        ::close(wake_[0]);
        ::close(wake_[1]);
    }

    Jobserver(const Jobserver &) = delete;
    Jobserver &operator=(const Jobserver &) = delete;

    // False once stop() is called, or when every writer has gone
    bool acquire(char &token) {
        while (true) {
            pollfd waits[2] = {{wake_[0], POLLIN, 0}, {read_end_, POLLIN, 0}};
            if (::poll(waits, 2, -1) < 0) {
                if (errno == EINTR)
                    continue;
                throw RunError("poll on the make jobserver failed");
            }
            if (waits[0].revents != 0)
                return false;
            if (waits[1].revents & POLLNVAL)
                throw RunError("the make jobserver was closed");
            if (waits[1].revents == 0)
                continue;
            ssize_t got = ::read(read_end_, &token, 1);
            if (got == 1)
                return true;
            if (got == 0)
                return false;
            if (errno != EAGAIN && errno != EWOULDBLOCK && errno != EINTR)
                throw RunError("cannot read a token from the make jobserver");
        }
    }

    void release(char token) {
        while (::write(write_end_, &token, 1) < 0) {
            if (errno == EINTR)
                continue;
            if (errno == EAGAIN || errno == EWOULDBLOCK) {
                pollfd wait{write_end_, POLLOUT, 0};
                ::poll(&wait, 1, -1);
                continue;
            }
            std::cerr << "justa: cannot give a token back to the make jobserver\n";
            return;
        }
    }

    // Wakes every worker still waiting for a token
    void stop() {
        if (stopped_.exchange(true))
            return;
        char byte = 0;
        while (::write(wake_[1], &byte, 1) < 0 && errno == EINTR) {
        }
    }

private:
    int read_end_;  // own open of the fifo or pipe, non-blocking
    int write_end_;
    int wake_[2] = {-1, -1};
    std::atomic<bool> stopped_{false};
};

class Token {
public:
    explicit Token(Jobserver &server) : server_(server) { held_ = server_.acquire(byte_); }
    ~Token() {
        if (held_)
            server_.release(byte_);
    }
    Token(const Token &) = delete;
    Token &operator=(const Token &) = delete;

    bool held() const { return held_; }

private:
    Jobserver &server_;
    char byte_ = 0;
    bool held_ = false;
};

// The last --jobserver-auth wins, as in GNU make; --jobserver-fds is the name before make 4.2
std::string jobserver_auth(const std::string &makeflags) {
    std::string auth;
    for (auto &word : split_words(makeflags))
        for (std::string option : {"--jobserver-auth=", "--jobserver-fds="})
            if (starts_with(word, option))
                auth = word.substr(option.size());
    return auth;
}

bool is_open(int descriptor) {
    return descriptor >= 0 && ::fcntl(descriptor, F_GETFD) >= 0;
}

// The read end is opened afresh because O_NONBLOCK on make's own pipe would reach every other recipe
std::unique_ptr<Jobserver> open_jobserver(const std::string &auth, std::string &problem) {
    if (starts_with(auth, "fifo:")) {
        std::string path = auth.substr(5);
        int fifo = ::open(path.c_str(), O_RDWR | O_NONBLOCK | O_CLOEXEC);
        if (fifo < 0) {
            problem = "cannot open the fifo " + path;
            return nullptr;
        }
        return std::make_unique<Jobserver>(fifo, fifo);
    }

    int read_end = -1;
    int write_end = -1;
    char comma = 0;
    std::istringstream in(auth);
    if (!(in >> read_end >> comma >> write_end) || comma != ',' || !in.eof()) {
        problem = "cannot read --jobserver-auth=" + auth;
        return nullptr;
    }
    if (!is_open(read_end) || !is_open(write_end)) {
        problem = "its descriptors " + auth + " are closed (a recipe needs a leading + to get them)";
        return nullptr;
    }
    int own = ::open(("/proc/self/fd/" + std::to_string(read_end)).c_str(), O_RDONLY | O_NONBLOCK | O_CLOEXEC);
    if (own < 0) {
        problem = "cannot open descriptor " + std::to_string(read_end) + " again";
        return nullptr;
    }
    return std::make_unique<Jobserver>(own, write_end);
}

const std::string &installed_version() {
    static const std::string version = ngspice_version();
    return version;
}

// POOL

class Pool {
public:
    Pool(const std::vector<DeckJob> &jobs, const PoolOptions &options)
        : jobs_(jobs), options_(options), results_(jobs.size()), errors_(jobs.size()) {
        if (options_.folder.empty())
            throw RunError("the job pool needs a run folder");
        runner_ = options_.runner ? options_.runner : DeckRunner(run_deck);
        out_ = options_.progress ? options_.progress : &std::cerr;
        if (!options_.cache.empty())
            version_ = options_.version.empty() ? installed_version() : options_.version;
        for (auto &job : jobs_)
            planned_ += job.points;
    }

    std::vector<JobResult> run() {
        if (jobs_.empty())
            return {};

        // WORKER COUNT
        int workers = options_.jobs > 0 ? options_.jobs : usable_cores();
        const char *inherited = std::getenv("MAKEFLAGS");
        std::string makeflags = options_.makeflags ? *options_.makeflags : std::string(inherited ? inherited : "");
        std::string auth = jobserver_auth(makeflags);
        if (!auth.empty()) {
            std::string problem;
            server_ = open_jobserver(auth, problem);
            if (!server_) {
                workers = 1;
                say("justa: the make jobserver cannot be used, " + problem + "; decks run one at a time");
            }
        }
        workers = int(std::min<size_t>(size_t(workers), jobs_.size()));

        // WORKERS
        std::vector<std::thread> threads;
        try {
            for (int worker = 1; worker < workers; ++worker)
                threads.emplace_back([this, worker] { guarded_work(worker); });
        } catch (...) {
            keep_pool_error(std::current_exception());
        }
        guarded_work(0);
        for (auto &thread : threads)
            thread.join();

        // FIRST FAILURE
        for (auto &error : errors_)
            if (error)
                std::rethrow_exception(error);
        if (pool_error_)
            std::rethrow_exception(pool_error_);
        return results_;
    }

private:
    void guarded_work(int worker) {
        try {
            work(worker);
        } catch (...) {
            keep_pool_error(std::current_exception());
        }
    }

    // The first worker runs on the slot make gave this process, every other one on a token
    void work(int worker) {
        std::string folder = options_.folder + "/worker" + std::to_string(worker);
        while (true) {
            std::unique_ptr<Token> token;
            if (server_ && worker > 0) {
                if (next_.load() >= jobs_.size())
                    return;
                token = std::make_unique<Token>(*server_);
                if (!token->held())
                    return;
            }
            size_t index = next_.fetch_add(1);
            if (index >= jobs_.size())
                return;
            if (index + 1 == jobs_.size() && server_)
                server_->stop();
            run_one(index, folder);
        }
    }

    void run_one(size_t index, const std::string &folder) {
        const DeckJob &job = jobs_[index];
        try {
            results_[index] = run_job(job, folder);
            std::lock_guard<std::mutex> hold(lock_);
            done_ += job.points;
            say_locked(heading(job) + std::to_string(done_) + " of " + std::to_string(planned_) + " points" +
                       (results_[index].cached ? " (cached)" : ""));
        } catch (const std::exception &error) {
            failed(index, error.what());
        } catch (...) {
            failed(index, "unknown error");
        }
    }

    void failed(size_t index, const std::string &reason) {
        errors_[index] = std::current_exception();
        std::lock_guard<std::mutex> hold(lock_);
        say_locked(heading(jobs_[index]) + "failed, " + std::to_string(done_) + " of " + std::to_string(planned_) +
                   " points: " + reason);
    }

    JobResult run_job(const DeckJob &job, const std::string &folder) {
        std::string key;
        if (!options_.cache.empty()) {
            key = cache_key(job.deck, version_);
            if (auto log = cache_load(options_.cache, key)) {
                JobResult hit;
                hit.run.log = *log;
                hit.run.records = records_of(*log);
                hit.cached = true;
                if (passes(job, hit.run, cache_path(options_.cache, key)))
                    return hit;
            }
        }

        JobResult fresh;
        fresh.run = runner_(job.deck, folder, job.name);
        if (job.check)
            job.check(fresh.run);

        if (!key.empty()) {
            try {
                cache_store(options_.cache, key, fresh.run.log);
            } catch (const std::exception &error) {
                say(std::string("justa: cannot store in the result cache: ") + error.what());
            }
        }
        return fresh;
    }

    // A cached log that no longer passes is run again, so a stricter check never trusts an old entry
    bool passes(const DeckJob &job, const RunResult &run, const std::string &where) {
        try {
            check_log(run.log, 0, where);
            if (job.check)
                job.check(run);
            return true;
        } catch (const std::exception &error) {
            say(heading(job) + "cached log fails its check, running again: " + error.what());
            return false;
        }
    }

    std::string heading(const DeckJob &job) const {
        return (options_.label.empty() ? job.name : options_.label + " " + job.name) + ": ";
    }

    void say(const std::string &line) {
        std::lock_guard<std::mutex> hold(lock_);
        say_locked(line);
    }

    void say_locked(const std::string &line) { *out_ << line << "\n" << std::flush; }

    void keep_pool_error(std::exception_ptr error) {
        std::lock_guard<std::mutex> hold(lock_);
        if (!pool_error_)
            pool_error_ = error;
    }

    const std::vector<DeckJob> &jobs_;
    const PoolOptions &options_;
    DeckRunner runner_;
    std::ostream *out_ = nullptr;
    std::string version_;
    std::unique_ptr<Jobserver> server_;

    std::vector<JobResult> results_;
    std::vector<std::exception_ptr> errors_;
    std::exception_ptr pool_error_;
    std::atomic<size_t> next_{0};
    std::mutex lock_;
    size_t done_ = 0;
    size_t planned_ = 0;
};

}  // namespace

std::vector<JobResult> run_jobs(const std::vector<DeckJob> &jobs, const PoolOptions &options) {
    Pool pool(jobs, options);
    return pool.run();
}

}  // namespace justa
