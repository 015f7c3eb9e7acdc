#include "constraint_check.h"

#include "cells.h"
#include "runner.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::contains;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

// off the 0.01, 0.2, 0.6, 1.5 ns grid in both axes, the second in the last
// interval
const std::vector<SlewPair> pairs = {{0.1 * ns, 0.4 * ns}, {1.1 * ns, 0.9 * ns}};

// CLK down the rows, D across, every corner of every cell different
liberty::Table grid_table(bool related_first)
{
    std::vector<double> index = {0.01 * ns, 0.2 * ns, 0.6 * ns, 1.5 * ns};
    std::vector<std::vector<double>> values = {{0.05, 0.10, 0.20, 0.40},
                                               {0.02, 0.08, 0.15, 0.33},
                                               {-0.03, 0.04, 0.12, 0.28},
                                               {-0.09, -0.01, 0.07, 0.22}};
    liberty::Table table;
    table.variables = {"related_pin_transition", "constrained_pin_transition"};
    table.index_1 = index;
    table.index_2 = index;
    table.values.assign(4, std::vector<double>(4));
    for (std::size_t clock = 0; clock < 4; ++clock) {
        for (std::size_t data = 0; data < 4; ++data) {
            if (related_first)
                table.values[clock][data] = values[clock][data] * ns;
            else
                table.values[data][clock] = values[clock][data] * ns;
        }
    }
    if (!related_first)
        std::swap(table.variables[0], table.variables[1]);
    return table;
}

// Passes at and above boundary, as a flip-flop's setup or hold does
std::vector<bool> outcomes(const std::vector<double>& offsets, double boundary)
{
    std::vector<bool> passed;
    for (double offset : offsets)
        passed.push_back(offset >= boundary);
    return passed;
}

}  // namespace

// 100 ps: 5% is 5 ps. 20 ps: 5% is 1 ps, so the 2 ps floor holds.
TEST(ConstraintCheck, AllowanceShareAndFloor)
{
    EXPECT_LT(check_ratio(104.9 * ps, 100 * ps), 1.0);
    EXPECT_GT(check_ratio(105.1 * ps, 100 * ps), 1.0);
    EXPECT_LT(check_ratio(95.1 * ps, 100 * ps), 1.0);
    EXPECT_GT(check_ratio(94.9 * ps, 100 * ps), 1.0);

    EXPECT_LT(check_ratio(21.9 * ps, 20 * ps), 1.0);
    EXPECT_GT(check_ratio(22.1 * ps, 20 * ps), 1.0);
    EXPECT_LT(check_ratio(-31.9 * ps, -30 * ps), 1.0);
    EXPECT_GT(check_ratio(-32.1 * ps, -30 * ps), 1.0);
    EXPECT_NEAR(check_ratio(-32.0 * ps, -30 * ps), 1.0, 1e-9);
}

TEST(ConstraintCheck, WorstOfTwoInBothOrders)
{
    EXPECT_DOUBLE_EQ(worst_signed({-3.0, 2.0}), -3.0);
    EXPECT_DOUBLE_EQ(worst_signed({2.0, -3.0}), -3.0);
    EXPECT_DOUBLE_EQ(worst_signed({3.0, -2.0}), 3.0);
    EXPECT_DOUBLE_EQ(worst_signed({-2.0, 3.0}), 3.0);
    EXPECT_FALSE(error_of([] { worst_signed({}); }).empty());

    // two setup rise rows, worse first and then second
    CheckRow small{"setup", "rise", pairs[0], 101 * ps, 100 * ps};
    CheckRow large{"setup", "rise", pairs[1], 44 * ps, 50 * ps};
    std::vector<CheckRow> others = {{"setup", "fall", pairs[0], 10 * ps, 10 * ps},
                                    {"hold", "rise", pairs[0], -10 * ps, -10 * ps},
                                    {"hold", "fall", pairs[0], -10 * ps, -10 * ps}};
    for (bool large_first : {true, false}) {
        std::vector<CheckRow> rows = others;
        rows.push_back(large_first ? large : small);
        rows.push_back(large_first ? small : large);
        std::string figures = check_figures(rows, false);
        EXPECT_TRUE(contains(figures, "setup_rise_error_pct = -12.000\n")) << figures;
        EXPECT_TRUE(contains(figures, "setup_rise_error_ps = -6.000\n")) << figures;
        EXPECT_TRUE(contains(figures, "hold_fall_error_ps = 0.000\n")) << figures;
        EXPECT_TRUE(contains(figures, "setup_hold_ratio = 2.4000\n")) << figures;
    }

    EXPECT_TRUE(contains(error_of([&] { check_figures({small, large}, false); }), "no setup fall rows"));
}

