// Shared helpers
#pragma once

#include <csignal>
#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/types.h>

#include <nlohmann/json.hpp>

namespace etch {

namespace fs = std::filesystem;
using json = nlohmann::json;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A run stopped by a stop signal once what it had started was ended. etch-sigma exits with 128 + signal.
struct Interrupted : Error {
    Interrupted(const std::string& message, int number) : Error(message), signal(number) {}
    int signal;
};

std::string read_text(const fs::path& path);
// Writes NAME.tmp.HOST.PID and renames it to NAME
void write_atomic(const fs::path& path, const std::string& text);
json read_json(const fs::path& path);
void write_json(const fs::path& path, const json& value);

std::string sha256_hex(const std::string& bytes);
std::string lower(std::string text);
// Names as "a, b and c", or "none"
std::string listing(const std::vector<std::string>& names);
std::string trim(const std::string& text);
std::vector<std::string> split_words(const std::string& line);
bool starts_with(const std::string& text, const std::string& prefix);

// Whole-token number parse; throws on trailing text, empty input or a non-finite value
double parse_number(const std::string& text, const std::string& what);
// SPICE number with scale suffix (f p n u m k meg g t), as in w=0.42 or 5f
double parse_spice_number(const std::string& text, const std::string& what);

std::string format_g(double value, int digits = 10);
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values);

// Command output (stdout and stderr) and exit status, -1 when a signal ended it. The command runs under /bin/sh in a
// process group of its own. A stop signal ends that group and throws Interrupted, and so does a call after one.
struct CommandResult {
    int status = -1;
    std::string output;
};
CommandResult run_command(const std::string& command);

// SIGINT, SIGTERM, SIGHUP and SIGQUIT
const std::vector<int>& stop_signals();
std::string signal_name(int number);
// From here on a stop signal is only noted, and run_command, the pool and the stage loop end the run
void catch_stop_signals();
// The first stop signal noted, or 0
int stop_signal();

// Stop signals and SIGCHLD for as long as children are waited on. All stay blocked except at a checkpoint or while the
// caller sleeps, so that no child starts once a stop signal is pending and no child's exit is missed before a sleep.
class SignalScope {
  public:
    SignalScope();
    ~SignalScope();
    SignalScope(const SignalScope&) = delete;
    SignalScope& operator=(const SignalScope&) = delete;

    // Let a pending stop signal reach its handler
    void checkpoint() const;
    // Sleep until a child ends or a stop signal comes
    void sleep() const;
    // Mask for ppoll and sigsuspend that lets the signals of the scope in
    const sigset_t& waiting() const { return waiting_; }
    // Give a forked child the dispositions and mask the process had before the scope
    void restore_in_child() const;

  private:
    void restore_actions() const;

    sigset_t stops_;
    sigset_t previous_mask_;
    sigset_t waiting_;
    std::vector<int> numbers_;
    std::vector<struct sigaction> previous_actions_;
};

// Start "sh -c COMMAND" under a guard process that leads a process group of its own. prepare runs in the guard
// before the command starts (working folder, redirections, environment). The guard passes on the command's exit
// status or signal, and kills its whole group when the calling process dies, even by SIGKILL.
pid_t start_command(const std::string& command, const std::function<void()>& prepare);
// SIGTERM to each group, up to 5 s for the groups to empty, then SIGKILL; the leaders are reaped
void end_groups(const std::vector<pid_t>& leaders);
// Reap one child across EINTR: 1 once it has ended, 0 while it runs, -1 on another error (in errno)
int reap(pid_t pid, int& status, int flags);

// Remove the temporary files of write_atomic under folder whose process has ended on this host, and return them.
// Top-level folders named in skipped are not entered.
std::vector<fs::path> remove_stale_temporaries(const fs::path& folder, const std::vector<std::string>& skipped = {});
// PID of the process that writes a temporary file of write_atomic on this host, or 0 for any other name
long temporary_owner(const std::string& name);

// Short commit of the working tree for reports, marked when tracked files differ from it
std::string source_commit();

}  // namespace etch
