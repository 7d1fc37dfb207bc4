// Runs that end badly
#include "pool.hpp"
#include "helpers.hpp"

#include <algorithm>
#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <ctime>
#include <fcntl.h>
#include <fstream>
#include <sys/prctl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

namespace etch {
namespace {

// Live processes whose working folder lies in folder; every job of a pool works in its run folder
std::vector<Process> working_in(const fs::path& folder) {
    std::vector<Process> found;
    std::error_code missing;
    std::string root = fs::canonical(folder, missing).string();
    if (missing) return found;
    for (const auto& process : processes()) {
        if (process.state == 'Z') continue;
        std::error_code gone;
        std::string cwd = fs::read_symlink(fs::path("/proc") / std::to_string(process.pid) / "cwd", gone).string();
        if (gone || (cwd != root && !starts_with(cwd, root + "/"))) continue;
        found.push_back(process);
    }
    return found;
}

size_t named(const std::vector<Process>& found, const std::string& name) {
    return size_t(std::count_if(found.begin(), found.end(), [&name](const Process& process) { return process.name == name; }));
}

void pause_polls(int count = 1) {
    struct timespec pause = {0, 50000000L * count};
    nanosleep(&pause, nullptr);
}

std::string this_host() {
    char buffer[256] = {};
    gethostname(buffer, sizeof buffer - 1);
    return buffer;
}

std::string status_text(int status) {
    if (WIFEXITED(status)) return "status " + std::to_string(WEXITSTATUS(status));
    if (WIFSIGNALED(status)) return "signal " + std::to_string(WTERMSIG(status));
    return "state " + std::to_string(status);
}

class EndsTest : public ::testing::Test {
  protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "etch_ends_XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder_ = pattern;
        // Adopt whatever a killed child leaves behind, so that a stray process is seen and cleaned up here
        ASSERT_EQ(prctl(PR_SET_CHILD_SUBREAPER, 1), 0);
    }

    void TearDown() override {
        // End the children of a test that stopped early
        for (pid_t child : children_) {
            int status = 0;
            if (waitpid(child, &status, WNOHANG) == 0) {
                kill(child, SIGKILL);
                waitpid(child, &status, 0);
            }
        }
        for (const auto& process : working_in(folder_)) kill(process.pid, SIGKILL);
        pause_polls(2);
        reap_adopted();
        prctl(PR_SET_CHILD_SUBREAPER, 0);
        fs::remove_all(folder_);
    }

    void reap_adopted() {
        int status = 0;
        while (waitpid(-1, &status, WNOHANG) > 0) {
        }
    }

    PoolOptions options(int workers = 1, const std::string& command = "") const {
        return PoolOptions{folder_ / "cache", folder_ / "run", "decks/spiceinit", workers, command, true};
    }

    std::string divider(const std::string& upper) const {
        return fill_template(read_text(case_path("pool_divider.sp")),
                             {{"upper", upper}, {"load", case_path("pool_load.inc").string()}, {"report", "print vmid"}});
    }

    std::string slow(const std::string& upper) const {
        return fill_template(read_text(case_path("pool_slow.sp")), {{"upper", upper}});
    }

    std::string child_log() const { return fs::exists(folder_ / "child.log") ? read_text(folder_ / "child.log") : ""; }

    // Fork a child that sends its stderr to child.log and exits with what body returns
    pid_t fork_child(const std::function<int()>& body) {
        pid_t child = fork();
        if (child != 0) {
            children_.push_back(child);
            return child;
        }
        int log = open((folder_ / "child.log").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log >= 0) dup2(log, 2);
        int code = 1;
        try {
            code = body();
        } catch (const std::exception& failure) {
            std::cerr << "child failed: " << failure.what() << "\n";
        }
        std::cerr.flush();
        _exit(code);
    }

    // Run jobs through a pool in a child that exits as etch-sigma does, 128 + signal after an interrupt
    pid_t fork_pool(const PoolOptions& settings, const std::vector<Job>& jobs, bool caught) {
        return fork_child([=] {
            if (caught) catch_stop_signals();
            Pool pool(settings);
            try {
                pool.run(jobs, "test");
            } catch (const Interrupted& stop) {
                std::cerr << stop.what() << "\n";
                return 128 + stop.signal;
            }
            std::cerr << "the pool ended without an interrupt\n";
            return 0;
        });
    }

