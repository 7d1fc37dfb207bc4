// Liberty reader tests
#include "libread.hpp"

#include <cmath>

#include <gtest/gtest.h>

namespace {

using namespace etch;
using liberty_read::Library;
using liberty_read::Table;
using liberty_read::Timing;

const std::string cell_name = "sky130_fd_sc_hd__lpflow_isobufsrc_1";

std::string case_path(const std::string& name) { return std::string(ETCH_SOURCE_DIR) + "/tests/cases/" + name; }

const Timing& arc_of(const Library& library) { return library.cells.at(cell_name).pins.at("X").timings.at(0); }

// Read a file that must fail, giving the message
std::string failure(const std::string& path) {
    try {
        liberty_read::read(path);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << path << " was read without an error";
    return "";
}

void expect_close(double expected, double actual) { EXPECT_NEAR(expected, actual, 1e-12 * std::fabs(expected)); }

void expect_same_table(const Table& expected, const Table& actual) {
    ASSERT_EQ(expected.slew_s.size(), actual.slew_s.size());
    ASSERT_EQ(expected.load_f.size(), actual.load_f.size());
    ASSERT_EQ(expected.values_s.size(), actual.values_s.size());
    for (size_t i = 0; i < expected.slew_s.size(); ++i) expect_close(expected.slew_s[i], actual.slew_s[i]);
    for (size_t j = 0; j < expected.load_f.size(); ++j) expect_close(expected.load_f[j], actual.load_f[j]);
    for (size_t i = 0; i < expected.values_s.size(); ++i) {
        ASSERT_EQ(expected.values_s[i].size(), actual.values_s[i].size());
        for (size_t j = 0; j < expected.values_s[i].size(); ++j)
            expect_close(expected.values_s[i][j], actual.values_s[i][j]);
    }
}

TEST(LibertyRead, ReadsPointOffDiagonal) {
    Library library = liberty_read::read(case_path("libread_base.lib"));
    EXPECT_EQ(library.name, "libread_base");
    EXPECT_DOUBLE_EQ(library.time_unit_s, 1e-9);
    EXPECT_DOUBLE_EQ(library.cap_unit_f, 1e-12);

    const auto& cell = library.cells.at(cell_name);
    EXPECT_DOUBLE_EQ(cell.area, 10.0096);
    EXPECT_EQ(cell.pins.size(), 3u);
    EXPECT_DOUBLE_EQ(cell.pins.at("A").capacitance_f.at("rise_capacitance"), 0.0016e-12);
    EXPECT_EQ(cell.pins.at("X").function, "(A&!SLEEP)");

    const Timing& timing = arc_of(library);
    EXPECT_EQ(timing.related_pin, "A");
    EXPECT_EQ(timing.timing_sense, "positive_unate");
    EXPECT_EQ(timing.timing_type, "combinational");

    const Table& rise = timing.tables.at("cell_rise");
    ASSERT_EQ(rise.slew_s.size(), 3u);
    ASSERT_EQ(rise.load_f.size(), 4u);
    EXPECT_DOUBLE_EQ(rise.load_f[3], 0.03e-12);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(rise, 0.2e-9, 0.002e-12), 0.122e-9);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(rise, 0.05e-9, 0.008e-12), 0.113e-9);
}

TEST(LibertyRead, ExchangedAxesReadAlike) {
    Library base = liberty_read::read(case_path("libread_base.lib"));
    Library exchanged = liberty_read::read(case_path("libread_exchanged.lib"));
    const Timing& timing = arc_of(exchanged);
    ASSERT_EQ(timing.tables.size(), 3u);
    for (const auto& [key, table] : timing.tables) {
        SCOPED_TRACE(key);
        expect_same_table(arc_of(base).tables.at(key), table);
    }
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("cell_rise"), 0.2e-9, 0.002e-12), 0.122e-9);
}

TEST(LibertyRead, UnitsGiveSameSiValues) {
    Library nanoseconds = liberty_read::read(case_path("libread_base.lib"));
    Library picoseconds = liberty_read::read(case_path("libread_ps_ff.lib"));
    EXPECT_DOUBLE_EQ(picoseconds.time_unit_s, 1e-12);
    EXPECT_DOUBLE_EQ(picoseconds.cap_unit_f, 1e-15);

    for (const auto& [name, pin] : nanoseconds.cells.at(cell_name).pins)
        for (const auto& [kind, value] : pin.capacitance_f)
            expect_close(value, picoseconds.cells.at(cell_name).pins.at(name).capacitance_f.at(kind));

    const Timing& expected = arc_of(nanoseconds);
    const Timing& actual = arc_of(picoseconds);
    ASSERT_EQ(expected.tables.size(), actual.tables.size());
    for (const auto& [key, table] : expected.tables) {
        SCOPED_TRACE(key);
        expect_same_table(table, actual.tables.at(key));
    }
}

