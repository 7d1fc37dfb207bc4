// Shared helpers
#include "util.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <fcntl.h>
#include <fstream>
#include <poll.h>
#include <regex>
#include <set>
#include <sstream>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

namespace etch {

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path.string());
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

namespace {

const std::string& host_name() {
    static const std::string name = [] {
        char buffer[256] = {};
        if (gethostname(buffer, sizeof buffer - 1) != 0 || !buffer[0]) return std::string("unknown");
        std::string text = buffer;
        std::replace(text.begin(), text.end(), '/', '_');
        return text;
    }();
    return name;
}

}  // namespace

void write_atomic(const fs::path& path, const std::string& text) {
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    fs::path temp = path;
    temp += ".tmp." + host_name() + "." + std::to_string(getpid());
    try {
        {
            std::ofstream out(temp, std::ios::binary);
            if (!out) throw Error("cannot write " + temp.string());
            out << text;
            out.flush();
            if (!out) throw Error("write failed for " + temp.string());
        }
        fs::rename(temp, path);
    } catch (...) {
        std::error_code ignored;
        fs::remove(temp, ignored);
        throw;
    }
}

long temporary_owner(const std::string& name) {
    size_t dot = name.rfind('.');
    if (dot == std::string::npos || dot + 1 == name.size() || name.size() - dot - 1 > 9) return 0;
    std::string digits = name.substr(dot + 1);
    if (digits.find_first_not_of("0123456789") != std::string::npos) return 0;
    std::string head = name.substr(0, dot);

    // Accept this host's names, and NAME.tmp.PID as written before the host was part of the name
    auto ends_with = [&head](const std::string& tail) {
        return head.size() > tail.size() && head.compare(head.size() - tail.size(), tail.size(), tail) == 0;
    };
    if (!ends_with(".tmp." + host_name()) && !ends_with(".tmp")) return 0;
    return std::stol(digits);
}

std::vector<fs::path> remove_stale_temporaries(const fs::path& folder, const std::vector<std::string>& skipped) {
    std::vector<fs::path> removed;
    std::error_code error;
    if (!fs::is_directory(folder, error)) return removed;
    fs::recursive_directory_iterator it(folder, fs::directory_options::skip_permission_denied, error), end;
    if (error) throw Error("cannot list " + folder.string() + ": " + error.message());
    for (; it != end; it.increment(error)) {
        // Stop quietly where another run removed a folder under the iterator
        if (error == std::errc::no_such_file_or_directory) break;
        if (error) throw Error("cannot list " + folder.string() + ": " + error.message());
        std::string name = it->path().filename().string();
        std::error_code gone;
        if (it->is_directory(gone)) {
            if (it.depth() == 0 && std::find(skipped.begin(), skipped.end(), name) != skipped.end()) it.disable_recursion_pending();
            continue;
        }
        long owner = temporary_owner(name);
        if (owner <= 0 || !it->is_regular_file(gone)) continue;

        // Keep the file of a live process; EPERM also means that the process lives
        if (kill(pid_t(owner), 0) == 0 || errno != ESRCH) continue;
        if (fs::remove(it->path(), gone)) removed.push_back(it->path());
    }
    return removed;
}

json read_json(const fs::path& path) {
    std::string text = read_text(path);
    try {
        return json::parse(text);
    } catch (const json::exception& failure) {
        throw Error(path.string() + ": not valid JSON (" + failure.what() + ")");
    }
}

void write_json(const fs::path& path, const json& value) { write_atomic(path, value.dump(1) + "\n"); }

std::string sha256_hex(const std::string& bytes) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_Digest(bytes.data(), bytes.size(), digest, &length, EVP_sha256(), nullptr);
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int i = 0; i < length; ++i) {
        out += hex[digest[i] >> 4];
        out += hex[digest[i] & 15];
    }
    return out;
}

