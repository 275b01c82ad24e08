#include "spice/ngspice.h"

#include "common/error.h"
#include "common/files.h"

#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>

namespace justa {

namespace {

const char *spice_init = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

int run_process(const std::vector<std::string> &command, const std::string &folder, const std::string &log_path) {
    int log = ::open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log < 0)
        throw RunError("cannot write " + log_path);
    pid_t pid = ::fork();
    if (pid < 0) {
        ::close(log);
        throw RunError("fork failed for " + command[0]);
    }
    if (pid == 0) {
        ::dup2(log, 1);
        ::dup2(log, 2);
        if (::chdir(folder.c_str()) != 0)
            ::_exit(126);
        ::setenv("OMP_NUM_THREADS", "1", 1);
        std::vector<char *> argv;
        for (auto &word : command)
            argv.push_back(const_cast<char *>(word.c_str()));
        argv.push_back(nullptr);
        ::execvp(argv[0], argv.data());
        ::_exit(127);
    }
    ::close(log);
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw RunError("waitpid failed for " + command[0]);
    }
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace

namespace {

// A failed measure names its command, so it is preferred over ngspice's own error line before it
std::string first_failure(const std::string &log) {
    std::string error;
    for (auto &line : split_lines(log)) {
        std::string text = trim(line);
        if (text.find("failed!") != std::string::npos && lower(text).find("meas") != std::string::npos)
            return text;
        bool failed = starts_with(text, "Error") || starts_with(text, "ERROR") || text.find("Timestep too small") != std::string::npos ||
                      text.find("simulation(s) aborted") != std::string::npos;
        if (failed && error.empty())
            error = text;
    }
    return error;
}

}  // namespace

void check_log(const std::string &log, int exit_code, const std::string &where) {
    if (exit_code == 127)
        throw RunError(where + ": ngspice was not found on PATH");
    std::string failure = first_failure(log);
    if (exit_code != 0)
        throw RunError(where + ": ngspice exited with code " + std::to_string(exit_code) + (failure.empty() ? "" : ", first at: " + failure));
    if (!failure.empty())
        throw RunError(where + ": " + failure);
}

std::vector<std::vector<std::string>> records_of(const std::string &log) {
    std::vector<std::vector<std::string>> records;
    for (auto &line : split_lines(log)) {
        auto words = split_words(line);
        if (!words.empty() && words[0] == "justa")
            records.emplace_back(words.begin() + 1, words.end());
    }
    return records;
}

RunResult run_deck(const std::string &deck, const std::string &folder, const std::string &name) {
    namespace fs = std::filesystem;
    fs::create_directories(folder);
    write_atomic(folder + "/.spiceinit", spice_init);
    std::string deck_path = folder + "/" + name + ".sp";
    std::string log_path = folder + "/" + name + ".log";
    write_atomic(deck_path, deck);
    int code = run_process({"ngspice", "-b", name + ".sp"}, folder, log_path);
    RunResult result;
    result.log = read_text(log_path);
    check_log(result.log, code, deck_path);
    result.records = records_of(result.log);
    return result;
}

std::string ngspice_version() {
    std::string folder = std::filesystem::temp_directory_path().string() + "/justa-version-" + std::to_string(::getpid());
    std::filesystem::create_directories(folder);
    int code = run_process({"ngspice", "-v"}, folder, folder + "/version.log");
    std::string text = read_text(folder + "/version.log");
    std::filesystem::remove_all(folder);
    if (code != 0)
        throw RunError("ngspice -v failed; is ngspice installed?");
    for (auto &line : split_lines(text))
        if (line.find("ngspice-") != std::string::npos)
            return trim(line);
    throw RunError("ngspice -v printed no version line");
}

}  // namespace justa
