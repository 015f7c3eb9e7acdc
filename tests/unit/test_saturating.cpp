// Alpha-power driver model against hand calculations
#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "rc/response.h"
#include "util/error.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace arrivalcalc;

using arrivalcalc::testing::slew_load_table;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

rc::RampSource element(double knee, double resistance)
{
    rc::RampSource source;
    source.resistance = resistance;
    source.knee = knee;
    return source;
}

dcalc::EdgeLevels rising_levels()
{
    liberty::Thresholds thresholds;
    return dcalc::edge_levels(thresholds, true);
}

// Delay and slew tables that rise in load by swing_per_load times the
// given spans, with an input-slew term so that no two corners agree
struct SyntheticTables {
    liberty::Table delay;
    liberty::Table slew;

    dcalc::DriverTables tables() const { return {&delay, &slew}; }
};

SyntheticTables synthetic_tables(double delay_span, double slew_span, double swing_per_current)
{
    std::vector<double> slews = {20 * pico, 80 * pico, 300 * pico};
    std::vector<double> loads = {5 * femto, 20 * femto, 60 * femto, 150 * femto};
    std::vector<std::vector<double>> delay(slews.size());
    std::vector<std::vector<double>> slew(slews.size());
    for (std::size_t i = 0; i < slews.size(); ++i) {
        for (double load : loads) {
            delay[i].push_back(15 * pico + 0.35 * slews[i] + load * swing_per_current * delay_span);
            slew[i].push_back(10 * pico + 0.2 * slews[i] + load * swing_per_current * slew_span);
        }
    }
    return {slew_load_table(slews, loads, delay), slew_load_table(slews, loads, slew)};
}

// The element's current, written out again away from the library
double hand_current(double knee, double resistance, double difference)
{
    if (knee <= 0.0)
        return difference / resistance;
    double x = std::min(std::abs(difference) / knee, 1.0);
    double current = knee / (2.0 * resistance) * (2.0 * x - x * x);
    return difference < 0.0 ? -current : current;
}

// One capacitor behind the element, from the ramp's start, by RK4 in
// steps of step_size with the ramp's end on a step boundary
rc::Crossings hand_crossings(const rc::RampSource& source, double capacitance, const rc::Levels& levels,
                             double step_size)
{
    auto ramp = [&](double time) {
        return source.duration > 0.0 ? std::clamp(time / source.duration, 0.0, 1.0) : 1.0;
    };
    auto rate = [&](double time, double value) {
        return hand_current(source.knee, source.resistance, ramp(time) - value) / capacitance;
    };

    rc::Crossings crossings;
    double targets[] = {levels.lower, levels.middle, levels.upper};
    double* results[] = {&crossings.lower, &crossings.middle, &crossings.upper};
    int passed = 0;
    double time = 0.0;
    double value = 0.0;
    auto run = [&](double step, long count) {
        for (long k = 0; k < count && passed < 3; ++k) {
            double k1 = rate(time, value);
            double k2 = rate(time + 0.5 * step, value + 0.5 * step * k1);
            double k3 = rate(time + 0.5 * step, value + 0.5 * step * k2);
            double k4 = rate(time + step, value + step * k3);
            double next = value + step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
            while (passed < 3 && next >= targets[passed]) {
                *results[passed] = time + step * (targets[passed] - value) / (next - value);
                ++passed;
            }
            value = next;
            time += step;
        }
    };

    if (source.duration > 0.0) {
        long count = static_cast<long>(std::ceil(source.duration / step_size));
        run(source.duration / count, count);
    }
    run(step_size, 100000000L);
    EXPECT_EQ(passed, 3) << "the hand integration did not pass the upper level";
    return crossings;
}

}  // namespace

// Knee 0.5 and 1 kohm: saturation at 0.25 mA per volt of swing
TEST(Saturating, ElementCurrentByHand)
{
    rc::RampSource source = element(0.5, 1000.0);

    // x = 0
    rc::ElementCurrent zero = rc::element_current(source, 0.0);
    EXPECT_DOUBLE_EQ(zero.current, 0.0);
    EXPECT_DOUBLE_EQ(zero.slope, 1e-3);

    // x = 0.5: 0.25 mA (1 - 0.25), slope 0.25 mA (2 - 1) / 0.5
    rc::ElementCurrent half = rc::element_current(source, 0.25);
    EXPECT_DOUBLE_EQ(half.current, 0.1875e-3);
    EXPECT_DOUBLE_EQ(half.slope, 0.5e-3);

    // x = 1 and x = 2, saturated
    rc::ElementCurrent knee = rc::element_current(source, 0.5);
    EXPECT_DOUBLE_EQ(knee.current, 0.25e-3);
    EXPECT_DOUBLE_EQ(knee.slope, 0.0);
    rc::ElementCurrent beyond = rc::element_current(source, 1.0);
    EXPECT_DOUBLE_EQ(beyond.current, 0.25e-3);
    EXPECT_DOUBLE_EQ(beyond.slope, 0.0);

    // odd current, even slope
    rc::ElementCurrent negative = rc::element_current(source, -0.25);
    EXPECT_DOUBLE_EQ(negative.current, -0.1875e-3);
    EXPECT_DOUBLE_EQ(negative.slope, 0.5e-3);
    rc::ElementCurrent negative_saturated = rc::element_current(source, -0.8);
    EXPECT_DOUBLE_EQ(negative_saturated.current, -0.25e-3);
    EXPECT_DOUBLE_EQ(negative_saturated.slope, 0.0);

    // x = 0.3: 0.25 mA (0.6 - 0.09) and 0.25 mA (2 - 0.6) / 0.5
    rc::ElementCurrent inside = rc::element_current(source, 0.15);
    EXPECT_DOUBLE_EQ(inside.current, 0.1275e-3);
    EXPECT_DOUBLE_EQ(inside.slope, 0.7e-3);
}

