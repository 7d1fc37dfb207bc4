// Scope files
#include "helpers.hpp"
#include "scope.hpp"

#include <chrono>
#include <tuple>
#include <unistd.h>

namespace etch {
namespace {

fs::path scope_file(const std::string& name, const std::string& text) {
    fs::path folder = fs::temp_directory_path() / ("etch_scope_" + std::to_string(getpid()));
    fs::create_directories(folder);
    write_atomic(folder / name, text);
    return folder / name;
}

const std::string base = "cells = [\"lpflow_isobufsrc_1\"]\ncorners = [\"tt\"]\nprofile = \"kit_mismatch\"\n";

TEST(Scope, DefaultsAndTheTwoFixedPoints) {
    Scope scope = load_scope(scope_file("plain.toml", base));
    EXPECT_EQ(scope.device_corners, std::vector<std::string>({"tt"}));
    EXPECT_TRUE(scope.related_pins.empty());
    EXPECT_EQ(scope.output_edges, std::vector<std::string>({"rise", "fall"}));
    EXPECT_TRUE(scope.edge_in_scope("rise") && scope.edge_in_scope("fall"));
    EXPECT_EQ(scope.regression_points, std::vector<std::string>({"slew_max_load_max", "middle"}));
}

TEST(Scope, ReleasePointsAndRelatedPins) {
    Scope scope = load_scope(scope_file("release.toml", base + "related_pins = [\"SLEEP\"]\nregression_points = [\"slew_min_load_min\", "
                                                               "\"slew_min_load_max\", \"slew_max_load_min\", \"slew_max_load_max\", \"middle\"]\n"));
    EXPECT_EQ(scope.related_pins, std::vector<std::string>({"SLEEP"}));
    EXPECT_EQ(scope.regression_points.size(), 5u);
}

TEST(Scope, RegressionCellsDefaultToCellsAndMustBeAmongThem) {
    EXPECT_EQ(load_scope(scope_file("regressed.toml", base)).regression_cells, std::vector<std::string>({"lpflow_isobufsrc_1"}));
    std::string two = "cells = [\"lpflow_isobufsrc_1\", \"lpflow_inputisolatch_1\"]\ncorners = [\"tt\"]\nprofile = \"kit_mismatch\"\n";
    Scope scope = load_scope(scope_file("one_regressed.toml", two + "regression_cells = [\"lpflow_isobufsrc_1\"]\n"));
    EXPECT_EQ(scope.regression_cells, std::vector<std::string>({"lpflow_isobufsrc_1"}));
    EXPECT_TRUE(mentions(failure([&] { load_scope(scope_file("none_regressed.toml", two + "regression_cells = []\n")); }),
                         "regression_cells must be a non-empty list"));
    EXPECT_TRUE(mentions(failure([] {
                             load_scope(scope_file("stranger.toml", base + "regression_cells = [\"lpflow_inputisolatch_1\"]\n"));
                         }),
                         "regression_cells holds lpflow_inputisolatch_1, which cells does not"));
}

TEST(Scope, ConstraintSigmaIsOnUnlessTheScopeTurnsItOff) {
    EXPECT_TRUE(load_scope(scope_file("stepped.toml", base)).constraint_sigma);
    EXPECT_FALSE(load_scope(scope_file("unstepped.toml", base + "constraint_sigma = false\n")).constraint_sigma);
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("word.toml", base + "constraint_sigma = \"no\"\n")); }),
                         "constraint_sigma must be true or false"));
}

TEST(Pending, RowsKeepKeyAndReasonAndSkipComments) {
    fs::path path = scope_file("pending", "# heading\n\nplan:stack:nokit_cell  a reason  with spaces \n  key:only\n");
    auto rows = read_pending(path, "the test reads it");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "plan:stack:nokit_cell");
    EXPECT_EQ(rows[0].reason, "a reason  with spaces");
    EXPECT_EQ(rows[1].key, "key:only");
    EXPECT_EQ(rows[1].reason, "");
    EXPECT_TRUE(mentions(failure([] { read_pending(scope_file("absent_dir", "x") / "pending", "the test reads it"); }),
                         "pending not found: the test reads it"));
}

TEST(Scope, OneOutputEdge) {
    Scope scope = load_scope(scope_file("fall.toml", base + "output_edges = [\"fall\"]\n"));
    EXPECT_TRUE(scope.edge_in_scope("fall"));
    EXPECT_FALSE(scope.edge_in_scope("rise"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("up.toml", base + "output_edges = [\"up\"]\n")); }), "edges are rise and fall"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("fall2.toml", base + "output_edges = [\"fall\", \"fall\"]\n")); }),
                         "names fall twice"));
}