    // Wait until count processes of that name work in the folder, at most 1,200 polls of 50 ms
    bool wait_for(pid_t child, const std::string& name, size_t count, const fs::path& where) {
        for (int poll = 0; poll < 1200; ++poll) {
            int status = 0;
            if (waitpid(child, &status, WNOHANG) == child) {
                ADD_FAILURE() << "the child ended (" << status_text(status) << ") before " << count << " " << name << " ran:\n" << child_log();
                return false;
            }
            if (named(working_in(where), name) >= count) return true;
            pause_polls();
        }
        ADD_FAILURE() << count << " " << name << " were not seen in 60 s:\n" << child_log();
        kill(child, SIGKILL);
        return false;
    }

    // Wait for the child's exit, at most 600 polls of 50 ms
    int wait_exit(pid_t child) {
        int status = 0;
        for (int poll = 0; poll < 600; ++poll) {
            if (waitpid(child, &status, WNOHANG) == child) return status;
            pause_polls();
        }
        kill(child, SIGKILL);
        waitpid(child, &status, 0);
        ADD_FAILURE() << "the child did not exit within 30 s:\n" << child_log();
        return status;
    }

    // Processes still working in the folder after 40 polls of 50 ms (2 s)
    std::vector<Process> left_after_polls(const fs::path& where) {
        std::vector<Process> left;
        for (int poll = 0; poll < 40; ++poll) {
            reap_adopted();
            left = working_in(where);
            if (left.empty()) break;
            pause_polls();
        }
        for (const auto& process : left) kill(process.pid, SIGKILL);
        return left;
    }

    fs::path folder_;
    std::vector<pid_t> children_;
};

// Parent-death signal

TEST_F(EndsTest, KilledPoolLeavesNoNgspice) {
    std::cerr << "ends test: two slow decks on the local executor, then SIGKILL to the pool\n";
    pid_t child = fork_pool(options(2), {{"slow1", slow("1k"), {"vend"}}, {"slow2", slow("2k"), {"vend"}}}, false);
    ASSERT_TRUE(wait_for(child, "ngspice", 2, folder_ / "run"));
    ASSERT_EQ(kill(child, SIGKILL), 0);
    int status = wait_exit(child);
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == SIGKILL) << status_text(status);

    auto left = left_after_polls(folder_ / "run");
    std::cerr << "ends test: " << left.size() << " processes of the run left 2 s after SIGKILL\n";
    for (const auto& process : left) ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
}

// The template's shell starts sleep as a child of its own, so the death signal must reach past the shell
TEST_F(EndsTest, KilledPoolLeavesNoChildOfTheTemplate) {
    std::cerr << "ends test: a template whose shell starts sleep, then SIGKILL to the pool\n";
    pid_t child = fork_pool(options(1, "sh -c 'sleep 300'; true {deck}"), {{"sleeper", divider("3k"), {"vmid"}}}, false);
    ASSERT_TRUE(wait_for(child, "sleep", 1, folder_ / "run"));
    ASSERT_EQ(kill(child, SIGKILL), 0);
    wait_exit(child);

    auto left = left_after_polls(folder_ / "run");
    std::cerr << "ends test: " << left.size() << " processes of the run left 2 s after SIGKILL\n";
    for (const auto& process : left) ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
}

// Stop signals

TEST_F(EndsTest, SigtermDuringACommandEndsItsGroup) {
    std::cerr << "ends test: SIGTERM while run_command waits for a shell and its sleep\n";
    fs::create_directories(folder_ / "work");
    pid_t child = fork_child([this] {
        catch_stop_signals();
        if (chdir((folder_ / "work").c_str()) != 0) return 1;
        try {
            run_command("sh -c 'sleep 300'; echo finished");
            std::cerr << "the command ended without an interrupt\n";
            return 0;
        } catch (const Interrupted& stop) {
            std::cerr << stop.what() << "\n";

            // Check that a later command does not start
            try {
                run_command("touch started");
                std::cerr << "a command after the interrupt ran\n";
                return 0;
            } catch (const Interrupted& again) {
                std::cerr << again.what() << "\n";
            }
            return 128 + stop.signal;
        }
    });
    ASSERT_TRUE(wait_for(child, "sleep", 1, folder_ / "work"));
    ASSERT_EQ(kill(child, SIGTERM), 0);
    int status = wait_exit(child);

    std::string log = child_log();
    std::cerr << "ends test: the child exited with " << status_text(status) << "\n";
    ASSERT_TRUE(WIFEXITED(status)) << log;
    EXPECT_EQ(WEXITSTATUS(status), 128 + SIGTERM) << log;
    EXPECT_TRUE(mentions(log, "interrupted by SIGTERM while running sh -c 'sleep 300'; echo finished, whose processes were ended")) << log;
    EXPECT_TRUE(mentions(log, "interrupted by SIGTERM before running touch started")) << log;
    EXPECT_FALSE(fs::exists(folder_ / "work/started"));
    for (const auto& process : left_after_polls(folder_ / "work")) ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
}