TEST(Saturating, ZeroKneeIsAResistor)
{
    rc::RampSource source = element(0.0, 1000.0);
    for (double difference : {0.0, 0.3, -0.7, 1.0}) {
        rc::ElementCurrent result = rc::element_current(source, difference);
        EXPECT_DOUBLE_EQ(result.current, difference / 1000.0) << difference;
        EXPECT_DOUBLE_EQ(result.slope, 1e-3) << difference;
    }
}

TEST(Saturating, SpanTimeByHand)
{
    // saturated over the whole span
    EXPECT_NEAR(dcalc::span_time(0.5, 0.5, 1.0), 0.5, 1e-12);
    EXPECT_NEAR(dcalc::span_time(0.1, 0.2, 0.8), 0.6, 1e-12);

    // Saturated from 0.8 down to the knee at 0.5, 0.3. Below it the current
    // is 2x - x^2 with x = u / 0.5, so the rest is 0.5 times the integral of
    // dx / (x (2 - x)) from 0.4 to 1, which is [ln(x / (2 - x)) / 2] there,
    // (0 - ln 0.25) / 2. That gives 0.3 + 0.25 ln 4.
    EXPECT_NEAR(dcalc::span_time(0.5, 0.2, 0.8), 0.3 + 0.25 * std::log(4.0), 1e-12);

    // below the knee throughout: knee [ln(x / (2 - x)) / 2] from x = 0.2 / knee to 0.8 / knee
    double knee = 4.0;
    double below = 0.5 * knee * (std::log(0.2 / 1.8) - std::log(0.05 / 1.95));
    EXPECT_NEAR(dcalc::span_time(knee, 0.2, 0.8), below, 1e-12);
}

TEST(Saturating, SpanTimeRejectsInvalidArguments)
{
    double not_a_number = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(dcalc::span_time(0.0, 0.2, 0.8), Error);
    EXPECT_THROW(dcalc::span_time(-0.5, 0.2, 0.8), Error);
    EXPECT_THROW(dcalc::span_time(not_a_number, 0.2, 0.8), Error);
    EXPECT_THROW(dcalc::span_time(0.5, 0.0, 0.8), Error);
    EXPECT_THROW(dcalc::span_time(0.5, -0.2, 0.8), Error);
    EXPECT_THROW(dcalc::span_time(0.5, 0.8, 0.2), Error);
    EXPECT_THROW(dcalc::span_time(0.5, 0.5, 0.5), Error);
    EXPECT_THROW(dcalc::span_time(0.5, 0.2, not_a_number), Error);
}

// A = VDD / I_saturation of 3 kohm, so R = knee A / 2
TEST(Saturating, CharacteristicRecoversKneeAndResistance)
{
    double swing_per_current = 3000.0;
    for (double knee : {0.3, 0.5, 0.8}) {
        SyntheticTables synthetic = synthetic_tables(dcalc::span_time(knee, 0.5, 1.0),
                                                     dcalc::span_time(knee, 0.2, 0.8), swing_per_current);
        dcalc::OutputCharacteristic result =
            dcalc::output_characteristic(synthetic.tables(), 50 * pico, rising_levels());

        EXPECT_NEAR(result.knee, knee, 1e-6);
        EXPECT_NEAR(result.resistance, 0.5 * knee * swing_per_current, 1e-6 * 0.5 * knee * swing_per_current)
            << "knee " << knee;
        EXPECT_NEAR(result.slope_ratio, dcalc::span_time(knee, 0.2, 0.8) / dcalc::span_time(knee, 0.5, 1.0), 1e-9);
    }
}

// Delay slope ln 2 R and slew slope ln 4 R for 2 kohm. The ratio of an
// exact resistor table can round a little below 2, and that must still
// read as a resistor rather than as the largest knee the search allows.
TEST(Saturating, ResistorTableHasNoKnee)
{
    SyntheticTables synthetic = synthetic_tables(std::log(2.0), std::log(4.0), 2000.0);
    dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), 50 * pico, rising_levels());
    EXPECT_NEAR(result.slope_ratio, 2.0, 1e-9);
    EXPECT_EQ(result.knee, 0.0);
    EXPECT_EQ(result.resistance, 0.0);

    // past a resistor
    SyntheticTables beyond = synthetic_tables(std::log(2.0), 1.01 * std::log(4.0), 2000.0);
    dcalc::OutputCharacteristic past = dcalc::output_characteristic(beyond.tables(), 50 * pico, rising_levels());
    EXPECT_EQ(past.knee, 0.0);
    EXPECT_EQ(past.resistance, 0.0);
}

