// Job pool and result cache
#include "pool.hpp"
#include "helpers.hpp"

#include <algorithm>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <ctime>
#include <fcntl.h>
#include <fstream>
#include <set>
#include <sstream>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

namespace etch {
namespace {

// Copy the tt section of the combined library as absolute cards, as the kit does
std::string tt_cards(const fs::path& library) {
    std::istringstream in(read_text(library));
    std::string line, cards;
    bool inside = false;
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (words.empty()) continue;
        if (!inside) {
            inside = words.size() == 2 && words[0] == ".lib" && words[1] == "tt";
            continue;
        }
        if (words[0] == ".endl") break;
        if (words[0] == ".include") {
            std::string name = words[1];
            if (name.front() == '"') name = name.substr(1, name.size() - 2);
            cards += ".include " + (library.parent_path() / name).string() + "\n";
        } else if (words[0][0] == '.') {
            cards += trim(line) + "\n";
        }
    }
    return cards;
}

class PoolTest : public ::testing::Test {
  protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "etch_pool_XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder_ = pattern;
    }

    void TearDown() override { fs::remove_all(folder_); }

    PoolOptions options(int workers = 1, const std::string& command = "") const {
        return PoolOptions{folder_ / "cache", folder_ / "run", "decks/spiceinit", workers, command, true};
    }

    std::string divider(const std::string& upper, const std::string& report = "print vmid") const {
        return fill_template(read_text(case_path("pool_divider.sp")),
                             {{"upper", upper}, {"load", case_path("pool_load.inc").string()}, {"report", report}});
    }

    int cache_entries() const {
        int count = 0;
        if (!fs::exists(folder_ / "cache")) return 0;
        for (const auto& entry : fs::recursive_directory_iterator(folder_ / "cache"))
            if (entry.path().extension() == ".json") ++count;
        return count;
    }

    // Read the log the pool kept for its one failed job
    std::string failed_log() const {
        std::vector<fs::path> kept;
        if (fs::exists(folder_ / "run/failed"))
            for (const auto& entry : fs::directory_iterator(folder_ / "run/failed")) kept.push_back(entry.path());
        if (kept.size() != 1) {
            ADD_FAILURE() << "expected one kept failure, found " << kept.size();
            return "";
        }
        return read_text(kept.front() / "ngspice.log");
    }

    // Run jobs that must fail and return the pool's message
    std::string run_failure(Pool& pool, const std::vector<Job>& jobs) {
        try {
            pool.run(jobs, "test");
        } catch (const Error& failure) {
            return failure.what();
        }
        ADD_FAILURE() << "Pool::run did not throw";
        return "";
    }

    fs::path folder_;
};

// Cache keys

TEST_F(PoolTest, DeckTextChangesTheKey) {
    std::string deck = divider("3k");
    std::string key = cache_key(deck, "set numdgt=10\n", "ngspice-45");
    EXPECT_EQ(key.size(), 64u);
    EXPECT_EQ(cache_key(deck, "set numdgt=10\n", "ngspice-45"), key);

    std::string changed = deck;
    changed[changed.find("3k")] = '4';
    EXPECT_NE(cache_key(changed, "set numdgt=10\n", "ngspice-45"), key);
}

TEST_F(PoolTest, IncludedFileBytesChangeTheKey) {
    fs::copy_file(case_path("pool_load.inc"), folder_ / "pool_load.inc");
    fs::copy_file(case_path("pool_load_value.inc"), folder_ / "pool_load_value.inc");
    std::string deck = "* include key\n.include " + (folder_ / "pool_load.inc").string() + "\n.end\n";

    auto files = deck_includes(deck, fs::current_path());
    ASSERT_EQ(files.size(), 2u);
    EXPECT_EQ(files[1].filename(), "pool_load_value.inc");

    std::string first = cache_key(deck, "", "ngspice-45");
    EXPECT_EQ(cache_key(deck, "", "ngspice-45"), first);

    // Change one byte of the direct include
    std::string outer = read_text(folder_ / "pool_load.inc");
    outer.replace(outer.find("r2"), 2, "r3");
    write_atomic(folder_ / "pool_load.inc", outer);
    std::string second = cache_key(deck, "", "ngspice-45");
    EXPECT_NE(second, first);

    // Change one byte two levels down
    std::string inner = read_text(folder_ / "pool_load_value.inc");
    inner.replace(inner.find("1k"), 2, "2k");
    write_atomic(folder_ / "pool_load_value.inc", inner);
    std::string third = cache_key(deck, "", "ngspice-45");
    EXPECT_NE(third, second);
    EXPECT_NE(third, first);
    EXPECT_EQ(cache_key(deck, "", "ngspice-45"), third);
}

