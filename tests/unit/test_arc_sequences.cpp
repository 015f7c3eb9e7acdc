#include "arc_sequences.h"
#include "cells.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <regex>
#include <sstream>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace {

DeckSetup tt_setup()
{
    DeckSetup setup;
    setup.models = "/kit/models.lib";
    setup.models_section = "tt";
    setup.netlist = "/cells/cell.spice";
    setup.conditions.vdd = 1.8;
    setup.conditions.temperature = 25.0;
    return setup;
}

// A copy with a one-point grid, so that every result name is _0_0
CellDescription one_point(const CellDescription& cell)
{
    CellDescription copy = cell;
    copy.slew_index = {0.1e-9};
    copy.load_index = {0.01e-12};
    return copy;
}

std::string sequence_template()
{
    return read_file_text(source_path("decks/arc_sequence.spice"));
}

// The pwl of the first alter of a source, as time and level pairs
std::vector<std::pair<double, double>> waveform(const std::string& text, const std::string& source)
{
    std::string key = "alter @" + source + "[pwl] = [";
    std::size_t start = text.find(key);
    if (start == std::string::npos)
        throw std::runtime_error("no " + key);
    std::size_t end = text.find(']', start);
    std::istringstream values(text.substr(start + key.size(), end - start - key.size()));
    std::vector<std::pair<double, double>> points;
    double time = 0.0, level = 0.0;
    while (values >> time >> level)
        points.push_back({time, level});
    return points;
}

// The time at which a waveform first leaves its starting level
double first_change(const std::vector<std::pair<double, double>>& points)
{
    for (const auto& [time, level] : points) {
        if (level != points.front().second)
            return time;
    }
    return INFINITY;
}

// The last point before the waveform reaches level, i.e. its ramp's start
double ramp_start_to(const std::vector<std::pair<double, double>>& points, double level, int count)
{
    for (std::size_t k = 1; k < points.size(); ++k) {
        if (points[k].second == level && points[k - 1].second != level && --count == 0)
            return points[k - 1].first;
    }
    return INFINITY;
}

Results register_results(double vdd)
{
    return {{"before_rise_0_0", 0.0},      {"cell_rise_0_0", 300e-12},   {"rise_transition_0_0", 80e-12},
            {"after_rise_0_0", vdd},        {"cell_fall_0_0", 350e-12},   {"fall_transition_0_0", 60e-12},
            {"after_fall_0_0", 0.0},        {"before_clear_0_0", vdd},    {"clear_fall_0_0", 400e-12},
            {"clear_transition_0_0", 70e-12}, {"after_clear_0_0", 0.001}};
}

Results enable_results(double vdd)
{
    return {{"before_rise_0_0", 0.0}, {"cell_rise_0_0", 120e-12}, {"rise_transition_0_0", 90e-12},
            {"after_rise_0_0", vdd},  {"before_fall_0_0", vdd},   {"cell_fall_0_0", 100e-12},
            {"fall_transition_0_0", 50e-12}, {"after_fall_0_0", 0.0}};
}

}  // namespace

TEST(ArcSequences, WaveformRampsMustFollowEachOther)
{
    Waveform wave(0.0);
    wave.ramp(1e-9, 0.1e-9, 1.8);
    EXPECT_EQ(wave.pwl(), "[ 0 0 1e-09 0 1.1e-09 1.8 ]");
    EXPECT_NE(error_of([&] { wave.ramp(1.05e-9, 0.1e-9, 0.0); }), "");
    EXPECT_NE(error_of([&] { wave.ramp(2e-9, 0.0, 0.0); }), "");
}

TEST(ArcSequences, RegisterDeckStartsFromResetAndCountsAfterIt)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__dfrtp_2"));
    Deck deck = register_deck(sequence_template(), cell, tt_setup());

    // RESET_B low at time 0, released before the first clock edge
    auto reset = waveform(deck.text, "v_reset_b");
    auto clock = waveform(deck.text, "v_clk");
    ASSERT_FALSE(reset.empty());
    EXPECT_EQ(reset.front().second, 0.0);
    double released = first_change(reset);
    EXPECT_LT(released + 0.5e-9, first_change(clock));

    // every delay and transition counts only after the release
    std::regex delay(R"(meas tran \w+ trig .* td=(\S+) targ .* td=(\S+))");
    int measures = 0;
    std::istringstream lines(deck.text);
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (!std::regex_search(line, match, delay))
            continue;
        ++measures;
        EXPECT_GT(std::stod(match[1]), released) << line;
        EXPECT_GT(std::stod(match[2]), released) << line;
    }
    EXPECT_EQ(measures, 6);

    // the rising edge is the second clock edge, after D rose
    auto data = waveform(deck.text, "v_d");
    EXPECT_LT(ramp_start_to(data, 1.8, 1), ramp_start_to(clock, 1.8, 2));
    EXPECT_NE(deck.text.find("cell_rise_0_0 trig v(CLK) val=0.9 rise=1 td=" +
                             spice_number(ramp_start_to(clock, 1.8, 2))),
              std::string::npos);
    EXPECT_EQ(deck.expected.size(), 11u);
}

TEST(ArcSequences, RegisterDeckWithoutResetClocksAKnownValueFirst)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__dfxtp_1"));
    Deck deck = register_deck(sequence_template(), cell, tt_setup());
    EXPECT_EQ(deck.text.find("v_reset_b"), std::string::npos);

    // a clock edge with D low comes before D first rises
    auto clock = waveform(deck.text, "v_clk");
    auto data = waveform(deck.text, "v_d");
    EXPECT_LT(first_change(clock), first_change(data));
    EXPECT_EQ(deck.expected.size(), 7u);
}