// Recovery and removal go into their own ratio, never into setup and hold's
TEST(ConstraintCheck, RecoveryAndRemovalRatioApart)
{
    std::vector<CheckRow> setup_hold = {{"setup", "rise", pairs[0], 100 * ps, 100 * ps},
                                        {"setup", "fall", pairs[0], 101 * ps, 100 * ps},
                                        {"hold", "rise", pairs[0], -10 * ps, -10 * ps},
                                        {"hold", "fall", pairs[0], -10 * ps, -10 * ps}};
    CheckRow recovery{"recovery", "rise", pairs[1], -30 * ps, -40 * ps};
    CheckRow removal{"removal", "rise", pairs[1], 600 * ps, 610 * ps};
    for (bool recovery_first : {true, false}) {
        std::vector<CheckRow> rows = setup_hold;
        rows.push_back(recovery_first ? recovery : removal);
        rows.push_back(recovery_first ? removal : recovery);
        std::string figures = check_figures(rows, true);
        EXPECT_TRUE(contains(figures, "setup_hold_ratio = 0.2000\n")) << figures;
        EXPECT_TRUE(contains(figures, "recovery_removal_ratio = 5.0000\n")) << figures;
        EXPECT_TRUE(contains(figures, "recovery_rise_error_ps = 10.000\n")) << figures;
        EXPECT_TRUE(contains(figures, "removal_rise_error_pct = -1.639\n")) << figures;
    }

    std::vector<CheckRow> without_removal = setup_hold;
    without_removal.push_back(recovery);
    EXPECT_TRUE(contains(error_of([&] { check_figures(without_removal, true); }), "no removal rise rows"));
    EXPECT_TRUE(contains(error_of([&] { check_figures(without_removal, false); }), "no figure to go into"));
}

TEST(ConstraintCheck, SweepConvergesOnTheBoundary)
{
    SweepSettings settings;
    SweepSearch search(-1.0 * ns, 1.5 * ns, settings);
    double boundary = 0.3137 * ns;
    while (search.open())
        search.record(outcomes(search.offsets(), boundary));

    ASSERT_TRUE(search.value()) << search.failure();
    EXPECT_GE(*search.value(), boundary);
    EXPECT_LT(*search.value() - boundary, 0.5 * ps);
    // 2.5 ns in six trials: 500 ps, 71.4, 10.2, 1.46 and 0.21 ps
    EXPECT_EQ(search.steps(), 5);
    EXPECT_EQ(search.trials(), 5 * settings.count);
    EXPECT_TRUE(search.offsets().empty());
}

TEST(ConstraintCheck, SweepStopsAtItsStepLimitWithoutAValue)
{
    SweepSettings settings;
    settings.step_limit = 2;
    SweepSearch search(-1.0 * ns, 1.5 * ns, settings);
    double boundary = 0.3137 * ns;
    for (int step = 0; step < 2; ++step) {
        ASSERT_TRUE(search.open());
        search.record(outcomes(search.offsets(), boundary));
    }
    EXPECT_FALSE(search.open());
    EXPECT_FALSE(search.value());
    EXPECT_TRUE(contains(search.failure(), "after 2 steps")) << search.failure();
    EXPECT_FALSE(error_of([&] { search.record({true}); }).empty());
}