TEST_F(PoolTest, VersionLineAndSpiceinitChangeTheKey) {
    std::string deck = divider("3k");
    std::string spiceinit = read_text("decks/spiceinit");
    std::string version = ngspice_version_line();
    EXPECT_NE(version.find("ngspice"), std::string::npos);

    std::string key = cache_key(deck, spiceinit, version);
    EXPECT_EQ(cache_key(deck, spiceinit, version), key);
    EXPECT_NE(cache_key(deck, spiceinit, version + " "), key);
    EXPECT_NE(cache_key(deck, spiceinit, "** ngspice-44 : Circuit level simulation program"), key);
    EXPECT_NE(cache_key(deck, spiceinit + "set numdgt=12\n", version), key);
}

// Model bins

TEST_F(PoolTest, WidthBelowTheBinFailsUncached) {
    const char* root = std::getenv("PDK_ROOT");
    // The test needs the kit's cards; without them it fails rather than skip
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set, so the kit's cards can't be read";
    fs::path library = fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice";
    write_atomic(folder_ / "tt_cards.spice", tt_cards(library));
    std::string text = read_text(case_path("pool_bin_step.sp"));
    Pool pool(options());

    // Check the set-up at one width
    Job steady{"bin_steady",
               fill_template(text, {{"models", (folder_ / "tt_cards.spice").string()}, {"second_width", "0.42"}}),
               {"idrain1", "idrain2"}};
    auto results = pool.run({steady}, "test");
    EXPECT_GT(results[0].values["idrain1"], 1e-5);
    EXPECT_DOUBLE_EQ(results[0].values["idrain2"], results[0].values["idrain1"]);
    EXPECT_EQ(cache_entries(), 1);

    // Step below the smallest bin
    Job step{"bin_step",
             fill_template(text, {{"models", (folder_ / "tt_cards.spice").string()}, {"second_width", "0.40"}}),
             {"idrain1", "idrain2"}};
    std::string message = run_failure(pool, {step});
    EXPECT_NE(message.find("bin_step"), std::string::npos) << message;
    EXPECT_NE(message.find("error line"), std::string::npos) << message;
    EXPECT_NE(failed_log().find("could not find a valid modelname"), std::string::npos);
    EXPECT_EQ(cache_entries(), 1);
}

// Failed runs

