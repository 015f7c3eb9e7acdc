#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "rc/moments.h"
#include "rc/response.h"
#include "rc/tree.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace arrivalcalc;

using arrivalcalc::testing::slew_load_table;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

// The kit's tt buf_2 A to X rise, the four points around the lesson's
// driver (34 ps input slew, about 155 fF): only the lowest and highest
// loads of this table bracket its Ceff.
struct BufferRise {
    liberty::Table delay = slew_load_table({23.0506 * pico, 53.1329 * pico}, {107.832 * femto, 315.867 * femto},
                                 {{431.1861 * pico, 1115.297 * pico}, {443.3682 * pico, 1128.172 * pico}});
    liberty::Table slew = slew_load_table({23.0506 * pico, 53.1329 * pico}, {107.832 * femto, 315.867 * femto},
                                {{521.8083 * pico, 1505.53 * pico}, {520.9821 * pico, 1507.352 * pico}});
    dcalc::DriverTables tables() const { return {&delay, &slew}; }
};

rc::PiModel lesson_pi()
{
    rc::PiModel pi;
    pi.c2 = 29.808 * femto;
    pi.resistance = 590.38;
    pi.c1 = 144.783 * femto;
    pi.time_constant = 70.9 * pico;
    pi.reduced = true;
    return pi;
}

dcalc::EdgeLevels rising_levels()
{
    liberty::Thresholds thresholds;
    return dcalc::edge_levels(thresholds, true);
}

rc::Tree ladder(double resistance, double capacitance, int segments, double pin)
{
    rc::Tree tree;
    tree.net = "ladder";
    for (int i = 0; i <= segments; ++i) {
        rc::Node node;
        node.name = "n" + std::to_string(i);
        node.ground_capacitance = capacitance / segments * (i == 0 || i == segments ? 0.5 : 1.0);
        if (i > 0) {
            node.parent = i - 1;
            node.resistance = resistance / segments;
        }
        if (i == segments) {
            node.pin_capacitance = pin;
            node.load = true;
            tree.loads.push_back(i);
        }
        tree.nodes.push_back(node);
    }
    return tree;
}

}  // namespace

// From the lowest and from the highest table load, the search ends on one Ceff
TEST(Dmp, LowestAndHighestLoadsBracketTheAnswer)
{
    BufferRise buffer;
    dcalc::CeffOptions from_low;
    from_low.start = 107.832 * femto;
    dcalc::CeffOptions from_high;
    from_high.start = 315.867 * femto;

    dcalc::CeffResult low = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), rising_levels(), from_low);
    dcalc::CeffResult high = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), rising_levels(), from_high);

    ASSERT_TRUE(low.converged);
    ASSERT_TRUE(high.converged);
    EXPECT_GT(low.ceff, 107.832 * femto);
    EXPECT_LT(low.ceff, 315.867 * femto);
    EXPECT_FALSE(low.outside);
    EXPECT_FALSE(high.outside);
    EXPECT_LT(std::abs(low.ceff - high.ceff) / low.ceff, 2e-3) << low.ceff << " " << high.ceff;

    // the first moves head for the answer from either side
    EXPECT_GT(low.history.front(), 107.832 * femto);
    EXPECT_LT(high.history.front(), 315.867 * femto);
}

TEST(Dmp, StopsAtTheIterationLimitWithoutAValue)
{
    BufferRise buffer;
    dcalc::CeffOptions options;
    options.start = 315.867 * femto;
    options.iteration_limit = 1;

    dcalc::CeffResult result = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), rising_levels(), options);
    EXPECT_FALSE(result.converged);
    EXPECT_EQ(result.iterations, 1);
    ASSERT_EQ(result.history.size(), 1u);
    EXPECT_DOUBLE_EQ(result.ceff, result.history.back());

    options.iteration_limit = 30;
    dcalc::CeffResult enough = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), rising_levels(), options);
    EXPECT_TRUE(enough.converged);
    EXPECT_GT(enough.iterations, 1);
    EXPECT_LE(enough.iterations, 30);

    options.iteration_limit = 0;
    EXPECT_NE(arrivalcalc::testing::error_of([&] {
                  dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), rising_levels(), options);
              }),
              "");
}

// A net below the table's lowest load and one inside it
TEST(Dmp, CeffPastTheTableEdgeIsFlagged)
{
    BufferRise buffer;
    rc::PiModel small;
    small.c2 = 60 * femto;

    dcalc::CeffResult below = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, small, rising_levels());
    EXPECT_TRUE(below.outside);
    EXPECT_DOUBLE_EQ(below.ceff, 60 * femto);

    rc::PiModel inside;
    inside.c2 = 200 * femto;
    EXPECT_FALSE(dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, inside, rising_levels()).outside);

    // input slew past the last index
    EXPECT_TRUE(dcalc::effective_capacitance(buffer.tables(), 60 * pico, inside, rising_levels()).outside);
}

