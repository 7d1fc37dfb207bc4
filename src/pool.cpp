// Job pool and result cache
#include "pool.hpp"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstring>
#include <fcntl.h>
#include <iostream>
#include <regex>
#include <mutex>
#include <set>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace etch {

namespace {

// What one included file gives a cache key: its own includes and the digest of its text with the project's folder
// named by a placeholder. Each file is read and hashed once a run; a file rewritten since (another size, time or
// inode) is read again.
struct IncludedFile {
    std::uintmax_t size = 0;
    std::int64_t modified = 0;
    ino_t inode = 0;
    std::string digest;
    std::vector<std::string> names;  // include names in the order the file gives them
};

std::mutex included_lock;
std::map<std::string, IncludedFile> included_files;

std::string project_relative(std::string text) {
    std::string root = fs::current_path().string() + "/";
    for (size_t at = text.find(root); at != std::string::npos; at = text.find(root, at)) text.replace(at, root.size(), "$ROOT/");
    return text;
}

// Names that a deck or file includes through .include, .inc and .lib
std::vector<std::string> include_names(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (words.size() < 2) continue;
        std::string card = lower(words[0]);
        if (card != ".include" && card != ".inc" && card != ".lib") continue;
        // A two-word .lib line opens a section inside a library file
        if (card == ".lib" && words.size() < 3) continue;
        std::string name = words[1];
        if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'')) name = name.substr(1, name.size() - 2);
        names.push_back(name);
    }
    return names;
}

IncludedFile included_file(const fs::path& path) {
    struct stat status {};
    if (stat(path.c_str(), &status) != 0) throw Error("deck includes a missing file: " + path.string());
    std::int64_t modified = std::int64_t(status.st_mtim.tv_sec) * 1000000000 + status.st_mtim.tv_nsec;
    std::lock_guard<std::mutex> guard(included_lock);
    auto found = included_files.find(path.string());
    if (found != included_files.end() && found->second.size == std::uintmax_t(status.st_size) &&
        found->second.modified == modified && found->second.inode == status.st_ino)
        return found->second;
    IncludedFile file;
    file.size = std::uintmax_t(status.st_size);
    file.modified = modified;
    file.inode = status.st_ino;
    std::string text = read_text(path);
    file.digest = sha256_hex(project_relative(text));
    file.names = include_names(text);
    return included_files[path.string()] = file;
}

}  // namespace

std::vector<fs::path> deck_includes(const std::string& deck, const fs::path& base) {
    std::vector<fs::path> found;
    std::set<std::string> seen;
    std::vector<std::pair<std::vector<std::string>, fs::path>> pending = {{include_names(deck), base}};
    while (!pending.empty()) {
        auto [names, folder] = pending.back();
        pending.pop_back();
        std::vector<std::pair<std::vector<std::string>, fs::path>> children;
        for (const auto& name : names) {
            // ngspice reads the deck in a worker folder, so its own includes must be whole paths
            if (folder.empty() && !fs::path(name).is_absolute())
                throw Error("deck includes " + name + " by a relative path; decks must name whole paths");
            fs::path path = fs::path(name).is_absolute() ? fs::path(name) : folder / name;
            path = fs::weakly_canonical(path);
            if (!seen.insert(path.string()).second) continue;
            if (!fs::exists(path)) throw Error("deck includes a missing file: " + path.string());
            found.push_back(path);
            children.push_back({included_file(path).names, path.parent_path()});
        }
        for (auto it = children.rbegin(); it != children.rend(); ++it) pending.push_back(*it);
    }
    return found;
}

std::string ngspice_version_line() {
    auto result = run_command("ngspice -v");
    std::istringstream in(result.output);
    std::string line;
    while (std::getline(in, line))
        if (line.find("ngspice") != std::string::npos) return trim(line);
    throw Error("ngspice -v printed no line naming its version");
}

