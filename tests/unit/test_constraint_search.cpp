#include "cells.h"
#include "constraint_search.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace {

constexpr double picosecond = 1e-12;

bool mentions(const std::string& message, const std::string& part)
{
    return message.find(part) != std::string::npos;
}

std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

// Q rising to 1 after a judged edge at 1 ns
SearchTrial rising_trial()
{
    SearchTrial trial;
    trial.name = "t0";
    trial.title = "probe trial";
    trial.edge = 1e-9;
    trial.stop = 5e-9;
    trial.check = TrialCheck::captured;
    trial.value = 1;
    return trial;
}

Results settled_rise(double delay)
{
    return {{"t0_before", 0.01}, {"t0_end", 1.79}, {"t0_cross", 1e-9 + delay}};
}

// last time at which a piecewise linear source crosses level
double last_crossing(const std::vector<std::pair<double, double>>& points, double level)
{
    double found = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t k = 1; k < points.size(); ++k) {
        auto [t0, v0] = points[k - 1];
        auto [t1, v1] = points[k];
        if ((v0 - level) * (v1 - level) < 0.0)
            found = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
    }
    return found;
}

const std::vector<std::pair<double, double>>& source_of(const SearchTrial& trial, const std::string& pin)
{
    for (const auto& source : trial.sources) {
        if (source.first == pin)
            return source.second;
    }
    throw std::runtime_error("no source for " + pin);
}

struct Flop {
    CellSet set = read_cells(source_path("decks/cells.json"));
    const CellDescription* cell = set.find_cell("sky130_fd_sc_hd__dfrtp_2");
    Conditions conditions;
    SearchTiming timing;

    Flop()
    {
        conditions.vdd = 1.8;
        conditions.temperature = 25.0;
        timing = search_timing(*cell, set.constraints, conditions);
    }
};

}  // namespace

TEST(ConstraintSearch, BisectionEndsOnTheLastStepItIsAllowed)
{
    // 4 ps wide: ends, then 2 ps, then 1 ps, closed at step 3
    Bisection search(0.0, 4 * picosecond, 1 * picosecond, 3);
    search.record({false, true});
    search.record({true});
    EXPECT_FALSE(search.done());
    search.record({false});
    EXPECT_TRUE(search.done());
    EXPECT_EQ(search.steps(), 3);
    EXPECT_DOUBLE_EQ(search.value(), 2 * picosecond);
    EXPECT_TRUE(search.offsets().empty());
}

TEST(ConstraintSearch, BisectionPastItsCountLimitFailsWithoutAValue)
{
    // 4.5 ps wide needs a fourth step to come within 1 ps
    Bisection limited(0.0, 4.5 * picosecond, 1 * picosecond, 3);
    limited.record({false, true});
    limited.record({true});
    std::string message = error_of([&] { limited.record({false}); });
    EXPECT_TRUE(mentions(message, "still open after 3 steps")) << message;
    EXPECT_FALSE(limited.done());
    EXPECT_NE(error_of([&] { limited.value(); }), "");

    Bisection allowed(0.0, 4.5 * picosecond, 1 * picosecond, 4);
    allowed.record({false, true});
    allowed.record({true});
    allowed.record({false});
    allowed.record({true});
    EXPECT_TRUE(allowed.done());
    EXPECT_DOUBLE_EQ(allowed.value(), 1.6875 * picosecond);
}

TEST(ConstraintSearch, BracketWhoseEndsAgreeFails)
{
    Bisection both_pass(-1e-9, 1e-9, picosecond, 16);
    std::string passing = error_of([&] { both_pass.record({true, true}); });
    EXPECT_TRUE(mentions(passing, "fail end")) << passing;
    EXPECT_FALSE(both_pass.done());

    Bisection both_fail(-1e-9, 1e-9, picosecond, 16);
    std::string failing = error_of([&] { both_fail.record({false, false}); });
    EXPECT_TRUE(mentions(failing, "pass end")) << failing;

    EXPECT_NE(error_of([] { Bisection(1e-9, 1e-9, picosecond, 16); }), "");
    EXPECT_NE(error_of([] { Bisection(0.0, 1e-9, picosecond, 0); }), "");
}

namespace {

// Runs a search against a boundary: an offset passes at and above it
Bisection run_to(Bisection search, double boundary)
{
    while (!search.done()) {
        std::vector<bool> passed;
        for (double offset : search.offsets())
            passed.push_back(offset >= boundary);
        search.record(passed);
    }
    return search;
}

}  // namespace