std::string listing(const std::vector<std::string>& names) {
    std::string out;
    for (size_t i = 0; i < names.size(); ++i) out += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
    return out.empty() ? "none" : out;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

double parse_number(const std::string& text, const std::string& what) {
    std::string token = trim(text);
    if (token.empty()) throw Error(what + ": empty number");
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (end != token.c_str() + token.size()) throw Error(what + ": '" + token + "' is not a number");
    if (!std::isfinite(value)) throw Error(what + ": '" + token + "' is not finite");
    return value;
}

double parse_spice_number(const std::string& text, const std::string& what) {
    std::string token = lower(trim(text));
    static const std::regex pattern(R"(^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$)");
    std::smatch match;
    if (!std::regex_match(token, match, pattern)) throw Error(what + ": '" + text + "' is not a SPICE number");
    double value = parse_number(match[1].str(), what);
    static const std::map<std::string, double> scale = {{"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                        {"m", 1e-3},  {"k", 1e3},    {"meg", 1e6}, {"g", 1e9},
                                                        {"t", 1e12}};
    if (match[2].matched) value *= scale.at(match[2].str());
    return value;
}

std::string format_g(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    size_t at = 0;
    while (true) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) break;
        size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error("deck template: unclosed {{ placeholder");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end()) throw Error("deck template: no value for {{" + name + "}}");
        out += text.substr(at, open - at) + found->second;
        at = close + 2;
    }
    return out + text.substr(at);
}

// Stop signals

namespace {

volatile std::sig_atomic_t noted_signal = 0;

void note_stop(int number) {
    if (!noted_signal) noted_signal = number;
}

void note_child(int) {}

// Grace after SIGTERM before SIGKILL: 250 polls of 20 ms
constexpr int stop_polls = 250;
constexpr long poll_nanoseconds = 20000000;

}  // namespace

const std::vector<int>& stop_signals() {
    static const std::vector<int> numbers = {SIGINT, SIGTERM, SIGHUP, SIGQUIT};
    return numbers;
}

std::string signal_name(int number) {
    switch (number) {
        case SIGINT: return "SIGINT";
        case SIGTERM: return "SIGTERM";
        case SIGHUP: return "SIGHUP";
        case SIGQUIT: return "SIGQUIT";
        case SIGKILL: return "SIGKILL";
        default: return "signal " + std::to_string(number);
    }
}

void catch_stop_signals() {
    struct sigaction action {};
    sigemptyset(&action.sa_mask);
    action.sa_handler = note_stop;
    action.sa_flags = SA_RESTART;
    for (int number : stop_signals())
        if (sigaction(number, &action, nullptr) != 0) throw Error("cannot catch " + signal_name(number));
}

int stop_signal() { return noted_signal; }

SignalScope::SignalScope() : numbers_(stop_signals()) {
    numbers_.push_back(SIGCHLD);
    previous_actions_.resize(numbers_.size());
    sigemptyset(&stops_);
    for (int number : stop_signals()) sigaddset(&stops_, number);
    sigset_t blocked = stops_;
    sigaddset(&blocked, SIGCHLD);
    if (sigprocmask(SIG_BLOCK, &blocked, &previous_mask_) != 0) throw Error("cannot block the stop signals and SIGCHLD");

    struct sigaction action {};
    sigemptyset(&action.sa_mask);
    action.sa_flags = SA_RESTART;
    for (size_t i = 0; i < numbers_.size(); ++i) {
        action.sa_handler = numbers_[i] == SIGCHLD ? note_child : note_stop;
        if (numbers_[i] == SIGCHLD) action.sa_flags |= SA_NOCLDSTOP;
        sigaction(numbers_[i], &action, &previous_actions_[i]);
    }

    waiting_ = previous_mask_;
    for (int number : numbers_) sigdelset(&waiting_, number);
}

// After a stop signal, unblock first so that a second one only sets the flag again. Otherwise restore the actions
// first, so that a signal which came after the last checkpoint takes its usual action.
SignalScope::~SignalScope() {
    if (noted_signal) {
        sigprocmask(SIG_SETMASK, &previous_mask_, nullptr);
        restore_actions();
    } else {
        restore_actions();
        sigprocmask(SIG_SETMASK, &previous_mask_, nullptr);
    }
}

void SignalScope::checkpoint() const {
    sigprocmask(SIG_UNBLOCK, &stops_, nullptr);
    sigprocmask(SIG_BLOCK, &stops_, nullptr);
}