std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& version_line) {
    // Name the project's own folder by a placeholder, so that a copy of the project finds the same entries
    std::string bytes = "deck\n" + project_relative(deck) + "\nspiceinit\n" + spiceinit + "\nversion\n" + version_line + "\n";
    for (const auto& path : deck_includes(deck, fs::path()))
        bytes += "file " + project_relative(path.string()) + "\n" + included_file(path).digest + "\n";
    return sha256_hex(bytes);
}

std::vector<std::string> log_errors(const std::string& log) {
    static const std::regex pattern(
        R"((\berror\b|could not find a valid modelname|circuit not parsed|timestep too small|no convergence|)"
        R"(singular matrix|failed!|simulation\(s\) aborted|unable to open|not parsed|fatal))",
        std::regex::icase);
    std::vector<std::string> lines;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line))
        if (std::regex_search(line, pattern)) lines.push_back(trim(line));
    return lines;
}

std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& names) {
    static const std::regex pattern(R"(^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$)");
    std::map<std::string, std::string> printed;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        std::smatch match;
        if (std::regex_match(line, match, pattern)) printed[lower(match[1].str())] = match[2].str();
    }
    std::map<std::string, double> values;
    for (const auto& name : names) {
        auto found = printed.find(lower(name));
        if (found == printed.end()) throw Error("measure " + name + " was not printed");
        values[name] = parse_number(found->second, "measure " + name);
    }
    return values;
}

Pool::Pool(PoolOptions options) : options_(std::move(options)) {
    if (options_.workers < 1) throw Error("the pool needs at least one worker");

    // Remove what writers killed before their rename left
    for (const auto& folder : {options_.cache_dir, options_.run_dir})
        for (const auto& path : remove_stale_temporaries(folder))
            if (!options_.quiet) std::cerr << "removed " << path.string() << ", left by a process that has ended\n";

    spiceinit_ = read_text(options_.spiceinit);
    version_ = ngspice_version_line();
}

namespace {

std::string count(size_t number, const std::string& noun) {
    return std::to_string(number) + " " + noun + (number == 1 ? "" : "s");
}

struct Running {
    size_t job;
    int worker;
    std::string key;
    std::chrono::steady_clock::time_point start;
};

fs::path entry_path(const fs::path& cache_dir, const std::string& key) {
    return cache_dir / key.substr(0, 2) / (key + ".json");
}

// Digest of an entry's job, key and values, stored beside them as sha256
std::string entry_digest(const json& entry) {
    return sha256_hex(json{{"job", entry.at("job")}, {"key", entry.at("key")}, {"values", entry.at("values")}}.dump());
}

// Why a cache entry can't be trusted, or empty when it can. Entries written before the digest was added carry none and
// are read when the rest of them parses.
std::string entry_problem(const fs::path& path, const std::string& key, json& stored) {
    std::string text;
    try {
        text = read_text(path);
    } catch (const Error& failure) {
        return failure.what();
    }
    try {
        stored = json::parse(text);
    } catch (const json::exception&) {
        return "not whole JSON";
    }
    if (!stored.is_object()) return "not a JSON object";
    if (!stored.contains("job") || !stored["job"].is_string()) return "no job name";
    if (!stored.contains("key") || stored["key"] != key) return "it does not name its own key";
    if (!stored.contains("values") || !stored["values"].is_object()) return "no values";
    for (const auto& [name, value] : stored["values"].items())
        if (!value.is_number() || !std::isfinite(value.get<double>())) return "value " + name + " is not a finite number";
    if (!stored.contains("sha256")) return "it has no digest";
    if (stored["sha256"] != entry_digest(stored)) return "its values do not match its digest";
    return "";
}

pid_t start(const fs::path& folder, const std::string& command, const SignalScope& signals) {
    return start_command(command, [&] {
        signals.restore_in_child();
        if (chdir(folder.c_str()) != 0) _exit(127);
        int out = open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0) _exit(127);
        dup2(out, 1);
        dup2(out, 2);
        if (out > 2) close(out);
        int null = open("/dev/null", O_RDONLY);
        if (null >= 0) dup2(null, 0);
        setenv("SPICE_USERINIT_DIR", folder.c_str(), 1);
    });
}