// 2 ps either side of 10 ps: 8 and 12 ps, then halvings to 0.5 ps
TEST(ConstraintSearch, BracketAroundAPredictionHoldingTheAnswer)
{
    Bisection search = run_to(Bisection::around(10 * picosecond, 2 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16),
                              10.7 * picosecond);
    EXPECT_EQ(search.steps(), 4);
    EXPECT_GE(search.value(), 10.7 * picosecond);
    EXPECT_LE(search.value() - 10.7 * picosecond, 0.5 * picosecond);
}

// Both ends pass: the low end becomes the pass end and fails are sought 8,
// then 16 ps below it; both fail: passes sought above, in the other order
TEST(ConstraintSearch, BracketAroundAPredictionMovesOutward)
{
    Bisection below = Bisection::around(10 * picosecond, 2 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16);
    below.record({true, true});
    ASSERT_EQ(below.offsets().size(), 1u);
    EXPECT_NEAR(below.offsets()[0], 0.0, 1e-18);
    below.record({true});
    EXPECT_NEAR(below.offsets()[0], -16 * picosecond, 1e-18);
    below.record({false});
    EXPECT_NEAR(below.fail_end(), -16 * picosecond, 1e-18);
    EXPECT_NEAR(below.pass_end(), 0.0, 1e-18);
    EXPECT_NEAR(run_to(below, -9.3 * picosecond).value(), -9.3 * picosecond, 0.5 * picosecond);

    Bisection above = Bisection::around(10 * picosecond, 2 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16);
    above.record({false, false});
    EXPECT_NEAR(above.offsets()[0], 20 * picosecond, 1e-18);
    above.record({false});
    EXPECT_NEAR(above.offsets()[0], 36 * picosecond, 1e-18);
    above.record({true});
    EXPECT_NEAR(above.fail_end(), 20 * picosecond, 1e-18);
    EXPECT_NEAR(run_to(above, 27.1 * picosecond).value(), 27.1 * picosecond, 0.5 * picosecond);

    // far off: found all the same, within the count limit
    for (double boundary : {-0.8e-9, 0.9e-9}) {
        Bisection far = run_to(
            Bisection::around(10 * picosecond, 2 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 30), boundary);
        EXPECT_GE(far.value(), boundary);
        EXPECT_LE(far.value() - boundary, 0.5 * picosecond);
    }
}

// An outer end with the wrong verdict fails the search, as in an outer bracket
TEST(ConstraintSearch, BracketAroundAPredictionStopsAtTheOuterEnds)
{
    Bisection low = Bisection::around(-0.99e-9, 20 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16);
    EXPECT_NEAR(low.offsets()[0], -1e-9, 1e-18);
    EXPECT_TRUE(mentions(error_of([&] { low.record({true, true}); }), "fail end"));

    Bisection high = Bisection::around(0.5e-9, 200 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16);
    high.record({false, false});
    EXPECT_NEAR(high.offsets()[0], 1e-9, 1e-18);
    EXPECT_TRUE(mentions(error_of([&] { high.record({false}); }), "pass end"));

    Bisection inverted = Bisection::around(0.0, 2 * picosecond, -1e-9, 1e-9, 0.5 * picosecond, 16);
    EXPECT_NE(error_of([&] { inverted.record({true, false}); }), "");
    EXPECT_NE(error_of([] { Bisection::around(0.0, 2 * picosecond, 1e-9, -1e-9, picosecond, 16); }), "");
    EXPECT_NE(error_of([] { Bisection::around(0.0, 0.0, -1e-9, 1e-9, picosecond, 16); }), "");
}

