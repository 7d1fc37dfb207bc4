// Model bin tests
#include "bins.hpp"
#include "helpers.hpp"
#include "kit.hpp"
#include "pool.hpp"

#include <cmath>
#include <set>
#include <unistd.h>

#include <gtest/gtest.h>

namespace etch {
namespace {

// bins_nokit.spice: nokit_fet uses nokit_model, with .1 serving W 0.36 to 0.42 um and .2 serving
// W 0.42 to 1 um, both at L 0.15 to 1 um. It includes its card file twice, and that file also holds
// nokit_model_hv.1, which spans both bins, so a card read twice or a loose name match would give two bins.
const fs::path nokit_cards = case_path("bins_nokit.spice");

// Bins of the made-up kit
TEST(ModelBin, WidthInsideABin) {
    ModelBin bin = model_bin(nokit_cards, "nokit_fet", 0.39, 0.15);
    EXPECT_EQ(bin.card, "nokit_model.1");
    EXPECT_DOUBLE_EQ(bin.lmin_um, 0.15);
    EXPECT_DOUBLE_EQ(bin.lmax_um, 1);
    EXPECT_DOUBLE_EQ(bin.wmin_um, 0.36);
    EXPECT_DOUBLE_EQ(bin.wmax_um, 0.42);
}

TEST(ModelBin, WidthAtABinEdgeBelongsToTheUpperBin) {
    ModelBin bin = model_bin(nokit_cards, "nokit_fet", 0.42, 0.15);
    EXPECT_EQ(bin.card, "NOKIT_MODEL.2");
    EXPECT_DOUBLE_EQ(bin.wmin_um, 0.42);
    EXPECT_DOUBLE_EQ(bin.wmax_um, 1);
}

TEST(ModelBin, NamesAreCaseInsensitive) {
    EXPECT_EQ(model_bin(nokit_cards, "NOKIT_FET", 0.65, 0.15).card, "NOKIT_MODEL.2");
    EXPECT_EQ(model_bin(nokit_cards, "Nokit_Model", 0.65, 0.15).card, "NOKIT_MODEL.2");
}

TEST(ModelBin, WidthJustUnderTheLowestBin) {
    std::string message = failure([] { model_bin(nokit_cards, "nokit_fet", 0.3589, 0.15); });
    EXPECT_TRUE(mentions(message, "nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "W = 0.3589 um, L = 0.15 um")) << message;
}

TEST(ModelBin, WidthAtTheTopEdgeIsInside) {
    EXPECT_EQ(model_bin(nokit_cards, "nokit_fet", 1, 0.15).card, "NOKIT_MODEL.2");
    std::string message = failure([] { model_bin(nokit_cards, "nokit_fet", 1.0011, 0.15); });
    EXPECT_TRUE(mentions(message, "W = 1.0011 um")) << message;
}

TEST(ModelBin, UnknownModel) {
    std::string message = failure([] { model_bin(nokit_cards, "nokit_pfet", 0.42, 0.15); });
    EXPECT_TRUE(mentions(message, "nokit_pfet")) << message;
    EXPECT_TRUE(mentions(message, "bins_nokit.spice")) << message;
}

// Faulty cards
TEST(ModelBin, CardWithoutWmax) {
    std::string message = failure([] { model_bin(case_path("bins_nokit_no_wmax.spice"), "nokit_model", 0.42, 0.15); });
    EXPECT_TRUE(mentions(message, "nokit_model.1")) << message;
    EXPECT_TRUE(mentions(message, "bins_nokit_no_wmax.spice")) << message;
    EXPECT_TRUE(mentions(message, "no wmax")) << message;
}

TEST(ModelBin, OverlappingCardsTakeTheLast) {
    // ngspice binds a size that two cards hold to the card defined last
    EXPECT_EQ(model_bin(case_path("bins_nokit_overlap.spice"), "nokit_model", 0.41, 0.15).card, "nokit_model.2");
    EXPECT_EQ(model_bin(case_path("bins_nokit_overlap.spice"), "nokit_model", 0.38, 0.15).card, "nokit_model.1");
}

TEST(ModelBin, GarbledNumber) {
    std::string message = failure([] { model_bin(case_path("bins_nokit_garbled.spice"), "nokit_model", 0.42, 0.15); });
    EXPECT_TRUE(mentions(message, "bins_nokit_garbled.spice")) << message;
    EXPECT_TRUE(mentions(message, "3..6e-7")) << message;
}

TEST(ModelBin, MissingInclude) {
    std::string message =
        failure([] { model_bin(case_path("bins_nokit_missing_include.spice"), "nokit_fet", 0.42, 0.15); });
    EXPECT_TRUE(mentions(message, "nokit_fet")) << message;
    EXPECT_TRUE(mentions(message, "bins_nokit_absent.spice")) << message;
}

// Cards inside the subcircuit, in both orders: .1 serves W 0.36 to 0.42 um and .2 serves W 0.42 to 1 um
const fs::path inner_cards = case_path("bins_nokit_inner.spice");
const fs::path reversed_cards = case_path("bins_nokit_inner_reversed.spice");

TEST(ModelBinInner, SharedEdgeTakesTheCardBeginningThere) {
    for (const auto& cards : {inner_cards, reversed_cards}) {
        ModelBin bin = model_bin(cards, "nokit_fet", 0.42, 0.15);
        EXPECT_EQ(bin.card, "nokit_model.2") << cards.filename();
        EXPECT_DOUBLE_EQ(bin.wmin_um, 0.42);
        EXPECT_DOUBLE_EQ(bin.wmax_um, 1);
    }
}

TEST(ModelBinInner, JustUnderTheEdgeTakesTheLowerCard) {
    for (const auto& cards : {inner_cards, reversed_cards}) {
        EXPECT_EQ(model_bin(cards, "nokit_fet", 0.4185, 0.15).card, "nokit_model.1") << cards.filename();
        EXPECT_EQ(model_bin(cards, "nokit_fet", 0.4195, 0.15).card, "nokit_model.1") << cards.filename();
    }
}

TEST(ModelBinInner, JustOverTheEdgeTakesTheUpperCard) {
    for (const auto& cards : {inner_cards, reversed_cards}) {
        EXPECT_EQ(model_bin(cards, "nokit_fet", 0.4205, 0.15).card, "nokit_model.2") << cards.filename();
        EXPECT_EQ(model_bin(cards, "nokit_fet", 0.4215, 0.15).card, "nokit_model.2") << cards.filename();
    }
}

TEST(ModelBinInner, OuterEdgesHaveNoMargin) {
    EXPECT_EQ(model_bin(inner_cards, "nokit_fet", 0.36, 0.15).card, "nokit_model.1");
    EXPECT_EQ(model_bin(inner_cards, "nokit_fet", 0.9995, 0.15).card, "nokit_model.2");
    for (double w : {0.3595, 1.0, 1.0005}) {
        std::string message = failure([&] { model_bin(inner_cards, "nokit_fet", w, 0.15); });
        EXPECT_TRUE(mentions(message, "W = " + format_g(w, 6) + " um")) << message;
    }
}

// Sizes written as expressions get the 1e-3 um margin at both ends, and the card defined last wins
TEST(ModelBinInner, ExpressionSizesTakeTheLastCard) {
    EXPECT_EQ(model_bin(inner_cards, "nokit_fet", 0.4195, 0.15, SizeText::expressions).card, "nokit_model.2");
    EXPECT_EQ(model_bin(reversed_cards, "nokit_fet", 0.4195, 0.15, SizeText::expressions).card, "nokit_model.1");
    EXPECT_EQ(model_bin(reversed_cards, "nokit_fet", 0.42, 0.15, SizeText::expressions).card, "nokit_model.1");
    EXPECT_EQ(model_bin(inner_cards, "nokit_fet", 1.0005, 0.15, SizeText::expressions).card, "nokit_model.2");
}

// ngspice itself, told apart by threshold: vth0 0.3 V reads about 0.5 V and vth0 0.6 V about 0.8 V
TEST(ModelBinInner, NgspiceTakesTheSameCards) {
    std::string pattern = (fs::temp_directory_path() / "etch_bins_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    fs::path folder = pattern;
    Pool pool(PoolOptions{folder / "cache", folder / "run", "decks/spiceinit", 4, "", true});

    // Write one run per card order, width and way of giving the width
    struct Probe {
        fs::path cards;
        double w_um;
        SizeText sizes;
    };
    std::vector<Probe> probes;
    std::vector<Job> jobs;
    std::string deck = read_text(case_path("bins_nokit_probe.sp"));
    for (const auto& cards : {inner_cards, reversed_cards})
        for (double w : {0.4185, 0.4195, 0.42, 0.4205, 0.4215})
            for (SizeText sizes : {SizeText::numbers, SizeText::expressions}) {
                std::string wn = format_g(w, 12);
                bool numbers = sizes == SizeText::numbers;
                std::string name = cards.stem().string() + "_w" + wn + (numbers ? "_numbers" : "_expressions");
                jobs.push_back({name,
                                fill_template(deck, {{"wn", wn}, {"width", numbers ? wn : "{wn}"}, {"cards", cards.string()}}),
                                {"vth"}});
                probes.push_back({cards, w, sizes});
            }
    auto results = pool.run(jobs, "test");
    fs::remove_all(folder);

    // Compare the card each run took with model_bin
    std::set<std::string> seen;
    for (size_t i = 0; i < jobs.size(); ++i) {
        double vth = results[i].values.at("vth");
        bool lower = std::abs(vth - 0.5) < 0.05, upper = std::abs(vth - 0.8) < 0.05;
        ASSERT_NE(lower, upper) << jobs[i].name << ": threshold " << vth << " V matches neither card";
        std::string ran = lower ? "nokit_model.1" : "nokit_model.2";
        seen.insert(ran);
        const Probe& probe = probes[i];
        EXPECT_EQ(ran, model_bin(probe.cards, "nokit_fet", probe.w_um, 0.15, probe.sizes).card) << jobs[i].name;
    }
    EXPECT_EQ(seen.size(), 2u);
}

// Room for a width step
const ModelBin wide_bin{"nokit_model.2", 0.15, 1, 0.42, 1};

TEST(WidthRoom, AtTheBinMinimumOnlyUp) {
    WidthRoom room = width_room(wide_bin, 0.42, 0.02);
    EXPECT_FALSE(room.down);
    EXPECT_TRUE(room.up);
}

TEST(WidthRoom, InTheMiddleBothWays) {
    WidthRoom room = width_room(wide_bin, 0.65, 0.02);
    EXPECT_TRUE(room.down);
    EXPECT_TRUE(room.up);
}

TEST(WidthRoom, AStepOntoAnEdgeLeavesNoRoom) {
    // A step that lands on the bin's edge could be bound to the neighbouring card
    EXPECT_FALSE(width_room(wide_bin, 0.44, 0.02).down);
    EXPECT_TRUE(width_room(wide_bin, 0.4411, 0.02).down);
}

TEST(WidthRoom, JustUnderWmaxMinusTheStepBothWays) {
    WidthRoom room = width_room(wide_bin, 0.9789, 0.02);
    EXPECT_TRUE(room.down);
    EXPECT_TRUE(room.up);
}

TEST(WidthRoom, AtOrPastWmaxMinusTheStepOnlyDown) {
    WidthRoom at = width_room(wide_bin, 0.98, 0.02);
    EXPECT_TRUE(at.down);
    EXPECT_FALSE(at.up);
    WidthRoom past = width_room(wide_bin, 0.985, 0.02);
    EXPECT_TRUE(past.down);
    EXPECT_FALSE(past.up);
}

// The kit's own tt cards, written by the test from the kit that config/kit.toml names; a kit that can't be read fails
fs::path kit_cards() {
    static fs::path path;
    if (path.empty()) {
        Kit kit = load_kit(fs::path(ETCH_SOURCE_DIR) / "config/kit.toml");
        fs::path folder = fs::temp_directory_path() / ("etch_bins_kit_" + std::to_string(getpid()));
        fs::create_directories(folder);
        path = folder / "tt.spice";
        write_atomic(path, model_cards(kit, "tt"));
    }
    return path;
}

TEST(ModelBinKit, WidthsAtAndInsideTheirBins) {
    fs::path cards = kit_cards();

    ModelBin nfet = model_bin(cards, "sky130_fd_pr__nfet_01v8", 0.42, 0.15);
    EXPECT_NEAR(nfet.wmin_um, 0.42, 1e-9);
    WidthRoom nfet_room = width_room(nfet, 0.42, 0.02);
    EXPECT_FALSE(nfet_room.down);
    EXPECT_TRUE(nfet_room.up);

    // W = 1 um ends one pfet_01v8_hvt bin and begins the next; ngspice binds it to the one beginning there
    ModelBin pfet_at_edge = model_bin(cards, "sky130_fd_pr__pfet_01v8_hvt", 1, 0.15);
    EXPECT_EQ(pfet_at_edge.card, "phighvt_model.32");
    EXPECT_NEAR(pfet_at_edge.wmin_um, 1, 1e-9);
    EXPECT_NEAR(pfet_at_edge.wmax_um, 3, 1e-9);
    WidthRoom edge_room = width_room(pfet_at_edge, 1, 0.02);
    EXPECT_FALSE(edge_room.down);
    EXPECT_TRUE(edge_room.up);

    ModelBin pfet_inside = model_bin(cards, "sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15);
    WidthRoom inside_room = width_room(pfet_inside, 0.64, 0.02);
    EXPECT_TRUE(inside_room.down);
    EXPECT_TRUE(inside_room.up);
}

TEST(ModelBinKit, LengthEdgeAndExpressionWidth) {
    fs::path cards = kit_cards();

    // L = 0.18 um begins phighvt_model.39, which is defined before .40 that ends there
    EXPECT_EQ(model_bin(cards, "sky130_fd_pr__pfet_01v8_hvt", 0.8, 0.18).card, "phighvt_model.39");

    // The regression's netlist gives W as {w_x0}, and there W = 1 um stays in the card defined last
    ModelBin bin = model_bin(cards, "sky130_fd_pr__pfet_01v8_hvt", 1, 0.15, SizeText::expressions);
    EXPECT_EQ(bin.card, "phighvt_model.40");
    EXPECT_TRUE(width_room(bin, 1, 0.02).down);
}

}  // namespace
}  // namespace etch