TEST(ConstraintCheck, SweepWithoutAFailThenPassFails)
{
    SweepSettings settings;
    for (double boundary : {-2.0 * ns, 2.0 * ns}) {
        SweepSearch search(-1.0 * ns, 1.5 * ns, settings);
        search.record(outcomes(search.offsets(), boundary));
        EXPECT_FALSE(search.open());
        EXPECT_FALSE(search.value());
        EXPECT_TRUE(contains(search.failure(), "no fail followed by a pass")) << search.failure();
    }

    // passes below, fails above
    SweepSearch reversed(-1.0 * ns, 1.5 * ns, settings);
    std::vector<bool> passed;
    for (double offset : reversed.offsets())
        passed.push_back(offset < 0.2 * ns);
    reversed.record(passed);
    EXPECT_FALSE(reversed.value());
    EXPECT_FALSE(reversed.failure().empty());

    SweepSearch short_step(-1.0 * ns, 1.5 * ns, settings);
    EXPECT_FALSE(error_of([&] { short_step.record({false, true}); }).empty());
}

// A pass at the low end before the first fail does not bound the answer
TEST(ConstraintCheck, SweepTakesTheFirstPassAfterAFail)
{
    SweepSettings settings;
    settings.count = 5;
    SweepSearch search(0.0, 4 * ns, settings);
    search.record({true, false, false, true, true});
    ASSERT_TRUE(search.open());
    EXPECT_DOUBLE_EQ(search.low(), 2 * ns);
    EXPECT_DOUBLE_EQ(search.high(), 3 * ns);
    std::vector<double> next = search.offsets();
    ASSERT_EQ(next.size(), 5u);
    EXPECT_NEAR(next.front(), 2 * ns + 1 * ns / 6, 1e-21);
    EXPECT_NEAR(next.back(), 3 * ns - 1 * ns / 6, 1e-21);
}

TEST(ConstraintCheck, GarbledOrMissingMeasureFails)
{
    std::map<std::string, double> values = {
        {"q_start_3", 0.01}, {"q_end_3", 1.79}, {"q_peak_3", 1.8}, {"crossed_3", 1.0}, {"delay_3", 350e-12}};
    TrialOutcome outcome = read_trial(values, 3, "deck");
    EXPECT_TRUE(outcome.crossed);
    EXPECT_DOUBLE_EQ(outcome.delay, 350e-12);
    EXPECT_DOUBLE_EQ(outcome.peak, 1.8);

    std::map<std::string, double> missing = values;
    missing.erase("delay_3");
    EXPECT_TRUE(contains(error_of([&] { read_trial(missing, 3, "deck"); }), "no result delay_3"));

    std::map<std::string, double> half = values;
    half["crossed_3"] = 0.5;
    EXPECT_TRUE(contains(error_of([&] { read_trial(half, 3, "deck"); }), "not 0 or 1"));

    std::map<std::string, double> infinite = values;
    infinite["q_end_3"] = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(contains(error_of([&] { read_trial(infinite, 3, "deck"); }), "not a finite number"));

    // ngspice output that lacks a result, or prints one as text
    Deck deck;
    deck.name = "constraints.dfxtp_1.step1";
    deck.expected = {"q_start_0", "q_end_0", "crossed_0", "delay_0"};
    std::string complete = "q_start_0 = 1.0e-03\nq_end_0 = 1.79\ncrossed_0 = 1\ndelay_0 = 3.5e-10\n";
    EXPECT_EQ(parse_results(complete, deck).size(), 4u);
    EXPECT_TRUE(contains(error_of([&] { parse_results("q_start_0 = 1.0e-03\nq_end_0 = 1.79\ncrossed_0 = 1\n", deck); }),
                    "delay_0"));
    EXPECT_TRUE(contains(error_of([&] { parse_results(complete + "delay_0 = nan\n", deck); }), "delay_0"));
    EXPECT_FALSE(error_of([&] {
                     parse_results("Error: measure  q_cross_0  when(WHEN) : out of interval\n" + complete, deck);
                 }).empty());
}