TEST(ArcSequences, RegisterTablesFillEachArc)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__dfrtp_2"));
    Conditions conditions = tt_setup().conditions;
    conditions.thresholds.slew_derate = 0.5;
    Deck deck{"probe", "", {}};

    std::vector<ArcTables> tables = register_tables(deck, cell, conditions, register_results(1.8));
    ASSERT_EQ(tables.size(), 2u);
    EXPECT_DOUBLE_EQ(tables[0].cell_rise[0][0], 300e-12);
    EXPECT_DOUBLE_EQ(tables[0].cell_fall[0][0], 350e-12);
    EXPECT_DOUBLE_EQ(tables[0].rise_transition[0][0], 160e-12);
    EXPECT_DOUBLE_EQ(tables[0].fall_transition[0][0], 120e-12);

    // the clear arc has only its falling tables
    EXPECT_TRUE(tables[1].cell_rise.empty());
    EXPECT_TRUE(tables[1].rise_transition.empty());
    EXPECT_DOUBLE_EQ(tables[1].cell_fall[0][0], 400e-12);
    EXPECT_DOUBLE_EQ(tables[1].fall_transition[0][0], 140e-12);
}

TEST(ArcSequences, RegisterTablesFailOnAnUnsettledOrMissingResult)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__dfrtp_2"));
    Conditions conditions = tt_setup().conditions;
    Deck deck{"probe", "", {}};

    // Q still high when the rising edge starts: the known 0 was not clocked in
    Results results = register_results(1.8);
    results["before_rise_0_0"] = 1.8;
    std::string message = error_of([&] { register_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("before_rise"), std::string::npos) << message;

    // just past the 1% settling allowance
    results = register_results(1.8);
    results["after_clear_0_0"] = 0.0181;
    message = error_of([&] { register_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("after_clear"), std::string::npos) << message;
    results["after_clear_0_0"] = 0.0179;
    EXPECT_EQ(error_of([&] { register_tables(deck, cell, conditions, results); }), "");

    results = register_results(1.8);
    results.erase("clear_fall_0_0");
    message = error_of([&] { register_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("no result clear_fall_0_0"), std::string::npos) << message;
}

TEST(ArcSequences, EnableDeckHoldsTheOutputAtTheOtherRail)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__ebufn_2"));
    const Arc& arc = cell.arcs.at(1);
    Deck deck = enable_deck(sequence_template(), cell, arc, tt_setup());

    // the held rail is 0 until the rising enable edge and 1.8 V before the falling one
    auto rail = waveform(deck.text, "v_hold_rail");
    auto enable = waveform(deck.text, "v_te_b");
    double rise_edge = ramp_start_to(enable, 0.0, 1);
    double fall_edge = ramp_start_to(enable, 0.0, 2);
    ASSERT_LT(rise_edge, fall_edge);
    EXPECT_EQ(rail.front().second, 0.0);
    EXPECT_GT(first_change(rail), rise_edge);
    EXPECT_LT(first_change(rail), fall_edge);

    // the switch opens where the enable ramp crosses 50%, 0.0833 ns into it
    auto hold = waveform(deck.text, "v_hold_control");
    EXPECT_NEAR(ramp_start_to(hold, 0.0, 1) + 5e-12, rise_edge + 0.08333e-9, 1e-14);
    EXPECT_NEAR(ramp_start_to(hold, 0.0, 2) + 5e-12, fall_edge + 0.08333e-9, 1e-14);
    EXPECT_NE(deck.text.find("before_rise_0_0 find v(Z) at=" + spice_number(rise_edge + 0.166666667e-9 / 2.0)),
              std::string::npos);
    EXPECT_NE(deck.text.find("s_hold Z hold_rail hold_control 0 hold_switch"), std::string::npos);
    EXPECT_NE(deck.text.find("cell_rise_0_0 trig v(TE_B) val=0.9 fall=1 td=" + spice_number(rise_edge)),
              std::string::npos);
}

TEST(ArcSequences, EnableTablesFailFromTheWrongRail)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    CellDescription cell = one_point(*set.find_cell("sky130_fd_sc_hd__ebufn_2"));
    Conditions conditions = tt_setup().conditions;
    Deck deck{"probe", "", {}};

    ArcTables tables = enable_tables(deck, cell, conditions, enable_results(1.8));
    EXPECT_DOUBLE_EQ(tables.cell_rise[0][0], 120e-12);
    EXPECT_DOUBLE_EQ(tables.cell_fall[0][0], 100e-12);
    EXPECT_DOUBLE_EQ(tables.fall_transition[0][0], 50e-12);

    // a rising enable edge that starts high was measured from the wrong rail
    Results results = enable_results(1.8);
    results["before_rise_0_0"] = 1.8;
    std::string message = error_of([&] { enable_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("before_rise"), std::string::npos) << message;

    // just inside and just past 10% of the supply
    results = enable_results(1.8);
    results["before_fall_0_0"] = 1.63;
    EXPECT_EQ(error_of([&] { enable_tables(deck, cell, conditions, results); }), "");
    results["before_fall_0_0"] = 1.61;
    message = error_of([&] { enable_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("before_fall"), std::string::npos) << message;

    results = enable_results(1.8);
    results["fall_transition_0_0"] = NAN;
    message = error_of([&] { enable_tables(deck, cell, conditions, results); });
    EXPECT_NE(message.find("not positive"), std::string::npos) << message;
}