TEST_F(EndsTest, CommandOutputAndStatusAreKept) {
    auto result = run_command("echo out; echo err >&2; exit 7");
    EXPECT_EQ(result.status, 7);
    EXPECT_EQ(result.output, "out\nerr\n");
    EXPECT_EQ(run_command("kill -9 $$").status, -1);
    EXPECT_EQ(run_command("true").output, "");
}

// The pool takes SIGHUP and SIGQUIT as it takes SIGINT, with etch-sigma's handler and without one
TEST_F(EndsTest, PoolEndsOnSighupAndSigquit) {
    for (int number : {SIGHUP, SIGQUIT}) {
        for (bool caught : {true, false}) {
            std::cerr << "ends test: " << signal_name(number) << " to a pool " << (caught ? "with" : "without")
                      << " etch-sigma's handler\n";
            fs::remove_all(folder_ / "run");
            pid_t child = fork_pool(options(1, "sh -c 'sleep 300'; true {deck}"), {{"sleeper", divider("3k"), {"vmid"}}}, caught);
            ASSERT_TRUE(wait_for(child, "sleep", 1, folder_ / "run"));
            ASSERT_EQ(kill(child, number), 0);
            int status = wait_exit(child);

            std::string log = child_log();
            ASSERT_TRUE(WIFEXITED(status)) << status_text(status) << "\n" << log;
            EXPECT_EQ(WEXITSTATUS(status), 128 + number) << log;
            EXPECT_TRUE(mentions(log, "test: interrupted by " + signal_name(number) + ": 1 running ngspice ended, 0 results kept")) << log;
            for (const auto& process : left_after_polls(folder_ / "run"))
                ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
        }
    }
}

// Stale temporary files

TEST(Temporaries, OwnerIsReadFromTheName) {
    std::string host = this_host();
    EXPECT_EQ(temporary_owner("ab.json.tmp." + host + ".4242"), 4242);
    EXPECT_EQ(temporary_owner("ab.json.tmp.4242"), 4242);
    EXPECT_EQ(temporary_owner("ab.json.tmp.nokit-host.4242"), 0);
    EXPECT_EQ(temporary_owner("ab.json.tmp." + host + ".42a"), 0);
    EXPECT_EQ(temporary_owner("ab.json.tmp." + host + "."), 0);
    EXPECT_EQ(temporary_owner("ab.json.tmp.1234567890"), 0);
    EXPECT_EQ(temporary_owner("ab.json"), 0);
    EXPECT_EQ(temporary_owner("ab.4242"), 0);
    EXPECT_EQ(temporary_owner(".tmp.4242"), 0);
}

TEST_F(EndsTest, WriteLeavesNoTemporary) {
    write_atomic(folder_ / "out/entry.json", "{}\n");
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder_ / "out")) names.push_back(entry.path().filename().string());
    EXPECT_EQ(names, std::vector<std::string>{"entry.json"});

    // Fail the rename onto a folder and check that the temporary goes too
    fs::create_directories(folder_ / "out/folder.json/inside");
    EXPECT_ANY_THROW(write_atomic(folder_ / "out/folder.json", "{}\n"));
    names.clear();
    for (const auto& entry : fs::directory_iterator(folder_ / "out")) names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    EXPECT_EQ(names, (std::vector<std::string>{"entry.json", "folder.json"}));
}