// 1.1 times a 300 ps reference is 330 ps; the end within 0.18 V of the rail
TEST(ConstraintCheck, TrialJudgedByDegradeAndRail)
{
    double vdd = 1.8;
    TrialOutcome outcome{0.01, 1.75, 1.76, true, 329.9 * ps};
    EXPECT_TRUE(trial_passes(outcome, true, 300 * ps, 0.1, vdd));
    outcome.delay = 330.1 * ps;
    EXPECT_FALSE(trial_passes(outcome, true, 300 * ps, 0.1, vdd));

    outcome.delay = 200 * ps;
    outcome.end = 1.63;
    EXPECT_TRUE(trial_passes(outcome, true, 300 * ps, 0.1, vdd));
    outcome.end = 1.61;
    EXPECT_FALSE(trial_passes(outcome, true, 300 * ps, 0.1, vdd));
    outcome.end = 1.79;
    outcome.crossed = false;
    EXPECT_FALSE(trial_passes(outcome, true, 300 * ps, 0.1, vdd));

    TrialOutcome falling{1.79, 0.05, 1.79, true, 250 * ps};
    EXPECT_TRUE(trial_passes(falling, false, 300 * ps, 0.1, vdd));
    EXPECT_FALSE(trial_passes(falling, true, 300 * ps, 0.1, vdd));

    EXPECT_EQ(error_of([&] { check_start(falling, false, vdd, "trial 1"); }), "");
    EXPECT_TRUE(contains(error_of([&] { check_start(falling, true, vdd, "trial 1"); }), "known state"));
}

// Removal passes while Q stays within 0.18 V of ground, peak and end alike
TEST(ConstraintCheck, RemovalJudgedByPeakAndEnd)
{
    double vdd = 1.8;
    TrialOutcome held{0.0, 0.01, 0.179, false, 0.0};
    EXPECT_TRUE(trial_ignored(held, vdd));
    held.peak = 0.181;
    EXPECT_FALSE(trial_ignored(held, vdd));
    held.peak = 0.17;
    held.end = 0.181;
    EXPECT_FALSE(trial_ignored(held, vdd));
    TrialOutcome captured{0.0, 1.79, 1.8, true, 400 * ps};
    EXPECT_FALSE(trial_ignored(captured, vdd));
}

// Hand values: at CLK 0.1, D 0.4 ns the shares are 9/19 and 1/2 between
// 0.10, 0.08, 0.20 and 0.15 ns; at CLK 1.1, D 0.9 ns they are 5/9 and 1/3
// between 0.12, 0.07, 0.28 and 0.22 ns
TEST(ConstraintCheck, BilinearOffTheGridInBothAxes)
{
    for (bool related_first : {true, false}) {
        liberty::Table table = grid_table(related_first);
        EXPECT_NEAR(written_constraint(table, pairs[0], "t"), 2.535 / 19 * ns, 1e-18);
        EXPECT_NEAR(written_constraint(table, pairs[1], "t"), 3.88 / 27 * ns, 1e-18);
    }

    liberty::Table table = grid_table(true);
    EXPECT_TRUE(contains(error_of([&] { written_constraint(table, {1.6 * ns, 0.4 * ns}, "t"); }), "outside"));
    EXPECT_TRUE(contains(error_of([&] { written_constraint(table, {0.1 * ns, 0.005 * ns}, "t"); }), "outside"));

    liberty::Table delay = table;
    delay.variables = {"input_net_transition", "total_output_net_capacitance"};
    EXPECT_TRUE(contains(error_of([&] { written_constraint(delay, pairs[0], "t"); }), "not related_pin_transition"));

    liberty::Table pulse;
    pulse.variables = {"related_pin_transition"};
    pulse.index_1 = {0.01 * ns, 1.5 * ns};
    pulse.values = {{0.2 * ns}, {0.4 * ns}};
    EXPECT_TRUE(contains(error_of([&] { written_constraint(pulse, pairs[0], "t"); }), "not two-dimensional"));
}

// The first pwl point at or after from, by time
double crossing_time(const std::vector<std::pair<double, double>>& wave, double from, double level)
{
    for (std::size_t i = 1; i < wave.size(); ++i) {
        auto [t0, v0] = wave[i - 1];
        auto [t1, v1] = wave[i];
        if (t1 <= from || v0 == v1 || (level - v0) * (level - v1) > 0)
            continue;
        return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
    }
    return -1.0;
}

