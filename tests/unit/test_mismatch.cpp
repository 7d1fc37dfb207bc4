// Random variable tests
#include "helpers.hpp"
#include "mismatch.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <unistd.h>

namespace etch {
namespace {

void use_pdk_root() { setenv("PDK_ROOT", "/opt/pdk", 0); }

// card_nokit.spice at W = 0.36 um, L = 0.25 um, where sqrt(l*w*mult) = 0.3: sigma(vth0) = 3e-3 / 0.3,
// sigma(voff) = 6e-3 / 0.3 and sigma(toxe) = 4e-9 * 1.0 * 4e-3 / 0.3
const std::vector<std::string> three = {"vth0", "voff", "toxe"};

// Card parser
TEST(CardVariables, BothFormsAtTheDeviceSize) {
    std::cerr << "card_nokit.spice at W = 0.36 um, L = 0.25 um\n";
    CardDraws draws = card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.36, 0.25);
    EXPECT_EQ(draws.card, "nokit_model.1");
    EXPECT_EQ(draws.line, 7);
    ASSERT_EQ(draws.variables.size(), 3u);
    EXPECT_EQ(draws.variables[0].name, "toxe");
    EXPECT_EQ(draws.variables[0].line, 10);
    EXPECT_NEAR(draws.variables[0].sigma, 4e-9 * 4e-3 / 0.3, 1e-22);
    EXPECT_DOUBLE_EQ(draws.variables[0].nominal, 4e-9);
    EXPECT_EQ(draws.variables[1].name, "vth0");
    EXPECT_EQ(draws.variables[1].slope, "nokit_vth0_slope");
    EXPECT_NEAR(draws.variables[1].sigma, 0.01, 1e-15);
    EXPECT_DOUBLE_EQ(draws.variables[1].nominal, -0.3);
    EXPECT_EQ(draws.variables[2].name, "voff");
    EXPECT_EQ(draws.variables[2].line, 13);
    EXPECT_NEAR(draws.variables[2].sigma, 0.02, 1e-15);
}

TEST(CardVariables, ListedOrderAndAnotherBin) {
    CardDraws draws = listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.36, 0.25, three);
    ASSERT_EQ(draws.variables.size(), 3u);
    EXPECT_EQ(draws.variables[0].name, "vth0");
    EXPECT_EQ(draws.variables[2].name, "toxe");

    // The wider bin draws vth0 alone, at sqrt(0.5 * 0.5)
    CardDraws wide = listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.5, 0.5, {"vth0"});
    EXPECT_EQ(wide.card, "nokit_model.2");
    ASSERT_EQ(wide.variables.size(), 1u);
    EXPECT_NEAR(wide.variables[0].sigma, 0.006, 1e-15);
}

TEST(CardVariables, CardsWithoutDrawsGiveNone) {
    CardDraws draws = listed_card_draws(case_path("bins_nokit.spice"), "nokit_fet", 0.39, 0.15, {});
    EXPECT_EQ(draws.card, "nokit_model.1");
    EXPECT_TRUE(draws.variables.empty());
}

TEST(CardVariables, UnknownFormNamesFileAndLine) {
    std::string message = failure([] { card_draws(case_path("card_nokit_unknown_form.spice"), "nokit_fet", 0.36, 0.25); });
    EXPECT_TRUE(mentions(message, "card_nokit_unknown_form.spice:8: ")) << message;
    EXPECT_TRUE(mentions(message, "vth0")) << message;
    EXPECT_TRUE(mentions(message, "form")) << message;

    message = failure([] { card_draws(case_path("card_nokit_quoted.spice"), "nokit_fet", 0.36, 0.25); });
    EXPECT_TRUE(mentions(message, "card_nokit_quoted.spice:9: ")) << message;
    EXPECT_TRUE(mentions(message, "form")) << message;
}

TEST(CardVariables, MissingOrGarbledSlope) {
    std::string message = failure([] { card_draws(case_path("card_nokit_no_slope.spice"), "nokit_fet", 0.36, 0.25); });
    EXPECT_TRUE(mentions(message, "card_nokit_no_slope.spice:9: ")) << message;
    EXPECT_TRUE(mentions(message, "nokit_absent_slope")) << message;

    message = failure([] { card_draws(case_path("card_nokit_slope_expression.spice"), "nokit_fet", 0.36, 0.25); });
    EXPECT_TRUE(mentions(message, "card_nokit_slope_expression.spice:2: ")) << message;
    EXPECT_TRUE(mentions(message, "not a number")) << message;
}

