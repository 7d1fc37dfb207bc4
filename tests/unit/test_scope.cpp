// Scope files
#include "helpers.hpp"
#include "scope.hpp"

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