TEST(Scope, EmptyDeviceCornersWriteNoSweeps) {
    EXPECT_TRUE(load_scope(scope_file("no_sweeps.toml", base + "device_corners = []\n")).device_corners.empty());
    // An empty list of cells still fails
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("no_cells.toml", "cells = []\ncorners = [\"tt\"]\nprofile = \"kit_mismatch\"\n")); }),
                         "cells must be a non-empty list"));
}

TEST(Scope, BadKeysAndPointsFail) {
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("typo.toml", base + "regresion_points = [\"middle\"]\n")); }),
                         "unknown key regresion_points"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("corner.toml", base + "regression_points = [\"middle\", \"corner\"]\n")); }),
                         "holds corner"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("twice.toml", base + "regression_points = [\"middle\", \"middle\"]\n")); }),
                         "names middle twice"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("no_middle.toml", base + "regression_points = [\"slew_max_load_max\"]\n")); }),
                         "must hold middle"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("pins.toml", base + "related_pins = \"SLEEP\"\n")); }),
                         "related_pins must be a non-empty list"));
    EXPECT_TRUE(mentions(failure([] { load_scope(fs::path(ETCH_SOURCE_DIR) / "tests/cases/no_such_scope.toml"); }), "does not exist"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("garbled.toml", "cells = [\"lpflow_isobufsrc_1\"\n")); }), "garbled.toml"));
}

TEST(Scope, GarbledFilesGiveLineAndColumn) {
    std::string message = failure([] { load_scope(case_path("scope_garbled.toml")); });
    EXPECT_TRUE(mentions(message, "scope_garbled.toml:4:11: ")) << message;
    message = failure([] { load_cell(case_path("cell_garbled.toml"), case_kit()); });
    EXPECT_TRUE(mentions(message, "cell_garbled.toml:3:27: ")) << message;
    message = failure([] { load_profile(case_path("profile_garbled.toml")); });
    EXPECT_TRUE(mentions(message, "profile_garbled.toml:3:18: ")) << message;
    message = failure([] { load_scope(fs::path(ETCH_SOURCE_DIR) / "tests/cases"); });
    EXPECT_TRUE(mentions(message, "tests/cases is not a file")) << message;
}

TEST(Scope, CellFileKeys) {
    EXPECT_TRUE(mentions(failure([] { load_cell(case_path("cell_unknown_key.toml"), case_kit()); }), "unknown key max_load")) << "key";
    EXPECT_TRUE(mentions(failure([] { load_cell(case_path("cell_bad_corner.toml"), case_kit()); }), "max_load_corner must name a corner")) << "corner";
}

// Study profiles, apart from the scope's own
TEST(Scope, StudyProfiles) {
    Scope scope = load_scope(scope_file("study.toml", base + "study_profiles = [\"spatial_study\"]\n"));
    EXPECT_EQ(scope.study_profiles, std::vector<std::string>({"spatial_study"}));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("own.toml", base + "study_profiles = [\"kit_mismatch\"]\n")); }),
                         "the scope's own profile"));
    EXPECT_TRUE(mentions(failure([] { load_scope(scope_file("two.toml", base + "study_profiles = [\"spatial_study\", \"spatial_study\"]\n")); }),
                         "names spatial_study twice"));
}

TEST(Profile, StudyAndKitFiles) {
    Profile kit = load_profile(fs::path(ETCH_SOURCE_DIR) / "config/variation/kit_mismatch.toml");
    EXPECT_FALSE(kit.study);
    EXPECT_EQ(kit.correlated_ratio, 0);
    Profile study = load_profile(fs::path(ETCH_SOURCE_DIR) / "config/variation/spatial_study.toml");
    EXPECT_TRUE(study.study);
    EXPECT_EQ(study.correlated_ratio, 1);
    EXPECT_EQ(study.lambda_um, 1);
}

TEST(Profile, BadProfilesFail) {
    const std::string source = "source = \"nokit\"\n";
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("no_lambda.toml", source + "study = true\ncorrelated_ratio = 1\n")); }),
                         "needs a positive lambda_um"));
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("negative.toml", source + "study = true\ncorrelated_ratio = -0.5\n")); }),
                         "must not be negative"));
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("typo.toml", source + "study = true\ncorrelated_ratio = 1\nlamda_um = 1\n")); }),
                         "unknown key lamda_um"));
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("word.toml", source + "study = \"yes\"\ncorrelated_ratio = 0\n")); }),
                         "study must be true or false"));
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("no_source.toml", "study = true\ncorrelated_ratio = 0\n")); }),
                         "source must say"));
    // A profile for the libraries needs the load sigma that the regression reads
    EXPECT_TRUE(mentions(failure([&] { load_profile(scope_file("no_load.toml", source + "correlated_ratio = 0\n")); }),
                         "load_sigma_rel must be positive"));
}