// A constant current spends 0.5 of C VDD / I on the delay and 0.6 on the slew
TEST(Saturating, CurrentSourceTableHasTheSmallestKnee)
{
    SyntheticTables synthetic = synthetic_tables(0.5, 0.6, 3000.0);
    dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), 50 * pico, rising_levels());
    EXPECT_NEAR(result.slope_ratio, 1.2, 1e-9);

    // the ratio is flat to third order at this end, so rounding moves the knee by about 1e-5
    EXPECT_NEAR(result.knee, 0.2, 1e-4);
    EXPECT_NEAR(result.resistance, 0.5 * 0.2 * 3000.0, 1e-3 * 300.0);
}

// Knee 0.5 and 280 ohm into 100 fF: the step alone spans 20% to 80% in
// 100 fF 1120 ohm (0.3 + 0.25 ln 4) = 72.4 ps
TEST(Saturating, FittedRampReproducesTheTable)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.knee = 0.5;
    characteristic.resistance = 280.0;
    double load = 100 * femto;
    dcalc::EdgeLevels edge = rising_levels();
    double delay = 120 * pico;

    for (double slew : {90 * pico, 150 * pico, 400 * pico}) {
        dcalc::DriverFit fit = dcalc::fit_saturating(delay, slew, characteristic, load, edge);
        EXPECT_FALSE(fit.resistance_limited);
        EXPECT_GT(fit.source.duration, 0.0);
        EXPECT_EQ(fit.source.knee, 0.5);
        EXPECT_EQ(fit.source.resistance, 280.0);

        // 0.01 ps RK4 steps, far finer than the 0.1 ps asked of the fit
        rc::Crossings hand = hand_crossings(fit.source, load, edge.levels, 0.01 * pico);
        double lower = fit.source.start + hand.lower;
        double middle = fit.source.start + hand.middle;
        double upper = fit.source.start + hand.upper;
        EXPECT_NEAR(middle, delay, 0.1 * pico) << "slew " << slew / pico << " ps";
        EXPECT_NEAR(upper - lower, slew, 0.1 * pico) << "slew " << slew / pico << " ps";
        EXPECT_NEAR(fit.source.start + fit.middle, delay, 1e-18);

        // The fit has two free figures, the middle and the spread, so the
        // slew levels land within about 2% of the slew of the delay less or
        // plus half the slew, and not on it. The edge is not symmetric about
        // its middle.
        EXPECT_NEAR(lower, delay - 0.5 * slew, 0.03 * slew) << "slew " << slew / pico << " ps";
        EXPECT_NEAR(upper, delay + 0.5 * slew, 0.03 * slew) << "slew " << slew / pico << " ps";
    }
}

// A 50 ps table slew is faster than the 72.4 ps step, so the resistance
// is scaled by 50 / 72.4
TEST(Saturating, FastTableSlewLimitsTheResistance)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.knee = 0.5;
    characteristic.resistance = 280.0;
    double load = 100 * femto;
    dcalc::EdgeLevels edge = rising_levels();
    double delay = 120 * pico;
    double slew = 50 * pico;

    dcalc::DriverFit fit = dcalc::fit_saturating(delay, slew, characteristic, load, edge);
    EXPECT_TRUE(fit.resistance_limited);
    EXPECT_EQ(fit.source.duration, 0.0);
    EXPECT_EQ(fit.source.knee, 0.5);

    // slew = C (2 R / knee) span_time(knee, 0.2, 0.8)
    double span = 0.3 + 0.25 * std::log(4.0);
    double resistance = slew * 0.5 / (2.0 * load * span);
    // the fit's own RK4 interpolates its crossings linearly, good to about 2e-4
    EXPECT_NEAR(fit.source.resistance, resistance, 1e-3 * resistance);
    EXPECT_LT(fit.source.resistance, 0.75 * 280.0);

    rc::Crossings hand = hand_crossings(fit.source, load, edge.levels, 0.01 * pico);
    EXPECT_NEAR(fit.source.start + hand.middle, delay, 0.1 * pico);
    EXPECT_NEAR(hand.upper - hand.lower, slew, 0.1 * pico);
}

TEST(Saturating, FitRejectsInvalidArguments)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.knee = 0.5;
    characteristic.resistance = 280.0;
    dcalc::OutputCharacteristic resistor;
    resistor.resistance = 280.0;
    dcalc::EdgeLevels edge = rising_levels();

    EXPECT_THROW(dcalc::fit_saturating(120 * pico, 150 * pico, resistor, 100 * femto, edge), Error);
    EXPECT_THROW(dcalc::fit_saturating(120 * pico, 0.0, characteristic, 100 * femto, edge), Error);
    EXPECT_THROW(dcalc::fit_saturating(NAN, 150 * pico, characteristic, 100 * femto, edge), Error);
    EXPECT_THROW(dcalc::fit_saturating(120 * pico, 150 * pico, characteristic, 0.0, edge), Error);
}