TEST_F(PoolTest, NoConvergenceFailsUncached) {
    Pool pool(options());
    std::string message = run_failure(pool, {{"stuck", read_text(case_path("pool_no_convergence.sp")), {"va"}}});
    EXPECT_NE(message.find("stuck"), std::string::npos) << message;

    std::string log = lower(failed_log());
    EXPECT_TRUE(log.find("timestep too small") != std::string::npos || log.find("no convergence") != std::string::npos)
        << log;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(PoolTest, MissingMeasureFailsUncached) {
    Pool pool(options());
    std::string message = run_failure(pool, {{"missing", divider("3k"), {"vout"}}});
    EXPECT_NE(message.find("missing: measure vout was not printed"), std::string::npos) << message;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(PoolTest, GarbledMeasureFailsUncached) {
    Pool pool(options());
    std::string message = run_failure(pool, {{"garbled", divider("3k", "echo vmid = abc"), {"vmid"}},
                                             {"not_finite", divider("4k", "echo vmid = nan"), {"vmid"}}});
    EXPECT_NE(message.find("2 of 2 jobs failed"), std::string::npos) << message;
    EXPECT_NE(message.find("garbled: measure vmid: 'abc' is not a number"), std::string::npos) << message;
    EXPECT_NE(message.find("not_finite: measure vmid: 'nan' is not finite"), std::string::npos) << message;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(PoolTest, KilledNgspiceFailsUncached) {
    Pool pool(options());

    // Run the kill from a script, because ngspice expands $PPID in a shell line as one of its own variables
    std::string report = "print vmid\nshell sh " + case_path("pool_kill_ngspice.sh").string();
    std::string message = run_failure(pool, {{"killed", divider("3k", report), {"vmid"}}});
    EXPECT_NE(message.find("killed: ngspice was killed by signal 9"), std::string::npos) << message;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(PoolTest, KilledCommandFailsUncached) {
    Pool pool(options(1, "sh -c 'kill -9 $$'"));
    std::string message = run_failure(pool, {{"killed_command", divider("3k"), {"vmid"}}});
    EXPECT_NE(message.find("killed_command: "), std::string::npos) << message;
    EXPECT_EQ(cache_entries(), 0);
}

// Passing runs

TEST_F(PoolTest, PassingDeckIsCached) {
    Pool pool(options());
    Job job{"divider", divider("3k"), {"vmid"}};

    auto first = pool.run({job}, "test");
    EXPECT_FALSE(first[0].cached);
    EXPECT_NEAR(first[0].values["vmid"], 0.25, 1e-9);
    EXPECT_EQ(cache_entries(), 1);

    auto second = pool.run({job}, "test");
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].values["vmid"], first[0].values["vmid"]);
    EXPECT_EQ(cache_entries(), 1);
}

TEST_F(PoolTest, TwoWorkersKeepJobOrder) {
    Pool pool(options(2));
    std::vector<Job> jobs;
    for (int upper = 1; upper <= 6; ++upper)
        jobs.push_back({"divider" + std::to_string(upper), divider(std::to_string(upper) + "k"), {"vmid"}});

    auto results = pool.run(jobs, "test");
    ASSERT_EQ(results.size(), jobs.size());
    for (int upper = 1; upper <= 6; ++upper) {
        EXPECT_FALSE(results[upper - 1].cached);
        EXPECT_NEAR(results[upper - 1].values["vmid"], 1.0 / (upper + 1), 1e-9) << jobs[upper - 1].name;
    }
    EXPECT_EQ(cache_entries(), 6);
    EXPECT_TRUE(fs::exists(folder_ / "run/worker1/.spiceinit"));
}

// Interrupts

// Every process whose parent chain leads to root, root excluded
std::vector<Process> descendants(pid_t root) {
    auto table = processes();
    std::set<pid_t> inside = {root};
    std::vector<Process> found;
    for (bool grew = true; grew;) {
        grew = false;
        for (const auto& process : table)
            if (inside.count(process.parent) && inside.insert(process.pid).second) {
                found.push_back(process);
                grew = true;
            }
    }
    return found;
}

void pause_polls(int count = 1) {
    struct timespec pause = {0, 50000000L * count};
    nanosleep(&pause, nullptr);
}

class PoolInterruptTest : public PoolTest {
  protected:
    void SetUp() override {
        PoolTest::SetUp();
        // Adopt whatever the pool's children leave behind, so that a stray process is seen and cleaned up here
        ASSERT_EQ(prctl(PR_SET_CHILD_SUBREAPER, 1), 0);
    }

    void TearDown() override {
        prctl(PR_SET_CHILD_SUBREAPER, 0);
        PoolTest::TearDown();
    }

    std::vector<Job> jobs() const {
        std::vector<Job> list = {{"quick1", divider("1k"), {"vmid"}}, {"quick2", divider("2k"), {"vmid"}}};
        for (const std::string upper : {"1k", "2k", "3k"})
            list.push_back({"slow" + upper, fill_template(read_text(case_path("pool_slow.sp")), {{"upper", upper}}), {"vend"}});
        return list;
    }

    // Run the pool in a child of this test that exits as etch-sigma does, 128 + signal after an interrupt
    [[noreturn]] void run_child(const std::string& command) {
        int log = open((folder_ / "pool.log").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log >= 0) dup2(log, 2);
        int code = 1;
        try {
            PoolOptions settings = options(2, command);
            settings.quiet = false;
            Pool pool(settings);
            try {
                pool.run(jobs(), "test");
                std::cerr << "the first run ended without an interrupt\n";
            } catch (const Interrupted& stop) {
                std::cerr << stop.what() << "\n";
                // Check that a later run starts nothing
                try {
                    pool.run({{"later", divider("5k"), {"vmid"}}}, "later");
                    std::cerr << "a run after the interrupt ran its job\n";
                } catch (const Interrupted& again) {
                    std::cerr << again.what() << "\n";
                    code = 128 + stop.signal;
                }
            }
        } catch (const std::exception& failure) {
            std::cerr << "child failed: " << failure.what() << "\n";
        }
        std::cerr.flush();
        _exit(code);
    }

    // End a child and everything under it after a failed wait
    void kill_all(pid_t child) {
        for (const auto& process : descendants(child)) kill(process.pid, SIGKILL);
        kill(child, SIGKILL);
        int status = 0;
        waitpid(child, &status, 0);
        reap_adopted();
    }

    void reap_adopted() {
        int status = 0;
        while (waitpid(-1, &status, WNOHANG) > 0) {
        }
    }

    std::string pool_log() const { return fs::exists(folder_ / "pool.log") ? read_text(folder_ / "pool.log") : ""; }

    // Send the signal to the pool's process alone once both quick jobs are cached and two ngspice run
    void interrupt(int number, const std::string& command) {
        std::string name = number == SIGINT ? "SIGINT" : "SIGTERM";
        std::cerr << "interrupt test: " << name << ", command \"" << (command.empty() ? "(local)" : command) << "\"\n";
        pid_t child = fork();
        ASSERT_GE(child, 0);
        if (child == 0) run_child(command);

        // Wait for the slow decks, at most 1,200 polls of 50 ms
        std::vector<Process> seen;
        int status = 0;
        bool ready = false;
        for (int poll = 0; poll < 1200 && !ready; ++poll) {
            if (waitpid(child, &status, WNOHANG) == child) {
                reap_adopted();
                FAIL() << "the pool ended before the signal was sent:\n" << pool_log();
            }
            seen = descendants(child);
            auto ngspice = std::count_if(seen.begin(), seen.end(), [](const Process& process) { return process.name == "ngspice"; });
            ready = cache_entries() == 2 && ngspice == 2;
            if (!ready) pause_polls();
        }
        if (!ready) {
            kill_all(child);
            FAIL() << "two quick entries and two running ngspice were not seen in 60 s:\n" << pool_log();
        }
        std::set<pid_t> groups;
        for (const auto& process : seen) {
            EXPECT_NE(process.group, getpgrp()) << process.name << " " << process.pid << " shares the test's process group";
            if (process.group != getpgrp()) groups.insert(process.group);
        }
        std::cerr << "interrupt test: " << seen.size() << " processes in " << groups.size() << " groups under the pool, sending " << name << "\n";
        ASSERT_EQ(kill(child, number), 0);

        // Wait for the pool's exit, at most 600 polls of 50 ms
        bool ended = false;
        for (int poll = 0; poll < 600 && !ended; ++poll) {
            ended = waitpid(child, &status, WNOHANG) == child;
            if (!ended) pause_polls();
        }
        if (!ended) {
            kill_all(child);
            FAIL() << "the pool did not exit within 30 s of " << name << ":\n" << pool_log();
        }

        // Look for live processes of the run, at most 100 polls of 50 ms while the killed ones finish exiting
        std::vector<Process> left;
        std::set<pid_t> earlier;
        for (const auto& process : seen) earlier.insert(process.pid);
        for (int poll = 0; poll < 100; ++poll) {
            left.clear();
            for (const auto& process : processes()) {
                if (process.state == 'Z' || process.pid == getpid()) continue;
                if (groups.count(process.group) || earlier.count(process.pid) || process.parent == getpid())
                    left.push_back(process);
            }
            if (left.empty()) break;
            pause_polls();
        }
        for (const auto& process : left) {
            ADD_FAILURE() << "still running after the pool exited: " << process.name << " " << process.pid;
            kill(process.pid, SIGKILL);
        }
        if (!left.empty()) pause_polls(10);
        reap_adopted();

        std::string log = pool_log();
        std::cerr << "interrupt test: the pool exited with " << (WIFEXITED(status) ? "status " + std::to_string(WEXITSTATUS(status)) : "signal " + std::to_string(WTERMSIG(status))) << "\n";
        ASSERT_TRUE(WIFEXITED(status)) << log;
        EXPECT_EQ(WEXITSTATUS(status), 128 + number) << log;
        EXPECT_TRUE(mentions(log, "test: " + name + " received, ending 2 running ngspice")) << log;
        EXPECT_TRUE(mentions(log, "test: interrupted by " + name +
                                      ": 2 running ngspice ended, 2 results kept in the cache, 1 job not started\n"))
            << log;
        EXPECT_TRUE(mentions(log, "later: interrupted by " + name +
                                      ": 0 running ngspice ended, 0 results kept in the cache, 1 job not started\n"))
            << log;

        // Every entry is whole, and only the quick jobs have one
        std::string spiceinit = read_text("decks/spiceinit");
        std::string version = ngspice_version_line();
        std::set<std::string> expected, found;
        for (const auto& job : jobs())
            if (job.name.rfind("quick", 0) == 0) expected.insert(cache_key(job.deck, spiceinit, version));
        for (const auto& entry : fs::recursive_directory_iterator(folder_ / "cache")) {
            if (!entry.is_regular_file()) continue;
            std::string file = entry.path().filename().string();
            EXPECT_EQ(entry.path().extension(), ".json") << "left in the cache: " << file;
            if (entry.path().extension() != ".json") continue;
            json stored = read_json(entry.path());
            ASSERT_TRUE(stored.contains("values") && stored["values"].contains("vmid")) << file;
            EXPECT_TRUE(std::isfinite(stored["values"]["vmid"].get<double>())) << file;
            found.insert(entry.path().stem().string());
        }
        EXPECT_EQ(found, expected);

        // The ended jobs leave no deck or log in their folders
        for (const char* worker : {"worker0", "worker1"}) {
            EXPECT_FALSE(fs::exists(folder_ / "run" / worker / "deck.sp")) << worker;
            EXPECT_FALSE(fs::exists(folder_ / "run" / worker / "ngspice.log")) << worker;
        }
        EXPECT_FALSE(fs::exists(folder_ / "run/failed"));
    }
};

TEST_F(PoolInterruptTest, SigintEndsLocalNgspice) { interrupt(SIGINT, ""); }

// The shell of this command ignores SIGTERM, and so does the ngspice it starts, so both need the SIGKILL
TEST_F(PoolInterruptTest, SigtermEndsACommandThatIgnoresIt) { interrupt(SIGTERM, "trap '' TERM; ngspice -b {deck}; true"); }

// Log and measure parsing

// A copy of the project finds the same entries
TEST(PoolKeyCopy, ProjectFolderDoesNotChangeTheKey) {
    fs::path start = fs::current_path();
    fs::path base = fs::temp_directory_path() / ("etch_key_copy_" + std::to_string(::getpid()));
    std::string keys[3];
    int at = 0;
    for (const std::string copy : {"first", "second"}) {
        fs::path root = base / copy;
        fs::create_directories(root / "build");
        write_atomic(root / "build/load.inc", "c1 out 0 1f\n");
        fs::current_path(root);
        keys[at++] = cache_key("* copy\n.include " + (root / "build/load.inc").string() + "\n.end\n", "init", "v");
    }

    // Change the included bytes in the second copy
    write_atomic(base / "second/build/load.inc", "c1 out 0 2f\n");
    keys[2] = cache_key("* copy\n.include " + (base / "second/build/load.inc").string() + "\n.end\n", "init", "v");
    fs::current_path(start);
    fs::remove_all(base);
    EXPECT_EQ(keys[0], keys[1]);
    EXPECT_NE(keys[1], keys[2]);
}

TEST(PoolLog, ErrorLinesAreFound) {
    const std::vector<std::string> lines = {
        "Error: circuit not parsed.",
        " meas tran md trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; trouble with node \"a\"",
        "Warning: singular matrix:  check node a",
        "could not find a valid modelname",
    };
    for (const auto& line : lines) {
        auto errors = log_errors("Note: Compatibility modes selected: hs a\n" + line + "\nvmid = 0.25\n");
        ASSERT_EQ(errors.size(), 1u) << line;
        EXPECT_EQ(errors[0], trim(line));
    }
}

TEST(PoolLog, CleanLogHasNoErrors) {
    std::string log =
        "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * pool divider\n\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
        "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n"
        "vmid = 2.5000000000e-01\nNote: Simulation executed from .control section \n";
    EXPECT_TRUE(log_errors(log).empty());
    EXPECT_DOUBLE_EQ(parse_measures(log, {"vmid"}).at("vmid"), 0.25);
}

TEST(PoolLog, MeasuresNeedWholeValueLines) {
    std::string log = "  VMID   =  2.5e-01  \nmt                  =  7.354337e-10 targ=  2.2e-09 trig=  1.5e-09\n"
                      "vtop = 1.0 volts\n";
    EXPECT_DOUBLE_EQ(parse_measures(log, {"vmid"}).at("vmid"), 0.25);
    EXPECT_THROW(parse_measures(log, {"mt"}), Error);
    EXPECT_THROW(parse_measures(log, {"vtop"}), Error);
    EXPECT_THROW(parse_measures("vmid = abc\n", {"vmid"}), Error);
    EXPECT_THROW(parse_measures("vmid = nan\n", {"vmid"}), Error);
    EXPECT_THROW(parse_measures("vmid = -inf\n", {"vmid"}), Error);
}

}  // namespace
}  // namespace etch