// No resistor: Ceff is the whole load, the driver delay its table value
TEST(Dmp, LumpedNetTakesTheTotal)
{
    BufferRise buffer;
    rc::Tree tree = ladder(0.0, 150 * femto, 1, 2 * femto);
    tree.lumped = true;
    for (rc::Node& node : tree.nodes)
        node.parent = -1;

    rc::PiModel pi = rc::reduce_to_pi(rc::admittance_moments(tree));
    ASSERT_FALSE(pi.reduced);
    dcalc::CeffResult result = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, pi, rising_levels());
    EXPECT_DOUBLE_EQ(result.ceff, 152 * femto);
    EXPECT_EQ(result.iterations, 0);

    // bilinear by hand at (34.015 ps, 152 fF)
    double t = (34.015 - 23.0506) / (53.1329 - 23.0506);
    double u = (152 - 107.832) / (315.867 - 107.832);
    double hand = (1 - t) * (1 - u) * 431.1861 + t * (1 - u) * 443.3682 + (1 - t) * u * 1115.297 + t * u * 1128.172;
    EXPECT_NEAR(result.delay / pico, hand, 1e-6);

    rc::Response response = rc::tree_response(tree, result.driver.source, rising_levels().levels);
    EXPECT_DOUBLE_EQ(response.nodes[1].middle, response.nodes[0].middle);
}

// A short met3 net on a driver of about 67 kohm keeps the wire's own
// delay: the pi is reduced on the net's time constant, and the tree gives
// the Elmore delay under the slow edge.
TEST(Dmp, ShortNetOnAWeakDriverKeepsItsWireDelay)
{
    double drive = 67e3;
    std::vector<double> loads = {10 * femto, 100 * femto, 1000 * femto};
    std::vector<double> slews = {10 * pico, 1000 * pico};
    std::vector<std::vector<double>> delay(2), slew(2);
    for (int i = 0; i < 2; ++i) {
        for (double load : loads) {
            delay[i].push_back(50 * pico + 0.2 * slews[i] + drive * load * std::log(2.0));
            slew[i].push_back(50 * pico + drive * load * std::log(4.0));
        }
    }
    liberty::Table delay_table = slew_load_table(slews, loads, delay);
    liberty::Table slew_table = slew_load_table(slews, loads, slew);

    rc::Tree tree = ladder(151.0, 400 * femto, 10, 2 * femto);
    rc::PiModel pi = rc::reduce_to_pi(rc::admittance_moments(tree));
    ASSERT_TRUE(pi.reduced);

    dcalc::CeffResult ceff =
        dcalc::effective_capacitance({&delay_table, &slew_table}, 100 * pico, pi, rising_levels());
    ASSERT_TRUE(ceff.converged);
    EXPECT_GT(ceff.ceff / pi.total(), 0.99);

    rc::Response response = rc::tree_response(tree, ceff.driver.source, rising_levels().levels);
    double wire = response.nodes[10].middle - response.nodes[0].middle;
    double elmore = rc::elmore(tree)[10];
    EXPECT_NEAR(elmore, 151.0 * (200 * femto + 2 * femto), 1e-18);
    EXPECT_GT(wire, 0.95 * elmore) << wire << " s against Elmore " << elmore << " s";
    EXPECT_LT(wire, 1.05 * elmore) << wire << " s against Elmore " << elmore << " s";
}

// One capacitor behind the fitted model crosses the table's figures
TEST(Dmp, FittedDriverReproducesTheTable)
{
    dcalc::EdgeLevels levels = rising_levels();
    double load = 150 * femto;

    for (dcalc::FitSpan span : {dcalc::FitSpan::lower_middle, dcalc::FitSpan::lower_upper}) {
        dcalc::DriverFit fit = dcalc::fit_driver(600 * pico, 750 * pico, 2000.0, load, levels, span);
        rc::RampSource source = fit.source;
        double lower = dcalc::capacitor_crossing(source, load, 0.2);
        double middle = dcalc::capacitor_crossing(source, load, 0.5);
        double upper = dcalc::capacitor_crossing(source, load, 0.8);

        EXPECT_NEAR(source.start + middle, 600 * pico, 1e-15);
        if (span == dcalc::FitSpan::lower_middle)
            EXPECT_NEAR(middle - lower, 375 * pico, 1e-14);
        else
            EXPECT_NEAR(upper - lower, 750 * pico, 1e-14);
        EXPECT_FALSE(fit.resistance_limited);
    }

    // an RC alone slower than the table: the resistance is lowered to fit a step
    dcalc::DriverFit limited = dcalc::fit_driver(600 * pico, 750 * pico, 1e6, load, levels, dcalc::FitSpan::lower_upper);
    EXPECT_TRUE(limited.resistance_limited);
    EXPECT_EQ(limited.source.duration, 0.0);
    EXPECT_NEAR(limited.source.resistance * load * std::log(4.0), 750 * pico, 1e-15);

    // garbled table figures
    EXPECT_NE(arrivalcalc::testing::error_of([&] { dcalc::fit_driver(600 * pico, 0.0, 2000.0, load, levels, dcalc::FitSpan::lower_upper); }), "");
    EXPECT_NE(arrivalcalc::testing::error_of([&] { dcalc::fit_driver(NAN, 750 * pico, 2000.0, load, levels, dcalc::FitSpan::lower_upper); }), "");
}