// Hand values on a 3 by 3 first grid (rows 0, 2, 4 and columns 0, 2, 4 of a
// 5-point index), every corner different: at row 1, column 3 the shares are
// 0.25 and 0.3, at row 3, column 4 (the last interval) 0.3 and 1
TEST(ConstraintSearch, PredictionBilinearBetweenTheFirstSearches)
{
    std::vector<double> slews = {0.1e-9, 0.2e-9, 0.5e-9, 0.8e-9, 1.5e-9};
    double values[3][3] = {{10, 20, 40}, {5, 12, 30}, {-8, 3, 19}};
    std::vector<PointSearch> searches;
    for (std::size_t row = 0; row < 3; ++row) {
        for (std::size_t column = 0; column < 3; ++column) {
            PointSearch search;
            search.row = 2 * row;
            search.column = 2 * column;
            search.label = "first";
            double value = values[row][column] * picosecond;
            search.bisection = Bisection(value - 0.25 * picosecond, value, 0.5 * picosecond, 4);
            search.bisection.record({false, true});
            searches.push_back(search);
        }
    }
    PointSearch later;
    later.first = false;
    later.label = "later";
    later.row = 1;
    later.column = 3;
    // 0.75 (0.7 * 20 + 0.3 * 40) + 0.25 (0.7 * 12 + 0.3 * 30)
    EXPECT_NEAR(predicted_value(later, searches, slews), 23.85 * picosecond, 1e-18);
    later.row = 3;
    later.column = 4;
    EXPECT_NEAR(predicted_value(later, searches, slews), (0.7 * 30 + 0.3 * 19) * picosecond, 1e-18);
    later.row = 2;
    later.column = 2;
    EXPECT_NEAR(predicted_value(later, searches, slews), 12 * picosecond, 1e-18);

    // another group, or an unfinished first search, gives no prediction
    later.group = 1;
    EXPECT_TRUE(mentions(error_of([&] { predicted_value(later, searches, slews); }), "no first search"));
    later.group = 0;
    searches[4].bisection = Bisection(0.0, 1 * picosecond, 0.5 * picosecond, 4);
    EXPECT_TRUE(mentions(error_of([&] { predicted_value(later, searches, slews); }), "has not finished"));
}

// The corners of the first index are searched first, the rest later
TEST(ConstraintSearch, FirstSearchesAreTheFirstIndexPoints)
{
    Flop flop;
    std::size_t first = 0, later = 0;
    for (const PointSearch& search : plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing)) {
        (search.first ? first : later) += 1;
        EXPECT_DOUBLE_EQ(search.bisection.fail_end(), search.outer_fail);
        EXPECT_DOUBLE_EQ(search.bisection.pass_end(), search.outer_pass);
    }
    std::size_t n = flop.cell->constraint_slew_index.size();
    std::size_t m = flop.cell->constraint_first_index.size();
    // six 2-D tables and five pulse-width rows (CLK high and low at two Q levels, RESET_B low)
    EXPECT_EQ(first, 6 * m * m + 5 * m);
    EXPECT_EQ(later, 6 * (n * n - m * m) + 5 * (n - m));
}

TEST(ConstraintSearch, MissingOrGarbledMeasureFails)
{
    SearchTrial trial = rising_trial();
    Results missing = settled_rise(300 * picosecond);
    missing.erase("t0_cross");
    std::string absent = error_of([&] { judge_trial(trial, missing, 400 * picosecond, 1.8, 0.1); });
    EXPECT_TRUE(mentions(absent, "t0_cross")) << absent;

    Results garbled = settled_rise(300 * picosecond);
    garbled["t0_end"] = std::numeric_limits<double>::quiet_NaN();
    std::string not_number = error_of([&] { judge_trial(trial, garbled, 400 * picosecond, 1.8, 0.1); });
    EXPECT_TRUE(mentions(not_number, "t0_end")) << not_number;

    SearchTrial removal = trial;
    removal.check = TrialCheck::ignored;
    removal.value = 0;
    Results no_peak = {{"t0_before", 0.0}, {"t0_end", 0.0}};
    EXPECT_TRUE(mentions(error_of([&] { judge_trial(removal, no_peak, 0.0, 1.8, 0.1); }), "t0_peak"));

    EXPECT_NE(error_of([&] { reference_delay(trial, missing, 1.8); }), "");
}

TEST(ConstraintSearch, PushOutJustInsideAndJustPastTenPercent)
{
    SearchTrial trial = rising_trial();
    double reference = 400 * picosecond;
    double limit = 1.1 * reference;

    EXPECT_TRUE(judge_trial(trial, settled_rise(limit - 0.1 * picosecond), reference, 1.8, 0.1).passed);
    EXPECT_FALSE(judge_trial(trial, settled_rise(limit + 0.1 * picosecond), reference, 1.8, 0.1).passed);

    // in time, but Q ends at the wrong rail or short of its own
    Results wrong = settled_rise(300 * picosecond);
    wrong["t0_end"] = 0.05;
    EXPECT_FALSE(judge_trial(trial, wrong, reference, 1.8, 0.1).passed);
    Results short_of_rail = settled_rise(300 * picosecond);
    short_of_rail["t0_end"] = 1.6;
    EXPECT_FALSE(judge_trial(trial, short_of_rail, reference, 1.8, 0.1).passed);

    // Q already high at the edge is a broken trial, not a verdict
    Results started_high = settled_rise(300 * picosecond);
    started_high["t0_before"] = 1.7;
    EXPECT_TRUE(mentions(error_of([&] { judge_trial(trial, started_high, reference, 1.8, 0.1); }), "known"));
}