TEST(LibertyRead, RiseAndFallKeptApart) {
    Library library = liberty_read::read(case_path("libread_base.lib"));
    const Timing& timing = arc_of(library);
    std::vector<std::string> keys;
    for (const auto& [key, table] : timing.tables) keys.push_back(key);
    EXPECT_EQ(keys, (std::vector<std::string>{"cell_fall", "cell_rise", "ocv_sigma_cell_fall:early",
                                              "ocv_sigma_cell_fall:late", "ocv_sigma_cell_rise"}));

    double slew = 0.01e-9, load = 0.03e-12;
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("cell_rise"), slew, load), 0.104e-9);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("cell_fall"), slew, load), 0.204e-9);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("ocv_sigma_cell_rise"), slew, load), 0.0104e-9);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("ocv_sigma_cell_fall:early"), slew, load), 0.0204e-9);
    EXPECT_DOUBLE_EQ(liberty_read::at_point(timing.tables.at("ocv_sigma_cell_fall:late"), slew, load), 0.0304e-9);
    EXPECT_EQ(timing.tables.at("ocv_sigma_cell_rise").attributes.at("sigma_type"), "early_and_late");
    EXPECT_EQ(timing.tables.at("ocv_sigma_cell_fall:late").group, "ocv_sigma_cell_fall");
}

TEST(LibertyRead, OffGridQueryFails) {
    Library library = liberty_read::read(case_path("libread_base.lib"));
    const Table& rise = arc_of(library).tables.at("cell_rise");
    EXPECT_DOUBLE_EQ(liberty_read::at_point(rise, 0.2e-9 * (1 + 1e-8), 0.002e-12), 0.122e-9);
    try {
        liberty_read::at_point(rise, 0.1e-9, 0.002e-12);
        ADD_FAILURE() << "slew 0.1 ns was found on the grid";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "cell_rise: slew 1e-10 s is not on the grid (slew axis: 1e-11 5e-11 2e-10)");
    }
    try {
        liberty_read::at_point(rise, 0.2e-9, 0.004e-12);
        ADD_FAILURE() << "load 0.004 pF was found on the grid";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()),
                  "cell_rise: load 4e-15 F is not on the grid (load axis: 5e-16 2e-15 8e-15 3e-14)");
    }
}

TEST(LibertyRead, MissingFileFails) {
    std::string path = case_path("libread_absent.lib");
    EXPECT_EQ(failure(path), "cannot read " + path);
}

TEST(LibertyRead, GarbledFilesFail) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"libread_unbalanced.lib", ":2: group library is not closed by the end of the file"},
        {"libread_short_row.lib", ":18: cell_rise values row 2 has 2 entries; index_2 (load) has 3 points"},
        {"libread_non_numeric.lib", ":18: cell_rise values: '0.5x' is not a number"},
        {"libread_no_time_unit.lib", ":2: library has no time_unit"},
        {"libread_unknown_template.lib", ":16: cell_rise: template delay_3x3 is not defined"},
        {"libread_bad_variable.lib",
         ":6: template delay_2x3: variable_1 'input_voltage' is neither a slew, a load nor a pin transition"},
        {"libread_mixed_axes.lib", ":16: cell_rise: template delay_2x3 mixes pin transitions with slew or load"},
    };
    for (const auto& [name, message] : cases) {
        std::string path = case_path(name);
        EXPECT_EQ(failure(path), path + message);
    }
}

TEST(LibertyRead, ConstraintTablesWithExchangedAxesAndUnitsReadAlike) {
    for (const char* name : {"libread_constraint.lib", "libread_constraint_exchanged.lib"}) {
        SCOPED_TRACE(name);
        Library library = liberty_read::read(case_path(name));
        const auto& setup = library.cells.at("latch").pins.at("D").timings.at(0);
        EXPECT_EQ(setup.timing_type, "setup_falling");
        const auto& value = setup.tables.at("rise_constraint");
        ASSERT_EQ(value.related_s.size(), 2u);
        ASSERT_EQ(value.constrained_s.size(), 3u);
        // Off the diagonal in both orders: the related axis picks the row, the constrained axis the column
        EXPECT_NEAR(liberty_read::at_constraint(value, 1.5e-9, 0.01e-9), 0.021e-9, 1e-18);
        EXPECT_NEAR(liberty_read::at_constraint(value, 0.01e-9, 1.5e-9), 0.013e-9, 1e-18);
        EXPECT_NEAR(liberty_read::at_constraint(setup.tables.at("ocv_sigma_rise_constraint"), 1.5e-9, 0.5e-9), 0.0022e-9, 1e-18);
        const auto& pulse = library.cells.at("latch").pins.at("SLEEP_B").timings.at(0);
        EXPECT_EQ(pulse.timing_type, "min_pulse_width");
        EXPECT_NEAR(liberty_read::at_constraint(pulse.tables.at("rise_constraint"), 1.5e-9, 0), 0.35e-9, 1e-18);
        EXPECT_THROW(liberty_read::at_constraint(value, 0.2e-9, 0.5e-9), Error);
    }
}

}  // namespace