TEST(CardVariables, DrawnButNotListed) {
    std::string message = failure(
        [] { listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.36, 0.25, {"vth0", "voff"}); });
    EXPECT_TRUE(mentions(message, "model nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "draws toxe")) << message;
    EXPECT_TRUE(mentions(message, "card_nokit.spice:10")) << message;

    // A model that the kit lists nowhere keeps delvto, so its cards must draw nothing
    message = failure([] { listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.36, 0.25, {}); });
    EXPECT_TRUE(mentions(message, "model nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "lists no parameter")) << message;
}

TEST(CardVariables, ListedButNotDrawn) {
    std::string message = failure(
        [] { listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.36, 0.25, {"vth0", "voff", "toxe", "u0"}); });
    EXPECT_TRUE(mentions(message, "model nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "lists u0")) << message;
    EXPECT_TRUE(mentions(message, "nokit_model.1")) << message;

    message = failure([] { listed_card_draws(case_path("card_nokit.spice"), "nokit_fet", 0.5, 0.5, three); });
    EXPECT_TRUE(mentions(message, "lists voff")) << message;
    EXPECT_TRUE(mentions(message, "nokit_model.2")) << message;
}

TEST(CardVariables, MissingModelFile) {
    std::string message = failure([] { card_draws(case_path("card_nokit_absent.spice"), "nokit_fet", 0.36, 0.25); });
    EXPECT_TRUE(mentions(message, "card_nokit_absent.spice")) << message;
}

// Kit configuration
TEST(CardMismatchKit, ProjectKitListsSpecialNfet) {
    use_pdk_root();
    Kit kit = load_kit(fs::path(ETCH_SOURCE_DIR) / "config/kit.toml");
    ASSERT_EQ(kit.card_mismatch.size(), 1u);
    EXPECT_EQ(kit.card_mismatch.at("sky130_fd_pr__special_nfet_01v8"), three);
}

TEST(CardMismatchKit, NamesReadInLowerCase) {
    use_pdk_root();
    Kit kit = load_kit(case_path("kit_card_mismatch.toml"));
    EXPECT_EQ(kit.card_mismatch.at("sky130_fd_pr__special_nfet_01v8"), three);
}

TEST(CardMismatchKit, BadTablesThrow) {
    use_pdk_root();
    std::string message = failure([] { load_kit(case_path("kit_card_mismatch_unknown_key.toml")); });
    EXPECT_TRUE(mentions(message, "kit_card_mismatch_unknown_key.toml: unknown key card_mismatches")) << message;
    message = failure([] { load_kit(case_path("kit_card_mismatch_unknown_model.toml")); });
    EXPECT_TRUE(mentions(message, "card_mismatch.nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "unknown device model nokit_fet")) << message;
    message = failure([] { load_kit(case_path("kit_card_mismatch_not_list.toml")); });
    EXPECT_TRUE(mentions(message, "must list the parameters")) << message;
    message = failure([] { load_kit(case_path("kit_card_mismatch_twice.toml")); });
    EXPECT_TRUE(mentions(message, "names VTH0 twice")) << message;
    message = failure([] { load_kit(case_path("kit_corner_unknown_key.toml")); });
    EXPECT_TRUE(mentions(message, "unknown key corner.tt.voltage")) << message;
}

// The check against the 2,000-instance run
VariableStep step(const std::string& name, double vth_change_v, double idsat_change_a) {
    VariableStep out;
    out.variable = {name, true, 1};
    out.vth_change_v = vth_change_v;
    out.idsat_change_a = idsat_change_a;
    return out;
}

// Three steps whose root sum of squares is 0.02 V and 2e-6 A times the factors
std::vector<VariableStep> steps(double vth_factor, double idsat_factor) {
    return {step("vth0", 0.012 * vth_factor, -1.2e-6 * idsat_factor), step("voff", -0.016 * vth_factor, 0),
            step("toxe", 0, 1.6e-6 * idsat_factor)};
}

TEST(VariablesCheck, RootSumOfSquares) {
    VariablesCheck check = check_variables(steps(1, 1), 0.02, 2e-6, "case");
    EXPECT_NEAR(check.sigma_vth_ratio, 1, 1e-12);
    EXPECT_NEAR(check.sigma_idsat_ratio, 1, 1e-12);
    EXPECT_TRUE(check.passes);
    EXPECT_TRUE(check.message.empty());
}

TEST(VariablesCheck, JustInsideOnEachSide) {
    for (double vth : {1.0499, 0.9501})
        for (double idsat : {1.0499, 0.9501, 1.0}) {
            VariablesCheck check = check_variables(steps(vth, idsat), 0.02, 2e-6, "case");
            EXPECT_TRUE(check.passes) << vth << " " << idsat;
        }
    for (double idsat : {1.0499, 0.9501}) EXPECT_TRUE(check_variables(steps(1, idsat), 0.02, 2e-6, "case").passes);
}

TEST(VariablesCheck, JustOutsideOnEachSideFails) {
    std::cerr << "Vth just outside 5%\n";
    for (double vth : {1.0501, 0.9499}) {
        VariablesCheck check = check_variables(steps(vth, 1), 0.02, 2e-6, "special_nfet_01v8_w0.36_l0.15 at tt");
        EXPECT_FALSE(check.passes) << vth;
        EXPECT_TRUE(mentions(check.message, "special_nfet_01v8_w0.36_l0.15 at tt")) << check.message;
        EXPECT_TRUE(mentions(check.message, format_g(vth, 4) + " of sigma(Vth)")) << check.message;
        EXPECT_TRUE(mentions(check.message, "1 of sigma(Idsat)")) << check.message;
    }
    std::cerr << "Idsat just outside 5%\n";
    for (double idsat : {1.0501, 0.9499}) {
        VariablesCheck check = check_variables(steps(1, idsat), 0.02, 2e-6, "case");
        EXPECT_FALSE(check.passes) << idsat;
        EXPECT_TRUE(mentions(check.message, format_g(idsat, 4) + " of sigma(Idsat)")) << check.message;
        EXPECT_TRUE(mentions(check.message, "within 5%")) << check.message;
    }
}

TEST(VariablesCheck, ExactlyFivePercentPasses) {
    for (double factor : {1.05, 0.95}) {
        VariablesCheck vth = check_variables({step("delvto", 0.02 * factor, 2e-6)}, 0.02, 2e-6, "case");
        EXPECT_TRUE(vth.passes) << factor << " " << vth.sigma_vth_ratio;
        VariablesCheck idsat = check_variables({step("delvto", 0.02, 2e-6 * factor)}, 0.02, 2e-6, "case");
        EXPECT_TRUE(idsat.passes) << factor << " " << idsat.sigma_idsat_ratio;
    }
}

TEST(VariablesCheck, ZeroOrNonFiniteSigmaThrows) {
    const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    for (double sigma : {0.0, -0.02, nan, inf}) {
        std::string message = failure([&] { check_variables(steps(1, 1), sigma, 2e-6, "nfet_01v8_w0.42_l0.15 at tt"); });
        EXPECT_TRUE(mentions(message, "nfet_01v8_w0.42_l0.15 at tt: sigma(Vth)")) << message;
        message = failure([&] { check_variables(steps(1, 1), 0.02, sigma, "nfet_01v8_w0.42_l0.15 at tt"); });
        EXPECT_TRUE(mentions(message, "nfet_01v8_w0.42_l0.15 at tt: sigma(Idsat)")) << message;
    }
    std::string message = failure([&] { check_variables({step("voff", nan, 0)}, 0.02, 2e-6, "case"); });
    EXPECT_TRUE(mentions(message, "step of voff")) << message;
}

TEST(VariablesCheck, EmptyStepListThrows) {
    std::string message = failure([] { check_variables({}, 0.02, 2e-6, "pfet_01v8_hvt_w1_l0.15 at tt"); });
    EXPECT_TRUE(mentions(message, "pfet_01v8_hvt_w1_l0.15 at tt: no random variable")) << message;
}

// Reading the variables back for the sensitivity stage
struct Folder {
    fs::path path = fs::temp_directory_path() / ("etch_mismatch_" + std::to_string(::getpid()));
    Folder() { fs::create_directories(path / "devices"); }
    ~Folder() { fs::remove_all(path); }
};

json device_file(bool passes) {
    json variables = json::array();
    variables.push_back({{"name", "vth0"}, {"model", true}, {"step", 0.0144}, {"vth_change_v", 0.0147}, {"idsat_change_a", -3.6e-6}});
    variables.push_back({{"name", "toxe"}, {"model", true}, {"step", 6.1e-11}, {"vth_change_v", 0.014}, {"idsat_change_a", -4.5e-6}});
    return {{"corners",
             {{"tt",
               {{"random_variables", variables},
                {"variables_check", {{"sigma_vth_ratio", 0.99}, {"sigma_idsat_ratio", passes ? 1.01 : 1.2}, {"passes", passes}}}}}}}};
}

TEST(RandomVariables, ReadFromTheDeviceFile) {
    Folder folder;
    Context context;
    context.build = folder.path;
    DeviceSize size{"sky130_fd_pr__special_nfet_01v8", 0.36, 0.15};
    write_json(folder.path / "devices" / (size.id() + ".json"), device_file(true));
    auto variables = random_variables(context, size, "tt");
    ASSERT_EQ(variables.size(), 2u);
    EXPECT_EQ(variables[0].name, "vth0");
    EXPECT_TRUE(variables[0].model);
    EXPECT_DOUBLE_EQ(variables[1].step, 6.1e-11);
}

TEST(RandomVariables, MissingFileCornerOrFailedCheckThrows) {
    Folder folder;
    Context context;
    context.build = folder.path;
    DeviceSize size{"sky130_fd_pr__special_nfet_01v8", 0.36, 0.15};
    fs::path path = folder.path / "devices" / (size.id() + ".json");
    std::string message = failure([&] { random_variables(context, size, "tt"); });
    EXPECT_TRUE(mentions(message, path.string() + " does not exist")) << message;

    write_json(path, device_file(true));
    message = failure([&] { random_variables(context, size, "ss"); });
    EXPECT_TRUE(mentions(message, path.string())) << message;
    EXPECT_TRUE(mentions(message, "ss")) << message;

    write_json(path, device_file(false));
    message = failure([&] { random_variables(context, size, "tt"); });
    EXPECT_TRUE(mentions(message, path.string() + ": the random variables at tt failed their check")) << message;
    EXPECT_TRUE(mentions(message, "1.2")) << message;

    write_atomic(path, "{\"corners\": {\"tt\": {\"random_variables\": [");
    message = failure([&] { random_variables(context, size, "tt"); });
    EXPECT_TRUE(mentions(message, path.filename().string())) << message;
}

TEST(RandomVariables, TargetOfDelvtoAndOfTheModelCard) {
    Folder folder;
    Context context;
    context.build = folder.path;
    context.scope.sigma_corners = {"tt", "ss"};
    for (const auto& corner : context.scope.sigma_corners)
        write_atomic(context.models_path(corner, true), ".include " + case_path("card_nokit.spice").string() + "\n");
    write_atomic(context.models_path("ff", true), ".include " + case_path("card_nokit_rebinned.spice").string() + "\n");
    Device device;
    device.name = "X3";
    device.model = "nokit_fet";
    device.w_um = 0.36;
    device.l_um = 0.25;
    EXPECT_EQ(variable_target(context, device, "xdut", {"vth0", true, 0.01}), "xdut.x3:nokit_model.1");
    EXPECT_EQ(variable_target(context, device, "xdut", {"delvto", false, 0.01}), device.inner("xdut"));
    EXPECT_EQ(variable_target(context, device, "xdut", {"delvto", false, 0.01}), "m.xdut.x3.mnokit_fet");

    // Corners that bind different cards can't share one target, in either order
    context.scope.sigma_corners = {"tt", "ff"};
    std::string message = failure([&] { variable_target(context, device, "xdut", {"vth0", true, 0.01}); });
    EXPECT_TRUE(mentions(message, "nokit_model.1 and nokit_model.7")) << message;
    context.scope.sigma_corners = {"ff", "tt"};
    message = failure([&] { variable_target(context, device, "xdut", {"vth0", true, 0.01}); });
    EXPECT_TRUE(mentions(message, "nokit_model.7 and nokit_model.1")) << message;
}

}  // namespace
}  // namespace etch