// The slew-table slope gives the resistance: 1000 ohm times ln 4 per farad
TEST(Dmp, ResistanceFromTheSlewSlope)
{
    std::vector<double> loads = {10 * femto, 300 * femto};
    std::vector<double> slews = {10 * pico, 1000 * pico};
    std::vector<std::vector<double>> slew(2);
    for (int i = 0; i < 2; ++i)
        for (double load : loads)
            slew[i].push_back(20 * pico + 1000.0 * std::log(4.0) * load);
    liberty::Table slew_table = slew_load_table(slews, loads, slew);
    liberty::Table delay_table = slew_table;

    EXPECT_NEAR(dcalc::slope_resistance({&delay_table, &slew_table}, 50 * pico, 100 * femto, rising_levels()),
                1000.0, 1e-6);

    // a slew that falls with load gives no resistance
    for (auto& row : slew_table.values)
        std::swap(row[0], row[1]);
    EXPECT_EQ(dcalc::slope_resistance({&delay_table, &slew_table}, 50 * pico, 100 * femto, rising_levels()), 0.0);
}

// The buffer saturates (slope ratio 983.7 / 684.1 at 23 ps), so with its
// characteristic the search runs on the drive and lands 0.04% away from
// the linear search's Ceff. The receiver path keeps that search but skips
// the response driver, which is then the linear fit at the same Ceff.
TEST(Dmp, ResponseDriverFollowsTheCharacteristicGiven)
{
    BufferRise buffer;
    dcalc::EdgeLevels edge = rising_levels();
    dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(buffer.tables(), edge);
    ASSERT_TRUE(characteristic.saturating());
    EXPECT_NEAR(characteristic.slope_ratio, (1505.53 - 521.8083) / (1115.297 - 431.1861), 1e-9);

    dcalc::CeffResult fitted =
        dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), edge, {}, &characteristic);
    EXPECT_TRUE(fitted.converged);
    EXPECT_EQ(fitted.driver.source.knee, characteristic.knee);
    EXPECT_GT(fitted.driver.source.resistance, 0.0);
    EXPECT_TRUE(fitted.characteristic.saturating());

    // no characteristic: the linear search and its own fit
    dcalc::CeffResult linear = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), edge);
    EXPECT_TRUE(linear.converged);
    EXPECT_EQ(linear.driver.source.knee, 0.0);
    EXPECT_EQ(linear.characteristic.slope_ratio, 0.0);
    EXPECT_EQ(linear.characteristic.knee, 0.0);
    EXPECT_NE(linear.ceff, fitted.ceff);
    EXPECT_LT(std::abs(linear.ceff - fitted.ceff) / fitted.ceff, 0.01);

    // receiver path: the drive search without the response driver
    dcalc::CeffOptions receiver_options;
    receiver_options.response_driver = false;
    dcalc::CeffResult receiver = dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, lesson_pi(), edge,
                                                              receiver_options, &characteristic);
    EXPECT_TRUE(receiver.converged);
    EXPECT_DOUBLE_EQ(receiver.ceff, fitted.ceff);
    EXPECT_DOUBLE_EQ(receiver.delay, fitted.delay);
    EXPECT_EQ(receiver.iterations, fitted.iterations);

    dcalc::DriverFit expected = dcalc::fit_driver(receiver.delay, receiver.table_slew, receiver.resistance,
                                                  receiver.ceff, edge, dcalc::FitSpan::lower_upper);
    EXPECT_EQ(receiver.driver.source.knee, 0.0);
    EXPECT_DOUBLE_EQ(receiver.driver.source.start, expected.source.start);
    EXPECT_DOUBLE_EQ(receiver.driver.source.duration, expected.source.duration);
    EXPECT_DOUBLE_EQ(receiver.driver.source.resistance, expected.source.resistance);
    EXPECT_DOUBLE_EQ(receiver.driver.middle, expected.middle);
}