// setup = t(CLK) - t(D) and hold = t(D) - t(CLK) at the input thresholds
TEST(ConstraintCheck, TrialWavesPlaceTheOffset)
{
    CellSet cells = read_cells(source_path("decks/cells.json"));
    CheckSetup setup;
    setup.cell = cells.find_cell("sky130_fd_sc_hd__dfrtp_2");
    ASSERT_NE(setup.cell, nullptr);
    setup.clock_pin = "CLK";
    setup.data_pin = "D";
    setup.clear_pin = "RESET_B";
    setup.output_pin = "Q";
    setup.slews = pairs;
    setup.vdd = 1.8;
    setup.load = 5e-15;
    setup.settle = 1.2 * ns;
    setup.header = ".include \"header.spice\"";
    setup.netlists = {"/cells/dfrtp_2.spice"};

    for (std::size_t pair = 0; pair < pairs.size(); ++pair) {
        auto [low, high] = first_bracket(pairs[pair], setup.thresholds);
        for (CheckKind kind : {CheckKind::setup, CheckKind::hold}) {
            for (bool rising : {true, false}) {
                for (double offset : {low, 0.123 * ns, high}) {
                    Trial trial{kind, rising, pair, offset, low, high};
                    TrialWaves waves = trial_waves(trial, setup);
                    for (const auto* wave : {&waves.clock, &waves.data}) {
                        for (std::size_t i = 1; i < wave->size(); ++i)
                            ASSERT_GT((*wave)[i].first, (*wave)[i - 1].first);
                    }
                    double clock = crossing_time(waves.clock, waves.edge_start, 0.9);
                    double data = crossing_time(waves.data, kind == CheckKind::hold ? waves.data[2].first : 0.0, 0.9);
                    EXPECT_NEAR(clock, waves.clock_middle, 1e-18);
                    double measured = kind == CheckKind::setup ? clock - data : data - clock;
                    EXPECT_NEAR(measured, offset, 1e-18);
                    EXPECT_EQ(waves.data.front().second, rising == (kind == CheckKind::hold) ? 1.8 : 0.0);
                    EXPECT_EQ(waves.data.back().second, rising ? 1.8 : 0.0);
                }
            }
        }
    }
}

// recovery = t(CLK) - t(RESET_B) and removal = t(RESET_B) - t(CLK), with D
// high and RESET_B low from time 0 and one clock edge
TEST(ConstraintCheck, ClearTrialsPlaceTheOffset)
{
    CellSet cells = read_cells(source_path("decks/cells.json"));
    CheckSetup setup;
    setup.cell = cells.find_cell("sky130_fd_sc_hd__dfrtp_2");
    ASSERT_NE(setup.cell, nullptr);
    setup.clock_pin = "CLK";
    setup.data_pin = "D";
    setup.clear_pin = "RESET_B";
    setup.output_pin = "Q";
    setup.slews = {{0.4 * ns, 1.0 * ns}, {0.1 * ns, 1.0 * ns}};
    setup.vdd = 1.8;
    setup.load = 5e-15;
    setup.settle = 1.2 * ns;

    for (std::size_t pair = 0; pair < setup.slews.size(); ++pair) {
        auto [low, high] = first_bracket(setup.slews[pair], setup.thresholds);
        for (CheckKind kind : {CheckKind::recovery, CheckKind::removal}) {
            for (double offset : {low, -0.041 * ns, high}) {
                Trial trial{kind, true, pair, offset, low, high};
                TrialWaves waves = trial_waves(trial, setup);
                ASSERT_EQ(waves.clock.size(), 3u);
                ASSERT_EQ(waves.clear.size(), 3u);
                EXPECT_EQ(waves.clear.front().second, 0.0);
                EXPECT_EQ(waves.clear.back().second, 1.8);
                EXPECT_EQ(waves.data.front().second, 1.8);
                EXPECT_EQ(waves.data.back().second, 1.8);
                double clock = crossing_time(waves.clock, 0.0, 0.9);
                double clear = crossing_time(waves.clear, 0.0, 0.9);
                EXPECT_NEAR(clock, waves.clock_middle, 1e-18);
                EXPECT_NEAR(kind == CheckKind::recovery ? clock - clear : clear - clock, offset, 1e-18);
                EXPECT_GE(waves.clear[1].first, 0.2 * ns * (1 - 1e-9));
                EXPECT_LE(waves.watch, std::min(waves.clear[1].first, waves.edge_start));
                EXPECT_GT(waves.end, std::max(waves.clear[2].first, waves.clock[2].first) +
                                         (kind == CheckKind::removal ? 4 * ns : 0.0));
            }
        }
    }

    // past the bracket, and a cell without a clear
    auto [low, high] = first_bracket(setup.slews[0], setup.thresholds);
    EXPECT_TRUE(contains(error_of([&] { trial_waves({CheckKind::recovery, true, 0, high + 1 * ps, low, high}, setup); }),
                    "beyond its bracket"));
    EXPECT_TRUE(contains(error_of([&] { trial_waves({CheckKind::removal, true, 0, low - 1 * ps, low, high}, setup); }),
                    "beyond its bracket"));
    setup.clear_pin.clear();
    EXPECT_TRUE(contains(error_of([&] { trial_waves({CheckKind::recovery, true, 0, 0.0, low, high}, setup); }),
                    "without a clear pin"));
}