TEST_F(EndsTest, TemporariesOfEndedWritersAreRemoved) {
    std::string host = this_host();
    std::string live = std::to_string(getpid());
    // 99999999 lies above the kernel's largest pid (4194304), so no process has it
    const std::vector<std::string> stale = {"cache/ab/ab01.json.tmp." + host + ".99999999", "cache/ab/ab02.json.tmp.99999999",
                                            "run/worker0/deck.sp.tmp." + host + ".99999999", "inventory.json.tmp." + host + ".99999999"};
    const std::vector<std::string> kept = {"cache/ab/ab03.json.tmp." + host + "." + live, "cache/ab/ab04.json.tmp.nokit-host.99999999",
                                           "cache/ab/ab05.json", "run/worker0/deck.sp", "cmake/rules.tmp." + host + ".99999999"};
    for (const auto& name : stale) write_atomic(folder_ / name, "partial");
    for (const auto& name : kept) write_atomic(folder_ / name, "whole");

    std::cerr << "ends test: " << stale.size() << " stale and " << kept.size() << " other files in " << folder_.string() << "\n";
    auto removed = remove_stale_temporaries(folder_, {"cmake"});
    EXPECT_EQ(removed.size(), stale.size());
    for (const auto& name : stale) EXPECT_FALSE(fs::exists(folder_ / name)) << name;
    for (const auto& name : kept) EXPECT_TRUE(fs::exists(folder_ / name)) << name;
    EXPECT_TRUE(remove_stale_temporaries(folder_ / "missing").empty());
}

TEST_F(EndsTest, PoolRemovesTemporariesOfEndedWriters) {
    std::string host = this_host();
    fs::path dead_entry = folder_ / ("cache/cd/cd01.json.tmp." + host + ".99999999");
    fs::path dead_deck = folder_ / ("run/worker0/deck.sp.tmp." + host + ".99999999");
    fs::path live_entry = folder_ / ("cache/cd/cd02.json.tmp." + host + "." + std::to_string(getpid()));
    for (const auto& path : {dead_entry, dead_deck, live_entry}) write_atomic(path, "{\"job\": ");

    Pool pool(options());
    EXPECT_FALSE(fs::exists(dead_entry));
    EXPECT_FALSE(fs::exists(dead_deck));
    EXPECT_TRUE(fs::exists(live_entry));
}

// Damaged cache entries

class CacheEntryTest : public EndsTest {
  protected:
    // Run the divider once and return its entry
    fs::path first_entry(Pool& pool) {
        auto first = pool.run({job()}, "test");
        EXPECT_FALSE(first[0].cached);
        std::vector<fs::path> entries;
        for (const auto& entry : fs::recursive_directory_iterator(folder_ / "cache"))
            if (entry.path().extension() == ".json") entries.push_back(entry.path());
        if (entries.size() != 1) throw Error("expected one cache entry, found " + std::to_string(entries.size()));
        return entries.front();
    }

    Job job() const { return {"divider", divider("3k"), {"vmid"}}; }

    // Run again after damage and check that the job ran and its entry was named
    void expect_rerun(Pool& pool, const fs::path& entry, const std::string& reason) {
        ::testing::internal::CaptureStderr();
        std::vector<JobResult> again;
        try {
            again = pool.run({job()}, "test");
        } catch (...) {
            ::testing::internal::GetCapturedStderr();
            throw;
        }
        std::string said = ::testing::internal::GetCapturedStderr();
        std::cerr << "ends test: " << said;
        ASSERT_EQ(again.size(), 1u);
        EXPECT_FALSE(again[0].cached);
        EXPECT_NEAR(again[0].values.at("vmid"), 0.25, 1e-9);
        EXPECT_TRUE(mentions(said, "test: cache entry " + entry.string() + " of divider is truncated or garbled (" + reason + "), running it again"))
            << said;

        // Check that the entry is whole again and read from the cache
        json stored = read_json(entry);
        EXPECT_TRUE(stored.contains("sha256"));
        EXPECT_TRUE(pool.run({job()}, "test")[0].cached);
    }
};

TEST_F(CacheEntryTest, TruncatedEntryRunsAgain) {
    Pool pool(options());
    fs::path entry = first_entry(pool);
    std::string text = read_text(entry);
    for (size_t length : {text.size() / 2, size_t(0), text.size() - 2}) {
        std::cerr << "ends test: entry cut to " << length << " of " << text.size() << " bytes\n";
        std::ofstream(entry, std::ios::binary | std::ios::trunc) << text.substr(0, length);
        expect_rerun(pool, entry, "not whole JSON");
    }
}