// End the process groups of running jobs and reap their leaders
void end_jobs(std::map<pid_t, Running>& running) {
    std::vector<pid_t> leaders;
    for (const auto& item : running) leaders.push_back(item.first);
    end_groups(leaders);
    running.clear();
}

}  // namespace

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs, const std::string& stage) {
    std::vector<JobResult> results(jobs.size());
    std::vector<std::string> keys(jobs.size());
    std::vector<size_t> todo;
    size_t cached = 0;

    // Cache look-ups
    for (size_t i = 0; i < jobs.size(); ++i) {
        keys[i] = cache_key(jobs[i].deck, spiceinit_, version_);
        fs::path entry = entry_path(options_.cache_dir, keys[i]);
        std::error_code missing;
        if (fs::symlink_status(entry, missing).type() == fs::file_type::not_found) {
            todo.push_back(i);
            continue;
        }
        json stored;
        std::string problem = entry_problem(entry, keys[i], stored);
        if (!problem.empty()) {
            // Remove the entry and run its deck again
            std::string what = stage + ": cache entry " + entry.string() + " of " + jobs[i].name + " is truncated or garbled (" + problem + ")";
            std::error_code failed;
            fs::remove(entry, failed);
            if (failed) throw Error(what + " and cannot be removed (" + failed.message() + "), so its job cannot run again");
            std::cerr << what << ", running it again\n";
            todo.push_back(i);
            continue;
        }
        bool complete = true;
        for (const auto& name : jobs[i].measures) {
            if (!stored["values"].contains(name)) complete = false;
            else results[i].values[name] = stored["values"][name].get<double>();
        }
        if (complete) {
            results[i].cached = true;
            ++cached;
            continue;
        }
        results[i].values.clear();
        todo.push_back(i);
    }
    // Longest decks first, by their count of measures, so that the last to finish are short ones
    std::stable_sort(todo.begin(), todo.end(), [&jobs](size_t a, size_t b) { return jobs[a].measures.size() > jobs[b].measures.size(); });
    if (!options_.quiet)
        std::cerr << stage << ": " << jobs.size() << " jobs, " << cached << " from the cache, " << todo.size()
                  << " to run on " << options_.workers << " workers\n";

    // Worker run folders
    std::vector<fs::path> folders;
    for (int w = 0; w < options_.workers; ++w) {
        fs::path folder = fs::absolute(options_.run_dir / ("worker" + std::to_string(w)));
        fs::create_directories(folder);
        write_atomic(folder / ".spiceinit", spiceinit_);
        folders.push_back(folder);
    }

    std::string command = options_.command.empty() ? std::string("exec ngspice -b deck.sp") : options_.command;
    command = std::regex_replace(command, std::regex(R"(\{deck\})"), "deck.sp");
    SignalScope signals;
    std::map<pid_t, Running> running;
    std::vector<int> idle;
    for (int w = options_.workers - 1; w >= 0; --w) idle.push_back(w);
    std::vector<std::string> failures;
    size_t next = 0, finished = 0, kept = 0;

    try {
        for (;;) {
            signals.checkpoint();

            // Collect finished jobs, also after an interrupt, so that every job that has ended is kept
            for (auto it = running.begin(); it != running.end();) {
                int status = 0;
                int state = reap(it->first, status, WNOHANG);
                if (state < 0) {
                    std::string reason = std::strerror(errno);
                    throw Error("waitpid failed for " + jobs[it->second.job].name + ": " + reason);
                }
                if (state == 0) {
                    ++it;
                    continue;
                }
                Running done = it->second;
                it = running.erase(it);
                idle.push_back(done.worker);
                ++finished;

                const Job& job = jobs[done.job];
                std::string log = fs::exists(folders[done.worker] / "ngspice.log") ? read_text(folders[done.worker] / "ngspice.log") : "";
                std::string failure;
                if (!WIFEXITED(status)) {
                    failure = "ngspice was killed by signal " + std::to_string(WTERMSIG(status));
                } else if (WEXITSTATUS(status) != 0) {
                    failure = "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
                } else {
                    auto errors = log_errors(log);
                    if (!errors.empty()) {
                        failure = "the log holds an error line: " + errors.front();
                    } else {
                        try {
                            results[done.job].values = parse_measures(log, job.measures);
                        } catch (const Error& problem) {
                            failure = problem.what();
                        }
                    }
                }

                if (failure.empty()) {
                    json entry = {{"job", job.name}, {"key", done.key}, {"values", results[done.job].values}};
                    entry["sha256"] = entry_digest(entry);
                    write_json(entry_path(options_.cache_dir, done.key), entry);
                    ++kept;
                } else {
                    // Keep the failed deck and log for the report
                    fs::path kept_folder = options_.run_dir / "failed" / done.key.substr(0, 16);
                    fs::create_directories(kept_folder);
                    fs::copy_file(folders[done.worker] / "deck.sp", kept_folder / "deck.sp", fs::copy_options::overwrite_existing);
                    write_atomic(kept_folder / "ngspice.log", log);
                    failures.push_back(job.name + ": " + failure + " (deck and log in " + kept_folder.string() + ")");
                }
                if (!options_.quiet)
                    std::cerr << stage << ": " << finished << "/" << todo.size() << (failure.empty() ? " done " : " FAILED ")
                              << job.name << " ("
                              << format_g(std::chrono::duration<double>(std::chrono::steady_clock::now() - done.start).count(), 3)
                              << " s)\n";
            }
            if (stop_signal() || (next == todo.size() && running.empty())) break;

            // Start jobs on idle workers
            while (next < todo.size() && !idle.empty()) {
                signals.checkpoint();
                if (stop_signal()) break;
                int worker = idle.back();
                idle.pop_back();
                size_t job = todo[next++];
                write_atomic(folders[worker] / "deck.sp", jobs[job].deck);
                fs::remove(folders[worker] / "ngspice.log");
                pid_t pid = start(folders[worker], command, signals);
                running[pid] = {job, worker, keys[job], std::chrono::steady_clock::now()};
            }

            // Sleep until a job ends or an interrupt comes
            if (!stop_signal()) signals.sleep();
        }
    } catch (...) {
        end_jobs(running);
        throw;
    }

    if (int number = stop_signal()) {
        size_t ended = running.size();
        if (!options_.quiet)
            std::cerr << stage << ": " << signal_name(number) << " received, ending " << ended << " running ngspice\n";
        std::vector<int> stopped;
        for (const auto& item : running) stopped.push_back(item.second.worker);
        end_jobs(running);

        // Clear the folders of the ended jobs, so that no deck or log of theirs is left behind
        for (int worker : stopped) {
            std::error_code ignored;
            fs::remove(folders[worker] / "deck.sp", ignored);
            fs::remove(folders[worker] / "ngspice.log", ignored);
        }

        std::string message = stage + ": interrupted by " + signal_name(number) + ": " + std::to_string(ended) +
                              " running ngspice ended, " + count(kept, "result") + " kept in the cache, " +
                              count(todo.size() - next, "job") + " not started";
        if (!failures.empty()) message += ", " + std::to_string(failures.size()) + " failed";
        for (const auto& line : failures) message += "\n  " + line;
        throw Interrupted(message, number);
    }

    if (!failures.empty()) {
        std::string message = stage + ": " + std::to_string(failures.size()) + " of " + std::to_string(todo.size()) +
                              " jobs failed, and nothing of them was cached";
        for (const auto& line : failures) message += "\n  " + line;
        throw Error(message);
    }
    return results;
}

}  // namespace etch