TEST(ConstraintCheck, DeckNamesFiveResultsPerTrial)
{
    CellSet cells = read_cells(source_path("decks/cells.json"));
    CheckSetup setup;
    setup.cell = cells.find_cell("sky130_fd_sc_hd__dfxtp_1");
    ASSERT_NE(setup.cell, nullptr);
    setup.clock_pin = "CLK";
    setup.data_pin = "D";
    setup.output_pin = "Q";
    setup.slews = pairs;
    setup.vdd = 1.8;
    setup.load = 5e-15;
    setup.settle = 1.3 * ns;
    setup.header = ".include \"header.spice\"";
    setup.netlists = {"/cells/dfxtp_1.spice"};

    auto [low, high] = first_bracket(pairs[1], setup.thresholds);
    std::vector<Trial> trials = {{CheckKind::reference, true, 1, 0.0, 0.0, 0.0},
                                 {CheckKind::setup, false, 1, 0.1 * ns, low, high},
                                 {CheckKind::hold, true, 1, -0.1 * ns, low, high}};
    std::string template_text = read_file_text(source_path("decks/constraint_check.spice"));
    Deck deck = check_deck(template_text, setup, trials, 2);
    EXPECT_EQ(deck.name, "constraints.dfxtp_1.step2");
    EXPECT_EQ(deck.expected.size(), 15u);
    EXPECT_EQ(deck.expected.back(), "delay_2");

    std::istringstream lines(deck.text);
    int transients = 0, alters = 0;
    for (std::string line; std::getline(lines, line);) {
        transients += line.rfind("tran ", 0) == 0;
        alters += line.rfind("alter @v_", 0) == 0;
    }
    EXPECT_EQ(transients, 3);
    EXPECT_EQ(alters, 6);
    EXPECT_TRUE(contains(deck.text, "xcell CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1"));
    EXPECT_FALSE(contains(deck.text, "v_reset_b"));
    EXPECT_FALSE(contains(deck.text, "{{"));

    // a cell with a clear sets it in every trial
    setup.cell = cells.find_cell("sky130_fd_sc_hd__dfrtp_2");
    setup.clear_pin = "RESET_B";
    std::vector<Trial> clear_trials = {{CheckKind::setup, true, 1, 0.1 * ns, low, high},
                                       {CheckKind::removal, true, 1, 0.3 * ns, low, high}};
    Deck clear_deck = check_deck(template_text, setup, clear_trials, 1);
    std::istringstream clear_lines(clear_deck.text);
    int clear_alters = 0;
    for (std::string line; std::getline(clear_lines, line);)
        clear_alters += line.rfind("alter @v_reset_b[pwl]", 0) == 0;
    EXPECT_EQ(clear_alters, 2);
    EXPECT_TRUE(contains(clear_deck.text, "removal, RESET_B rising"));
}

