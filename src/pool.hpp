// Job pool and result cache
#pragma once

#include "util.hpp"

namespace etch {

// One generated deck and the measures it must print as "name = value"
struct Job {
    std::string name;
    std::string deck;
    std::vector<std::string> measures;
};

struct JobResult {
    std::map<std::string, double> values;
    bool cached = false;
};

struct PoolOptions {
    fs::path cache_dir = "build/cache";
    fs::path run_dir = "build/run";
    fs::path spiceinit = "decks/spiceinit";
    int workers = 1;
    // Empty for the local executor, else a command such as "srun -n1 -c1 ngspice -b {deck}"
    std::string command;
    bool quiet = false;
};

// Files a deck reads through .include and .lib, followed recursively
std::vector<fs::path> deck_includes(const std::string& deck, const fs::path& base);
std::string ngspice_version_line();
std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& version_line);

// Error lines of an ngspice log that void a job
std::vector<std::string> log_errors(const std::string& log);
// Values printed as "name = number"; a listed name that is missing or not finite throws
std::map<std::string, double> parse_measures(const std::string& log, const std::vector<std::string>& names);

class Pool {
  public:
    // Removes the temporary files of ended processes from the cache and run folders
    explicit Pool(PoolOptions options);
    // Runs every job not in the cache. Failed jobs are reported together after the rest have finished. A truncated or
    // garbled cache entry is named on stderr, removed and run again.
    // A stop signal (see stop_signals) ends the running jobs' process groups, keeps what finished and throws
    // Interrupted. Every later run in the same process then throws Interrupted before it starts a job.
    std::vector<JobResult> run(const std::vector<Job>& jobs, const std::string& stage);

  private:
    PoolOptions options_;
    std::string spiceinit_;
    std::string version_;
};

}  // namespace etch