TEST_F(CacheEntryTest, ChangedValueRunsAgain) {
    Pool pool(options());
    fs::path entry = first_entry(pool);
    json stored = read_json(entry);
    stored["values"]["vmid"] = 0.35;
    write_json(entry, stored);
    expect_rerun(pool, entry, "its values do not match its digest");
}

TEST_F(CacheEntryTest, GarbledFieldsRunAgain) {
    Pool pool(options());
    fs::path entry = first_entry(pool);
    json whole = read_json(entry);
    std::string key = whole["key"];

    const std::vector<std::pair<std::string, std::function<void(json&)>>> damages = {
        {"value vmid is not a finite number", [](json& stored) { stored["values"]["vmid"] = "0.25"; }},
        {"value vmid is not a finite number", [](json& stored) { stored["values"]["vmid"] = nullptr; }},
        {"it does not name its own key", [](json& stored) { stored["key"] = "0" + stored["key"].get<std::string>().substr(1); }},
        {"no values", [](json& stored) { stored.erase("values"); }},
        {"no job name", [](json& stored) { stored.erase("job"); }},
        {"not a JSON object", [](json& stored) { stored = json::array({1, 2}); }},
    };
    for (const auto& [reason, damage] : damages) {
        json stored = read_json(entry);
        ASSERT_EQ(stored["key"], key);
        damage(stored);
        write_json(entry, stored);
        std::cerr << "ends test: damaged entry " << stored.dump() << "\n";
        expect_rerun(pool, entry, reason);
    }
}

// An entry without a digest could hold a changed digit, so it runs again
TEST_F(CacheEntryTest, EntryWithoutDigestRunsAgain) {
    Pool pool(options());
    fs::path entry = first_entry(pool);
    json stored = read_json(entry);
    stored.erase("sha256");
    write_json(entry, stored);
    expect_rerun(pool, entry, "it has no digest");
}

TEST_F(CacheEntryTest, EntryThatCannotBeRemovedStopsTheRun) {
    Pool pool(options());
    fs::path entry = first_entry(pool);
    fs::remove(entry);
    fs::create_directories(entry / "inside");
    std::string message = failure([&] { pool.run({job()}, "test"); });
    EXPECT_TRUE(mentions(message, "test: cache entry " + entry.string() + " of divider is truncated or garbled")) << message;
    EXPECT_TRUE(mentions(message, "cannot be removed")) << message;
    EXPECT_TRUE(fs::is_directory(entry / "inside"));
}

// etch-sigma in a project folder of its own

class EtchSigmaTest : public EndsTest {
  protected:
    void SetUp() override {
        EndsTest::SetUp();
        binary_ = fs::read_symlink("/proc/self/exe").parent_path() / "etch-sigma";
        ASSERT_TRUE(fs::exists(binary_)) << binary_.string() << " is missing; build etch-sigma beside the unit tests";
        ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so etch-sigma cannot write its model cards";

        // Link the configuration, and put a stand-in for signoff first on the path
        for (const char* name : {"config", "signoff", "decks"}) fs::create_directory_symlink(fs::path(ETCH_SOURCE_DIR) / name, folder_ / name);
        fs::create_directories(folder_ / "bin");
    }

    void stand_in(const std::string& script) {
        fs::copy_file(case_path(script), folder_ / "bin/signoff");
        fs::permissions(folder_ / "bin/signoff", fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec);
    }