TEST(ConstraintSearch, RemovalAndClearPulseJudgedAtGround)
{
    SearchTrial removal = rising_trial();
    removal.check = TrialCheck::ignored;
    removal.value = 0;
    EXPECT_TRUE(judge_trial(removal, {{"t0_before", 0.0}, {"t0_end", 0.0}, {"t0_peak", 0.17}}, 0.0, 1.8, 0.1).passed);
    EXPECT_FALSE(judge_trial(removal, {{"t0_before", 0.0}, {"t0_end", 0.0}, {"t0_peak", 0.19}}, 0.0, 1.8, 0.1).passed);

    SearchTrial clear = rising_trial();
    clear.check = TrialCheck::cleared;
    clear.value = 0;
    EXPECT_TRUE(judge_trial(clear, {{"t0_before", 1.8}, {"t0_end", 0.17}}, 0.0, 1.8, 0.1).passed);
    EXPECT_FALSE(judge_trial(clear, {{"t0_before", 1.8}, {"t0_end", 0.19}}, 0.0, 1.8, 0.1).passed);
}

TEST(ConstraintSearch, WiderOfTwoPulseWidthsInEitherOrder)
{
    EXPECT_DOUBLE_EQ(wider(0.2e-9, 0.3e-9), 0.3e-9);
    EXPECT_DOUBLE_EQ(wider(0.3e-9, 0.2e-9), 0.3e-9);
}

TEST(ConstraintSearch, TrialsPutTheirEdgesTheOffsetApart)
{
    Flop flop;
    std::vector<PointSearch> searches = plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing);

    auto find = [&](SearchKind kind, bool rise) {
        for (const PointSearch& search : searches) {
            if (search.kind == kind && search.rise == rise && search.row == 1 && search.column == 2)
                return search;
        }
        return searches.front();
    };

    // setup: D's 50% point 120 ps ahead of the clock's
    SearchTrial setup = plan_trial(*flop.cell, find(SearchKind::setup, true), 120 * picosecond, flop.timing);
    EXPECT_NEAR(last_crossing(source_of(setup, "CLK"), 0.9), setup.edge, 1e-15);
    EXPECT_NEAR(setup.edge - last_crossing(source_of(setup, "D"), 0.9), 120 * picosecond, 1e-15);
    EXPECT_EQ(setup.value, 1);

    // hold falling: D holds 1 at the edge and falls 50 ps after it
    SearchTrial hold = plan_trial(*flop.cell, find(SearchKind::hold, false), 50 * picosecond, flop.timing);
    EXPECT_EQ(hold.value, 1);
    EXPECT_EQ(source_of(hold, "D").back().second, 0.0);
    EXPECT_NEAR(last_crossing(source_of(hold, "D"), 0.9) - hold.edge, 50 * picosecond, 1e-15);

    // a zero-width clock pulse is a triangle peaking at 50%
    PointSearch high = find(SearchKind::clock_high, true);
    for (const PointSearch& search : searches) {
        if (search.kind == SearchKind::clock_high && search.column == 3)
            high = search;
    }
    SearchTrial triangle = plan_trial(*flop.cell, high, 0.0, flop.timing);
    const auto& clock = source_of(triangle, "CLK");
    EXPECT_NEAR(clock[clock.size() - 2].second, 0.9, 1e-9);
    EXPECT_NEAR(clock[clock.size() - 2].first, triangle.edge, 1e-15);
}