// The drive search on the lesson's driver and pi. At the Ceff it returns,
// the drive fitted there charges the pi to the same Ceff at the middle
// level, to within the search's 1e-3 stopping move.
TEST(Dmp, DriveSearchConvergesOnTheLessonDriver)
{
    BufferRise buffer;
    dcalc::EdgeLevels edge = rising_levels();
    dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(buffer.tables(), edge);
    ASSERT_TRUE(characteristic.saturating());
    rc::PiModel pi = lesson_pi();

    dcalc::CeffResult result =
        dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, pi, edge, {}, &characteristic);
    ASSERT_TRUE(result.converged);
    EXPECT_GE(result.iterations, 1);
    EXPECT_LT(result.iterations, 30);
    ASSERT_EQ(result.history.size(), static_cast<std::size_t>(result.iterations));
    EXPECT_DOUBLE_EQ(result.ceff, result.history.back());
    EXPECT_GT(result.ceff, pi.c2);
    EXPECT_LT(result.ceff, pi.total());
    EXPECT_FALSE(result.outside);

    // fixed point
    dcalc::DriverFit fit = dcalc::fit_saturating(result.delay, result.table_slew, characteristic, result.ceff, edge);
    double again = dcalc::saturating_pi_middle(pi, fit.source, edge.levels.middle).charge / edge.levels.middle;
    EXPECT_NEAR(again / result.ceff, 1.0, 1e-3);

    // the response driver is that same fit
    EXPECT_EQ(result.driver.source.knee, characteristic.knee);
    EXPECT_DOUBLE_EQ(result.driver.source.start, fit.source.start);
    EXPECT_DOUBLE_EQ(result.driver.source.duration, fit.source.duration);
    EXPECT_DOUBLE_EQ(result.driver.source.resistance, fit.source.resistance);

    // the same answer from the lowest table load
    dcalc::CeffOptions from_low;
    from_low.start = 107.832 * femto;
    dcalc::CeffResult low =
        dcalc::effective_capacitance(buffer.tables(), 34.015 * pico, pi, edge, from_low, &characteristic);
    ASSERT_TRUE(low.converged);
    EXPECT_LT(low.iterations, 30);
    EXPECT_LT(std::abs(low.ceff - result.ceff) / result.ceff, 2e-3) << low.ceff << " " << result.ceff;
}

// Unreduced, the whole load sits in C2 behind the ramp: tau = 100 ps and
// a 200 ps ramp give (t + tau (exp(-t / tau) - 1)) / 200 ps, e^-1 / 2 at 100 ps
TEST(Dmp, UnreducedPiIsOneCapacitor)
{
    rc::PiModel pi;
    pi.c2 = 100 * femto;
    pi.resistance = 300.0;
    pi.c1 = 50 * femto;
    pi.reduced = false;
    rc::RampSource source;
    source.resistance = 1000.0;
    source.duration = 200 * pico;

    dcalc::PiState state = dcalc::pi_state(pi, source, 100 * pico);
    double near = 0.5 * std::exp(-1.0);
    EXPECT_NEAR(state.near, near, 1e-12);
    EXPECT_NEAR(state.charge / femto, 100.0 * near, 1e-9);
}

// Falling levels are read as 1 - v, so the upper slew threshold becomes the lower level
TEST(Dmp, EdgeLevelsPerEdge)
{
    liberty::Thresholds thresholds;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.9;
    thresholds.slew_lower_fall = 0.3;
    thresholds.slew_upper_fall = 0.7;
    thresholds.output_fall = 0.4;

    dcalc::EdgeLevels rise = dcalc::edge_levels(thresholds, true);
    EXPECT_DOUBLE_EQ(rise.levels.lower, 0.1);
    EXPECT_DOUBLE_EQ(rise.levels.upper, 0.9);

    dcalc::EdgeLevels fall = dcalc::edge_levels(thresholds, false);
    EXPECT_DOUBLE_EQ(fall.levels.lower, 0.3);
    EXPECT_DOUBLE_EQ(fall.levels.middle, 0.6);
    EXPECT_DOUBLE_EQ(fall.levels.upper, 0.7);

    thresholds.slew_derate = 0.0;
    EXPECT_NE(arrivalcalc::testing::error_of([&] { dcalc::edge_levels(thresholds, true); }), "");
}

TEST(Dmp, MissingTableFails)
{
    BufferRise buffer;
    EXPECT_NE(arrivalcalc::testing::error_of([&] {
                  dcalc::effective_capacitance({&buffer.delay, nullptr}, 34 * pico, lesson_pi(), rising_levels());
              }),
              "");
    EXPECT_NE(arrivalcalc::testing::error_of([&] {
                  dcalc::effective_capacitance(buffer.tables(), -1 * pico, lesson_pi(), rising_levels());
              }),
              "");
}