namespace {

// A Liberty of dfxtp_1, or of dfrtp_2 with RESET_B's groups, with only the
// groups given
std::string flop_liberty(const std::string& groups, const std::string& clear_groups = "")
{
    bool clear = !clear_groups.empty();
    return "library (partial) {\n"
           "  delay_model : table_lookup;\n"
           "  time_unit : \"1ns\";\n"
           "  capacitive_load_unit (1, pf);\n"
           "  nom_voltage : 1.8; nom_temperature : 25;\n"
           "  lu_table_template (vio_2x2) {\n"
           "    variable_1 : related_pin_transition;\n"
           "    variable_2 : constrained_pin_transition;\n"
           "    index_1 (\"0.01, 1.5\");\n"
           "    index_2 (\"0.01, 1.5\");\n"
           "  }\n"
           "  cell (sky130_fd_sc_hd__" +
           std::string(clear ? "dfrtp_2" : "dfxtp_1") +
           ") {\n"
           "    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }\n"
           "    pin (D) {\n"
           "      direction : input; capacitance : 0.002;\n" +
           groups +
           "    }\n" +
           (clear ? "    pin (RESET_B) {\n      direction : input; capacitance : 0.002;\n" + clear_groups + "    }\n"
                  : std::string()) +
           "    pin (Q) { direction : output; function : \"IQ\"; }\n"
           "  }\n"
           "}\n";
}

std::string group(const std::string& timing_type, bool with_fall)
{
    std::string text = "      timing () {\n        related_pin : \"CLK\"; timing_type : " + timing_type + ";\n"
                       "        rise_constraint (vio_2x2) { values (\"0.1, 0.2\", \"0.0, 0.1\"); }\n";
    if (with_fall)
        text += "        fall_constraint (vio_2x2) { values (\"0.1, 0.2\", \"0.0, 0.1\"); }\n";
    return text + "      }\n";
}

// Fails before any ngspice session, on the Liberty alone
std::string check_with(const std::string& liberty_text, const std::string& cell = "dfxtp_1")
{
    std::filesystem::path folder =
        std::filesystem::path(::testing::TempDir()) / "constraint_check_liberty";
    std::filesystem::create_directories(folder);
    std::ofstream((folder / "partial.lib").string()) << liberty_text;
    std::ofstream((folder / "header.spice").string()) << "* models\n";
    std::string ports = cell == "dfxtp_1" ? "CLK D VGND VNB VPB VPWR Q" : "CLK D RESET_B VGND VNB VPB VPWR Q";
    std::ofstream((folder / "cell.spice").string()) << ".subckt sky130_fd_sc_hd__" + cell + " " + ports + "\n.ends\n";

    ConstraintOptions options;
    options.cell = cell;
    options.decks = source_path("decks");
    options.liberty = (folder / "partial.lib").string();
    options.header = (folder / "header.spice").string();
    options.netlists = {(folder / "cell.spice").string()};
    options.runs = (folder / "runs").string();
    options.cache = (folder / "cache").string();
    options.output = (folder / "report.txt").string();
    std::ostringstream out, progress;
    std::string message = error_of([&] { check_constraints(options, out, progress); });
    EXPECT_EQ(out.str(), "");
    EXPECT_FALSE(std::filesystem::exists(folder / "runs"));
    return message;
}

}  // namespace

TEST(ConstraintCheck, LibraryWithoutTheGroupFails)
{
    std::string message = check_with(flop_liberty(group("hold_rising", true)));
    EXPECT_TRUE(contains(message, "partial.lib:14: cell sky130_fd_sc_hd__dfxtp_1 has no setup_rising group of D against CLK"))
        << message;

    message = check_with(flop_liberty(group("setup_rising", true)));
    EXPECT_TRUE(contains(message, "has no hold_rising group")) << message;

    message = check_with(flop_liberty(group("setup_rising", true) + group("hold_rising", false)));
    EXPECT_TRUE(contains(message, "has no fall_constraint")) << message;

    std::string renamed = flop_liberty(group("setup_rising", true) + group("hold_rising", true));
    renamed.replace(renamed.find("cell (sky130_fd_sc_hd__dfxtp_1)"), 31, "cell (sky130_fd_sc_hd__dfxtp_2)");
    message = check_with(renamed);
    EXPECT_TRUE(contains(message, "no cell sky130_fd_sc_hd__dfxtp_1")) << message;

    // dfrtp_2 needs recovery and removal of RESET_B, rise_constraint only
    std::string both = group("setup_rising", true) + group("hold_rising", true);
    message = check_with(flop_liberty(both, group("removal_rising", false)), "dfrtp_2");
    EXPECT_TRUE(contains(message, "has no recovery_rising group of RESET_B against CLK")) << message;
    message = check_with(flop_liberty(both, group("recovery_rising", false)), "dfrtp_2");
    EXPECT_TRUE(contains(message, "has no removal_rising group of RESET_B against CLK")) << message;
}