TEST(ConstraintSearch, ClockRestsLowBeforeEveryJudgedEdge)
{
    // A trial edge right after the first clock pulse would measure the low
    // pulse width instead; the slow clock with a fast D was the worst case
    Flop flop;
    for (const PointSearch& search : plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing)) {
        if (search.kind == SearchKind::clock_low || search.kind == SearchKind::clear_low ||
            search.kind == SearchKind::recovery || search.kind == SearchKind::removal || search.column != 0)
            continue;
        for (double offset : {search.bisection.fail_end(), 0.0, search.bisection.pass_end()}) {
            SearchTrial trial = plan_trial(*flop.cell, search, offset, flop.timing);
            const auto& clock = source_of(trial, "CLK");
            std::size_t rise = 0;
            for (std::size_t k = 1; k + 1 < clock.size(); ++k) {
                if (clock[k].second == 0.0 && clock[k + 1].second > 0.0 && clock[k].first < trial.edge)
                    rise = k;
            }
            ASSERT_GE(rise, 2u) << trial.title;
            EXPECT_EQ(clock[rise - 1].second, 0.0) << trial.title;
            EXPECT_GE(clock[rise].first - clock[rise - 1].first, 1e-9 - 1e-15) << trial.title;
        }
    }
}

TEST(ConstraintSearch, RecoveryAndRemovalStartFromResetAlone)
{
    // a first clock edge under reset shortened removal, so none comes
    Flop flop;
    int checked = 0;
    for (const PointSearch& search : plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing)) {
        if (search.kind != SearchKind::recovery && search.kind != SearchKind::removal)
            continue;
        SearchTrial trial = plan_trial(*flop.cell, search, search.bisection.pass_end(), flop.timing);
        const auto& clock = source_of(trial, "CLK");
        const auto& clear = source_of(trial, "RESET_B");
        int rises = 0;
        for (std::size_t k = 0; k + 1 < clock.size(); ++k)
            rises += clock[k].second == 0.0 && clock[k + 1].second > 0.0 ? 1 : 0;
        EXPECT_EQ(rises, 1) << trial.title;
        EXPECT_EQ(clear.front().second, 0.0) << trial.title;
        ++checked;
    }
    std::size_t points = flop.cell->constraint_slew_index.size() * flop.cell->constraint_slew_index.size();
    EXPECT_EQ(checked, static_cast<int>(2 * points));
}

TEST(ConstraintSearch, ClearPulseComesWithTheClockHigh)
{
    Flop flop;
    for (const PointSearch& search : plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing)) {
        if (search.kind != SearchKind::clear_low)
            continue;
        SearchTrial trial = plan_trial(*flop.cell, search, search.bisection.pass_end(), flop.timing);
        const auto& clock = source_of(trial, "CLK");
        EXPECT_EQ(clock.back().second, 1.8) << trial.title;
        EXPECT_LT(clock.back().first, trial.edge) << trial.title;
    }
}

TEST(ConstraintSearch, StepDeckHoldsOneTransientPerOpenSearch)
{
    Flop flop;
    std::vector<PointSearch> searches = plan_searches(*flop.cell, 0, flop.set.constraints, flop.timing);
    ASSERT_GE(searches.size(), 4u);

    // closed after its ends, open after its ends, not started, failed
    std::vector<PointSearch> step(searches.begin(), searches.begin() + 4);
    step[0].bisection = Bisection(0.0, 0.4 * picosecond, 0.5 * picosecond, 16);
    step[0].bisection.record({false, true});
    ASSERT_TRUE(step[0].bisection.done());
    step[1].bisection.record({false, true});
    step[3].failure = "failed earlier";

    std::vector<SearchTrial> trials = step_trials(*flop.cell, step, flop.timing);
    ASSERT_EQ(trials.size(), 3u);
    for (std::size_t k = 0; k < trials.size(); ++k)
        trials[k].name = "t" + std::to_string(k);

    DeckSetup setup;
    setup.models = "/kit/models.lib";
    setup.models_section = "tt";
    setup.netlist = "/cells/dfrtp_2.spice";
    setup.conditions = flop.conditions;
    Deck deck = constraint_deck(read_file_text(source_path("decks/constraint_search.spice")), *flop.cell, trials,
                                setup, 5e-15, "probe.step2");

    EXPECT_EQ(count_of(deck.text, "\ntran "), 3u);
    EXPECT_EQ(count_of(deck.text, "\ndestroy all"), 3u);
    EXPECT_EQ(count_of(deck.text, step[1].label + ", offset"), 1u);
    EXPECT_EQ(count_of(deck.text, step[2].label + ", offset"), 2u);
    EXPECT_EQ(count_of(deck.text, step[0].label + ", offset"), 0u);
    EXPECT_EQ(count_of(deck.text, step[3].label + ", offset"), 0u);
    EXPECT_EQ(deck.expected.size(), 9u);
    EXPECT_EQ(deck.text.find("{{"), std::string::npos);
}
