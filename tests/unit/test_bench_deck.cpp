#include "cells.h"
#include "deck.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

TEST(BenchDeck, RampTimeFromTableSlew)
{
    liberty::Thresholds thresholds;
    EXPECT_NEAR(ramp_time(0.1e-9, thresholds, true), 0.16667e-9, 1e-14);
    EXPECT_NEAR(ramp_time(0.1e-9, thresholds, false), 0.16667e-9, 1e-14);

    thresholds.slew_derate = 0.5;
    EXPECT_NEAR(ramp_time(0.1e-9, thresholds, true), 0.083333e-9, 1e-14);

    thresholds.slew_lower_fall = 0.1;
    thresholds.slew_upper_fall = 0.9;
    thresholds.slew_derate = 0.7;
    EXPECT_NEAR(ramp_time(0.1e-9, thresholds, false), 0.0875e-9, 1e-14);
    EXPECT_NEAR(ramp_time(0.1e-9, thresholds, true), 0.11667e-9, 1e-14);
}

TEST(BenchDeck, TemplateNeedsEveryValueAndEveryPlace)
{
    EXPECT_EQ(fill_template("* {{A}} and {{B}}\n", {{"A", "one"}, {"B", "two"}}, "probe"), "* one and two\n");

    std::string unfilled = error_of([] { fill_template("* {{A}} {{C}}\n", {{"A", "one"}}, "probe"); });
    EXPECT_NE(unfilled.find("{{C}}"), std::string::npos) << unfilled;

    std::string unused = error_of([] { fill_template("* {{A}}\n", {{"A", "one"}, {"B", "two"}}, "probe"); });
    EXPECT_NE(unused.find("{{B}}"), std::string::npos) << unused;
}

TEST(BenchDeck, DelayDeckHoldsTheSideInputAndNamesEveryPoint)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    const CellDescription* nand = set.find_cell("sky130_fd_sc_hd__nand2_1");
    ASSERT_NE(nand, nullptr);

    DeckSetup setup;
    setup.models = "/kit/models.lib";
    setup.models_section = "tt";
    setup.netlist = "/cells/nand2_1.spice";
    setup.conditions.vdd = 1.8;
    setup.conditions.temperature = 25.0;

    const Arc& arc = nand->arcs.at(0);
    Deck deck = delay_deck(read_file_text(source_path("decks/delay_arc.spice")), *nand, arc,
                           arc.side_states.at(0), setup);

    EXPECT_EQ(deck.name, "sky130_fd_sc_hd__nand2_1.A-Y.B1");
    EXPECT_EQ(deck.text.rfind("* acbench delay arc", 0), 0u);
    EXPECT_NE(deck.text.find(".lib /kit/models.lib tt\n"), std::string::npos);
    EXPECT_NE(deck.text.find("\nv_b B 0 1.8\n"), std::string::npos);
    EXPECT_EQ(deck.text.find("{{"), std::string::npos);
    EXPECT_EQ(deck.expected.size(), 6 * nand->slew_index.size() * nand->load_index.size());
    EXPECT_EQ(deck.expected.back(),
              point_name("settled_second", nand->slew_index.size() - 1, nand->load_index.size() - 1));
}

TEST(BenchDeck, CapacitanceIsMeasuredUnderEachArcsSideState)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    std::vector<CapacitanceMeasurement> measurements =
        capacitance_measurements(*set.find_cell("sky130_fd_sc_hd__nand2_1"));

    ASSERT_EQ(measurements.size(), 2u);
    EXPECT_EQ(measurements[0].pin, "A");
    EXPECT_EQ(measurements[0].side, (SideState{{"B", 1}}));
    EXPECT_EQ(measurements[1].pin, "B");
    EXPECT_EQ(measurements[1].side, (SideState{{"A", 1}}));
}