// Scope checked against a kit
Kit family_kit() {
    Kit kit = case_kit();
    kit.config = "config/kit.toml";
    kit.cells = {"lpflow_inputiso0p_1", "lpflow_inputiso1n_1", "lpflow_isobufsrc_1", "lpflow_isobufsrc_8", "lpflow_clkinvkapwr_4",
                 "lpflow_inputisolatch_1"};
    for (const char* name : {"tt", "ss", "ff"}) kit.corners[name].name = name;
    return kit;
}

TEST(CheckScope, KnownCellsAndCorners) {
    Scope scope = load_scope(scope_file("known.toml", base + "device_cells = [\"lpflow_inputisolatch_1\"]\n"
                                                             "device_corners = [\"ss\", \"ff\"]\nsigma_corners = [\"tt\", \"ff\"]\n"));
    check_scope(scope, family_kit());
}

TEST(CheckScope, UnknownCellListsTheFamily) {
    const std::string family = "lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, "
                               "lpflow_clkinvkapwr_4 and lpflow_inputisolatch_1";
    // A drive strength the family does not have, in the scope's cells
    Scope scope = load_scope(scope_file("cell.toml", "cells = [\"lpflow_isobufsrc_2\"]\ncorners = [\"tt\"]\nprofile = \"kit_mismatch\"\n"));
    std::string message = failure([&] { check_scope(scope, family_kit()); });
    EXPECT_TRUE(mentions(message, "cell.toml: cells holds lpflow_isobufsrc_2")) << message;
    EXPECT_TRUE(mentions(message, "config/kit.toml: " + family)) << message;

    // The same in device_cells, with the full name of a known cell
    scope = load_scope(scope_file("device_cell.toml", base + "device_cells = [\"sky130_fd_sc_hd__lpflow_isobufsrc_1\"]\n"));
    message = failure([&] { check_scope(scope, family_kit()); });
    EXPECT_TRUE(mentions(message, "device_cells holds sky130_fd_sc_hd__lpflow_isobufsrc_1")) << message;
    EXPECT_TRUE(mentions(message, family)) << message;
}

TEST(CheckScope, UnknownCornerListsTheKitCorners) {
    for (const auto& [key, text] : std::vector<std::pair<std::string, std::string>>{
             {"corners", "cells = [\"lpflow_isobufsrc_1\"]\ncorners = [\"sf\"]\nsigma_corners = [\"sf\"]\nprofile = \"kit_mismatch\"\n"},
             {"device_corners", base + "device_corners = [\"tt\", \"TT\"]\n"},
             {"sigma_corners", base + "sigma_corners = [\"tt\", \"fs\"]\n"}}) {
        SCOPED_TRACE(key);
        Scope scope = load_scope(scope_file(key + ".toml", text));
        std::string message = failure([&] { check_scope(scope, family_kit()); });
        EXPECT_TRUE(mentions(message, key + ".toml: " + key + " holds ")) << message;
        EXPECT_TRUE(mentions(message, "which is not a corner of config/kit.toml: ff, ss and tt")) << message;
    }
}

// Sign-off corners
TEST(SignoffCorners, CornersWithLibrariesOnly) {
    EXPECT_EQ(signoff_corners(case_path("signoff_corners.toml")), std::vector<std::string>{"tt"});
    EXPECT_TRUE(signoff_corners(case_path("signoff_no_corners.toml")).empty());
    EXPECT_EQ(signoff_corners(fs::path(ETCH_SOURCE_DIR) / "signoff/etch_sigma.toml"), std::vector<std::string>{"tt"});
}

TEST(SignoffCorners, BadFilesFail) {
    auto read = [](const std::string& name) { return failure([&] { signoff_corners(case_path(name)); }); };
    std::string message = read("signoff_missing.toml");
    EXPECT_TRUE(mentions(message, "signoff_missing.toml does not exist")) << message;
    message = read("signoff_garbled.toml");
    EXPECT_TRUE(mentions(message, "signoff_garbled.toml:3:11: ")) << message;
    message = read("signoff_no_name.toml");
    EXPECT_TRUE(mentions(message, "signoff_no_name.toml: a [[corner]] has no name")) << message;
    message = read("signoff_lib_string.toml");
    EXPECT_TRUE(mentions(message, "lib of corner tt must be a non-empty list")) << message;
    message = read("signoff_lib_empty.toml");
    EXPECT_TRUE(mentions(message, "lib of corner tt must be a non-empty list")) << message;
    message = read("signoff_corner_string.toml");
    EXPECT_TRUE(mentions(message, "corner must be [[corner]] tables")) << message;
    message = read("signoff_corner_twice.toml");
    EXPECT_TRUE(mentions(message, "corner tt names libraries twice")) << message;
}

