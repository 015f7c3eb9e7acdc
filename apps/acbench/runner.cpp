#include "runner.h"

#include "util/error.h"
#include "util/text.h"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

extern char** environ;

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

// relative spacing of six significant digits
constexpr double print_precision = 1e-5;

struct Process {
    int status = 0;
    double cpu_seconds = 0.0;
};

// fork and exec, with only async-signal-safe calls between them
Process run_in_folder(const std::vector<std::string>& arguments, const std::string& folder,
                      const std::string& output_path, const std::string& error_path)
{
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0)
            environment.emplace_back(*entry);
    }
    environment.emplace_back("OMP_NUM_THREADS=1");

    std::vector<char*> argv, envp;
    for (const std::string& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    for (const std::string& entry : environment)
        envp.push_back(const_cast<char*>(entry.c_str()));
    envp.push_back(nullptr);

    pid_t child = fork();
    if (child < 0)
        throw Error(std::string("fork failed: ") + std::strerror(errno));
    if (child == 0) {
        int output = open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int error = open(error_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (output < 0 || error < 0 || chdir(folder.c_str()) != 0)
            _exit(126);
        dup2(output, STDOUT_FILENO);
        dup2(error, STDERR_FILENO);
        int input = open("/dev/null", O_RDONLY);
        if (input >= 0)
            dup2(input, STDIN_FILENO);
        execvpe(argv[0], argv.data(), envp.data());
        const char message[] = "acbench: cannot start the program\n";
        ssize_t ignored = write(STDERR_FILENO, message, sizeof message - 1);
        (void)ignored;
        _exit(127);
    }

    Process process;
    struct rusage usage {};
    while (wait4(child, &process.status, 0, &usage) < 0) {
        if (errno != EINTR)
            throw Error(std::string("wait failed: ") + std::strerror(errno));
    }
    process.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                          usage.ru_stime.tv_usec * 1e-6;
    return process;
}

// A measure's echo and its print can differ in the last digit: print gives
// a negative number one significant digit less (-1.86791e-08 against
// -1.867914e-08). Both stand for one result when they agree to that digit.
bool same_value(const std::string& first, const std::string& second)
{
    if (first == second)
        return true;
    std::optional<double> a = parse_number(first);
    std::optional<double> b = parse_number(second);
    if (!a || !b)
        return false;
    return std::abs(*a - *b) <= print_precision * std::max(std::abs(*a), std::abs(*b));
}

}  // namespace

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
    if (!stream)
        throw Error(path + ": cannot write");
}

std::map<std::string, double> parse_results(const std::string& output, const Deck& deck)
{
    static const std::regex result_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$)");
    static const std::regex error_line(R"(\berror\b)", std::regex::icase);

    std::map<std::string, double> values;
    std::map<std::string, std::string> texts;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        if (std::regex_search(line, error_line))
            throw Error("deck " + deck.name + ": ngspice reports: " + line);

        std::smatch match;
        if (!std::regex_match(line, match, result_line))
            continue;
        std::string name = lowercase(match[1].str());
        std::string text = match[2].str();
        auto seen = texts.find(name);
        if (seen != texts.end()) {
            if (!same_value(seen->second, text))
                throw Error("deck " + deck.name + ": " + name + " is printed as both " + seen->second + " and " +
                            text);
            continue;
        }
        texts[name] = text;
        if (std::optional<double> value = parse_number(text))
            values[name] = *value;
    }

    std::vector<std::string> missing;
    for (const std::string& name : deck.expected) {
        auto text = texts.find(name);
        if (text == texts.end())
            missing.push_back(name);
        else if (!values.count(name))
            throw Error("deck " + deck.name + ": " + name + " = " + text->second + " is not a finite number");
    }
    if (!missing.empty()) {
        std::string names;
        for (std::size_t i = 0; i < missing.size() && i < 4; ++i)
            names += (i ? ", " : "") + missing[i];
        if (missing.size() > 4)
            names += " and " + std::to_string(missing.size() - 4) + " more";
        throw Error("deck " + deck.name + ": " + std::to_string(missing.size()) + " of " +
                    std::to_string(deck.expected.size()) + " results missing (" + names + ")");
    }
    return values;
}

RunResult run_ngspice(const Deck& deck, const std::string& folder)
{
    fs::create_directories(folder);
    std::string deck_file = deck.name + ".spice";
    std::string output_path = (fs::path(folder) / (deck.name + ".out")).string();
    std::string error_path = (fs::path(folder) / (deck.name + ".err")).string();
    write_file((fs::path(folder) / deck_file).string(), deck.text);
    write_file((fs::path(folder) / ".spiceinit").string(), spiceinit_text());

    Process process = run_in_folder({"ngspice", "-b", deck_file}, folder, output_path, error_path);
    std::string where = "deck " + deck.name + " (in " + folder + ")";
    if (WIFSIGNALED(process.status))
        throw Error(where + ": ngspice was killed by signal " + std::to_string(WTERMSIG(process.status)));
    if (WEXITSTATUS(process.status) == 127)
        throw Error(where + ": ngspice could not be started; is it installed and on PATH?");
    if (WEXITSTATUS(process.status) != 0)
        throw Error(where + ": ngspice exited with status " + std::to_string(WEXITSTATUS(process.status)));

    RunResult result;
    result.values = parse_results(read_file_text(output_path) + read_file_text(error_path), deck);
    result.cpu_seconds = process.cpu_seconds;
    return result;
}

RunResult run_session(const Deck& deck, Cache& cache, const std::string& folder)
{
    std::string key = cache.key(deck.text, folder);
    if (std::optional<RunResult> cached = cache.load(key)) {
        for (const std::string& name : deck.expected) {
            if (!cached->values.count(name))
                throw Error(cache.entry_path(key) + ": cache entry for deck " + deck.name + " lacks " + name);
        }
        return *cached;
    }

    RunResult result = run_ngspice(deck, folder);
    cache.store(key, deck.name, result);
    return result;
}

std::string session_lines(const std::vector<RunResult>& results)
{
    std::size_t hits = 0;
    double run_now = 0.0;
    double in_all = 0.0;
    for (const RunResult& result : results) {
        hits += result.cached ? 1 : 0;
        run_now += result.cached ? 0.0 : result.cpu_seconds;
        in_all += result.cpu_seconds;
    }
    char line[200];
    std::snprintf(line, sizeof line,
                  "ngspice sessions: %zu, %zu of them from the cache\n"
                  "ngspice CPU seconds: %.1f in this run, %.1f with each cached session at the cost of the run "
                  "that made it\n",
                  results.size(), hits, run_now, in_all);
    return line;
}

}  // namespace arrivalcalc::bench