void SignalScope::sleep() const { sigsuspend(&waiting_); }

void SignalScope::restore_in_child() const {
    restore_actions();
    sigprocmask(SIG_SETMASK, &previous_mask_, nullptr);
}

void SignalScope::restore_actions() const {
    for (size_t i = 0; i < numbers_.size(); ++i) sigaction(numbers_[i], &previous_actions_[i], nullptr);
}

// Guarded commands

namespace {

void end_own_group(int) { kill(0, SIGKILL); }
void keep_waiting(int) {}

// Run the command as a child and exit as it did. The guard outlives SIGTERM so that it still covers the group while
// the group is being ended, and its parent-death signal (SIGUSR1) kills the whole group, because the kernel sends that
// signal to a direct child only and the command's own children would otherwise be left running.
[[noreturn]] void guard(pid_t parent, const std::string& command) {
    const int passed[] = {SIGINT, SIGTERM, SIGHUP, SIGQUIT, SIGUSR1, SIGCHLD};
    constexpr int count = sizeof passed / sizeof passed[0];
    struct sigaction kept[count];
    sigset_t kept_mask;
    sigprocmask(SIG_SETMASK, nullptr, &kept_mask);

    // Set the guard's own actions
    struct sigaction action {};
    sigemptyset(&action.sa_mask);
    for (int i = 0; i < count; ++i) {
        action.sa_handler = passed[i] == SIGUSR1 ? end_own_group : passed[i] == SIGCHLD ? SIG_DFL : keep_waiting;
        sigaction(passed[i], &action, &kept[i]);
    }
    sigset_t none;
    sigemptyset(&none);
    sigprocmask(SIG_SETMASK, &none, nullptr);

    // Check the parent after the death signal is set, because it may have died before
    if (prctl(PR_SET_PDEATHSIG, SIGUSR1) != 0 || getppid() != parent) _exit(127);

    pid_t self = getpid();
    pid_t child = fork();
    if (child < 0) _exit(127);
    if (child == 0) {
        for (int i = 0; i < count; ++i) sigaction(passed[i], &kept[i], nullptr);
        sigprocmask(SIG_SETMASK, &kept_mask, nullptr);
        if (prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || getppid() != self) _exit(127);
        execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }

    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR) _exit(127);
    if (WIFEXITED(status)) _exit(WEXITSTATUS(status));

    // End by the command's signal, without a core file of the guard
    int number = WTERMSIG(status);
    struct rlimit no_core = {0, 0};
    setrlimit(RLIMIT_CORE, &no_core);
    signal(number, SIG_DFL);
    kill(self, number);
    _exit(128 + number);
}

}  // namespace

pid_t start_command(const std::string& command, const std::function<void()>& prepare) {
    pid_t parent = getpid();
    pid_t pid = fork();
    if (pid < 0) throw Error(std::string("fork failed: ") + std::strerror(errno));
    if (pid == 0) {
        // Lead a process group of its own, so that ending the command reaches every process it starts
        setpgid(0, 0);
        try {
            prepare();
        } catch (...) {
            _exit(127);
        }
        guard(parent, command);
    }

    // Set the group from this side as well, so that a signal sent before the child runs still finds it
    setpgid(pid, pid);
    return pid;
}

namespace {

// Whether a process group has a member that is not a zombie. kill(-group, 0) also counts zombies, which stay in the
// group until whoever adopted them reaps them.
bool group_lives(pid_t group) {
    if (kill(-group, 0) != 0 && errno == ESRCH) return false;
    std::error_code error;
    for (fs::directory_iterator it("/proc", error), end; !error && it != end; it.increment(error)) {
        std::string number = it->path().filename().string();
        if (number.find_first_not_of("0123456789") != std::string::npos) continue;
        std::ifstream in(it->path() / "stat");
        std::string line;
        if (!std::getline(in, line)) continue;
        size_t close = line.rfind(')');
        if (close == std::string::npos) continue;
        std::istringstream rest(line.substr(close + 1));
        char state = '?';
        long parent = 0, member = 0;
        if (rest >> state >> parent >> member && member == group && state != 'Z' && state != 'X') return true;
    }
    // Count the group as alive when /proc can't be read
    return bool(error);
}

}  // namespace