    pid_t start(const std::string& stage) {
        std::cerr << "ends test: etch-sigma " << stage << " in " << folder_.string() << "\n";
        std::string path = (folder_ / "bin").string() + ":" + std::getenv("PATH");
        std::string scope = case_path("ends_scope.toml").string();
        pid_t child = fork();
        if (child == 0) {
            if (chdir(folder_.c_str()) != 0) _exit(126);
            int log = open("etch.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            if (log < 0) _exit(126);
            dup2(log, 1);
            dup2(log, 2);
            setenv("PATH", path.c_str(), 1);
            execl(binary_.c_str(), "etch-sigma", stage.c_str(), "--scope", scope.c_str(), "-j", "1", static_cast<char*>(nullptr));
            _exit(127);
        }
        children_.push_back(child);
        return child;
    }

    std::string log() const { return fs::exists(folder_ / "etch.log") ? read_text(folder_ / "etch.log") : ""; }

    fs::path binary_;
};

TEST_F(EtchSigmaTest, StopSignalDuringExtractionEndsIt) {
    stand_in("ends_signoff_sleeps.sh");
    for (int number : {SIGHUP, SIGQUIT}) {
        pid_t child = start("run");
        ASSERT_TRUE(wait_for(child, "sleep", 1, folder_));
        std::cerr << "ends test: sending " << signal_name(number) << " during the stand-in's sleep\n";
        ASSERT_EQ(kill(child, number), 0);
        int status = wait_exit(child);

        std::string text = log();
        std::cerr << "ends test: etch-sigma exited with " << status_text(status) << "\n";
        ASSERT_TRUE(WIFEXITED(status)) << status_text(status) << "\n" << text;
        EXPECT_EQ(WEXITSTATUS(status), 128 + number) << text;
        EXPECT_TRUE(mentions(text, "etch-sigma: interrupted by " + signal_name(number) + " while running signoff extract ")) << text;
        EXPECT_TRUE(mentions(text, "== summary of ")) << text;
        EXPECT_TRUE(mentions(text, "== stopped in stage netlists: interrupted by " + signal_name(number))) << text;
        for (const auto& process : left_after_polls(folder_)) ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
    }
}

TEST_F(EtchSigmaTest, KilledEtchSigmaLeavesNoExtraction) {
    stand_in("ends_signoff_sleeps.sh");
    pid_t child = start("run");
    ASSERT_TRUE(wait_for(child, "sleep", 1, folder_));
    ASSERT_EQ(kill(child, SIGKILL), 0);
    wait_exit(child);
    for (const auto& process : left_after_polls(folder_)) ADD_FAILURE() << "still running: " << process.name << " " << process.pid;
}

TEST_F(EtchSigmaTest, FailedRunPrintsTheSummary) {
    stand_in("ends_signoff_fails.sh");
    int status = wait_exit(start("run"));
    std::string text = log();
    ASSERT_TRUE(WIFEXITED(status)) << status_text(status) << "\n" << text;
    EXPECT_EQ(WEXITSTATUS(status), 1) << text;
    EXPECT_TRUE(mentions(text, "etch-sigma: signoff extract failed:\nends_signoff_fails: no extraction in this test")) << text;
    EXPECT_TRUE(mentions(text, "== summary of " + case_path("ends_scope.toml").string() + "\nlibraries written: none\n")) << text;
    EXPECT_TRUE(mentions(text, "reports written: none\n== stopped in stage netlists: signoff extract failed:\n")) << text;
    EXPECT_FALSE(mentions(text, "== placement")) << text;
}

TEST_F(EtchSigmaTest, FailedLibertyStagePrintsTheSummary) {
    int status = wait_exit(start("liberty"));
    std::string text = log();
    ASSERT_TRUE(WIFEXITED(status)) << status_text(status) << "\n" << text;
    EXPECT_EQ(WEXITSTATUS(status), 1) << text;
    EXPECT_TRUE(mentions(text, "== summary of ")) << text;
    EXPECT_TRUE(mentions(text, "== stopped in stage liberty: cannot read build/netlists/lpflow_isobufsrc_1.spice\n")) << text;
}

TEST_F(EtchSigmaTest, RunRemovesTemporariesOfEndedWriters) {
    stand_in("ends_signoff_fails.sh");
    std::string host = this_host();
    fs::path dead = folder_ / ("build/cells/lpflow_isobufsrc_1/arcs.json.tmp." + host + ".99999999");
    fs::path tool = folder_ / ("build/cmake/CMakeCache.txt.tmp." + host + ".99999999");
    write_atomic(dead, "{");
    write_atomic(tool, "x");
    wait_exit(start("run"));
    std::string text = log();
    EXPECT_FALSE(fs::exists(dead)) << text;
    EXPECT_TRUE(fs::exists(tool)) << text;
    EXPECT_TRUE(mentions(text, "etch-sigma: removed build/cells/lpflow_isobufsrc_1/arcs.json.tmp." + host + ".99999999, left by a process that has ended"))
        << text;
}

}  // namespace
}  // namespace etch