TEST(SignoffCorners, NoticeForEachCornerLeftOut) {
    // Take the two corners in both orders, each time with the other one signed off
    for (const auto& [corners, signed_off, left_out] :
         std::vector<std::tuple<std::vector<std::string>, std::string, std::string>>{{{"tt", "ss"}, "tt", "ss"}, {{"ss", "tt"}, "ss", "tt"}}) {
        Context context;
        context.scope.corners = corners;
        context.signed_off_corners = {signed_off};
        EXPECT_EQ(context.unsigned_corners(), std::vector<std::string>{left_out});
        auto notices = signoff_notices(context);
        ASSERT_EQ(notices.size(), 1u);
        EXPECT_EQ(notices[0], "corner " + left_out + " has no [[corner]] with lib in signoff/etch_sigma.toml, so the libraries of " +
                                  left_out + " are not signed off");
    }
    Context context;
    context.scope.corners = {"tt"};
    context.signed_off_corners = {"tt"};
    EXPECT_TRUE(signoff_notices(context).empty());
}

// End-of-run summary
TEST(RunSummary, LibrariesWithheldCellsAndReports) {
    Context context;
    context.scope.file = "scopes/ci.toml";
    context.scope.corners = {"tt", "ss"};
    context.signed_off_corners = {"tt"};
    context.libraries = {
        {"lpflow_isobufsrc_1", "tt", "build/withheld/tt/lpflow_isobufsrc_1.lib",
         PendingRow{"etch_sigma:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt/present", "one two three four five six seven eight"}},
        {"lpflow_inputiso1n_1", "tt", "build/withheld/tt/lpflow_inputiso1n_1.lib",
         PendingRow{"etch_sigma:liberty:sky130_fd_sc_hd__lpflow_inputiso1n_1/tt/present", "one two three four five six seven eight nine"}},
        {"lpflow_isobufsrc_1", "ss", "build/lib/ss/lpflow_isobufsrc_1.lib", std::nullopt},
        {"lpflow_inputiso1n_1", "tt", "build/lib/tt/lpflow_inputiso1n_1.lib", std::nullopt}};
    // Reports as the stages record them, one twice as a re-run of a stage would
    context.reports = {"build/reports/stack.md", "build/signoff/spec.toml", "build/reports/devices.md", "build/reports/stack.md"};
    std::string summary = run_summary(context);

    EXPECT_TRUE(starts_with(summary, "== summary of scopes/ci.toml\nlibraries written:\n"
                                     "  build/lib/ss/lpflow_isobufsrc_1.lib (corner not signed off)\n"
                                     "  build/lib/tt/lpflow_inputiso1n_1.lib\n"))
        << summary;
    // A reason of eight words is whole and one of nine is cut
    EXPECT_TRUE(mentions(summary, "  lpflow_isobufsrc_1 at tt in build/withheld/tt/lpflow_isobufsrc_1.lib, row "
                                  "etch_sigma:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt/present (one two three four five six seven eight)\n"))
        << summary;
    EXPECT_TRUE(mentions(summary, "/tt/present (one two three four five six seven eight ...)\n")) << summary;
    EXPECT_TRUE(mentions(summary, "reports written:\n  build/reports/devices.md\n  build/reports/stack.md\n  build/signoff/spec.toml\n"))
        << summary;
    EXPECT_TRUE(mentions(summary, "not signed off: corner ss has no [[corner]]")) << summary;
    EXPECT_FALSE(mentions(summary, "corner tt has no")) << summary;
}

TEST(RunSummary, NothingWritten) {
    Context context;
    context.scope.file = "scopes/ci.toml";
    context.scope.corners = {"tt"};
    context.signed_off_corners = {"tt"};
    EXPECT_EQ(run_summary(context), "== summary of scopes/ci.toml\nlibraries written: none\ncells withheld by signoff/pending: none\n"
                                    "reports written: none\n");
}

TEST(RegressionPoint, NamedPointsOnAGridOfUnequalSides) {
    // A 9 by 7 grid: every named point lands on its own indices
    EXPECT_EQ(regression_point("slew_max_load_max", 9, 7), std::make_pair(size_t(8), size_t(6)));
    EXPECT_EQ(regression_point("middle", 9, 7), std::make_pair(size_t(4), size_t(3)));
    EXPECT_EQ(regression_point("slew_min_load_min", 9, 7), std::make_pair(size_t(0), size_t(0)));
    EXPECT_EQ(regression_point("slew_min_load_max", 9, 7), std::make_pair(size_t(0), size_t(6)));
    EXPECT_EQ(regression_point("slew_max_load_min", 9, 7), std::make_pair(size_t(8), size_t(0)));
    EXPECT_TRUE(mentions(failure([] { regression_point("corner", 9, 7); }), "unknown regression point corner"));
    EXPECT_TRUE(mentions(failure([] { regression_point("middle", 0, 7); }), "empty grid"));
}

}  // namespace
}  // namespace etch