int reap(pid_t pid, int& status, int flags) {
    for (;;) {
        pid_t done = waitpid(pid, &status, flags);
        if (done == pid) return 1;
        if (done == 0) return 0;
        if (errno != EINTR) return -1;
    }
}

// A group can outlive its leader when the command's own children ignore SIGTERM, so SIGKILL goes to every group that
// still has a member after the grace polls.
void end_groups(const std::vector<pid_t>& leaders) {
    std::set<pid_t> running(leaders.begin(), leaders.end()), groups = running;
    for (pid_t group : groups) kill(-group, SIGTERM);

    // Poll for empty groups
    for (int poll = 0; poll < stop_polls && !groups.empty(); ++poll) {
        for (auto it = running.begin(); it != running.end();) {
            int status = 0;
            it = reap(*it, status, WNOHANG) != 0 ? running.erase(it) : std::next(it);
        }
        for (auto it = groups.begin(); it != groups.end();)
            it = group_lives(*it) ? std::next(it) : groups.erase(it);
        if (groups.empty()) break;
        struct timespec pause = {0, poll_nanoseconds};
        nanosleep(&pause, nullptr);
    }

    // Kill what is left
    for (pid_t group : groups) kill(-group, SIGKILL);
    for (pid_t pid : running) {
        int status = 0;
        reap(pid, status, 0);
    }
}

CommandResult run_command(const std::string& command) {
    std::string shown = command.size() > 80 ? command.substr(0, 77) + "..." : command;
    if (int number = stop_signal())
        throw Interrupted("interrupted by " + signal_name(number) + " before running " + shown, number);

    int ends[2];
    if (pipe2(ends, O_CLOEXEC) != 0) throw Error("cannot run " + shown + ": " + std::strerror(errno));
    SignalScope signals;
    pid_t pid = 0;
    try {
        pid = start_command(command, [&] {
            signals.restore_in_child();
            dup2(ends[1], 1);
            dup2(ends[1], 2);
            for (int end : ends)
                if (end > 2) close(end);
            int null = open("/dev/null", O_RDONLY);
            if (null >= 0) dup2(null, 0);
        });
    } catch (...) {
        close(ends[0]);
        close(ends[1]);
        throw;
    }
    close(ends[1]);

    // Read the output, then wait for the exit, until a stop signal comes
    CommandResult result;
    int status = 0;
    bool reading = true;
    std::string failure;
    char buffer[4096];
    while (!noted_signal) {
        if (reading) {
            struct pollfd watch = {ends[0], POLLIN, 0};
            if (ppoll(&watch, 1, nullptr, &signals.waiting()) < 0) {
                if (errno == EINTR) continue;
                failure = std::string("poll failed: ") + std::strerror(errno);
                break;
            }
            ssize_t count = read(ends[0], buffer, sizeof buffer);
            if (count > 0) result.output.append(buffer, size_t(count));
            else if (count == 0) reading = false;
            else if (errno != EINTR && errno != EAGAIN) {
                failure = std::string("read failed: ") + std::strerror(errno);
                break;
            }
            continue;
        }
        int state = reap(pid, status, WNOHANG);
        if (state > 0) break;
        if (state < 0) {
            failure = std::string("waitpid failed: ") + std::strerror(errno);
            break;
        }
        ppoll(nullptr, 0, nullptr, &signals.waiting());
    }
    close(ends[0]);

    if (noted_signal || !failure.empty()) {
        end_groups({pid});
        if (noted_signal)
            throw Interrupted("interrupted by " + signal_name(noted_signal) + " while running " + shown +
                                  ", whose processes were ended",
                              noted_signal);
        throw Error("cannot run " + shown + ": " + failure);
    }
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string source_commit() {
    std::string commit = trim(run_command("git rev-parse --short HEAD 2>/dev/null").output);
    if (commit.empty()) return "unknown (not a git checkout)";
    if (!trim(run_command("git status --porcelain --untracked-files=no 2>/dev/null").output).empty())
        commit += " with uncommitted changes";
    return commit;
}

}  // namespace etch
