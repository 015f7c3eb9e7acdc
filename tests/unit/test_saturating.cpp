// Saturating driver model against hand calculations
#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/response.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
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

// Delay and slew tables that rise in load by swing_per_current times each
// row's spans, with an input-slew term so that no two corners agree. The
// rows take the input slews 20, 80 and 300 ps in that order.
struct SyntheticTables {
    liberty::Table delay;
    liberty::Table slew;

    dcalc::DriverTables tables() const { return {&delay, &slew}; }
};

struct Spans {
    double delay = 0.0;
    double slew = 0.0;
};

SyntheticTables synthetic_rows(const std::vector<Spans>& rows, double swing_per_current)
{
    std::vector<double> slews = {20 * pico, 80 * pico, 300 * pico};
    slews.resize(rows.size());
    std::vector<double> loads = {5 * femto, 20 * femto, 60 * femto, 150 * femto};
    std::vector<std::vector<double>> delay(slews.size());
    std::vector<std::vector<double>> slew(slews.size());
    for (std::size_t i = 0; i < slews.size(); ++i) {
        for (double load : loads) {
            delay[i].push_back(15 * pico + 0.35 * slews[i] + load * swing_per_current * rows[i].delay);
            slew[i].push_back(10 * pico + 0.2 * slews[i] + load * swing_per_current * rows[i].slew);
        }
    }
    return {slew_load_table(slews, loads, delay), slew_load_table(slews, loads, slew)};
}

SyntheticTables synthetic_tables(double delay_span, double slew_span, double swing_per_current)
{
    Spans spans{delay_span, slew_span};
    return synthetic_rows({spans, spans, spans}, swing_per_current);
}

// Integral of du / (1 - (1 - u / knee)^4), flat at 1 past the knee, by
// Simpson's rule on either side of the knee
double hand_span(double knee, double lower, double upper)
{
    auto inverse = [&](double remaining) {
        double x = std::min(remaining / knee, 1.0);
        return 1.0 / (1.0 - std::pow(1.0 - x, 4));
    };
    auto simpson = [&](double from, double to) {
        if (!(to > from))
            return 0.0;
        const int intervals = 4000;
        double width = (to - from) / intervals;
        double sum = inverse(from) + inverse(to);
        for (int i = 1; i < intervals; ++i)
            sum += (i % 2 == 1 ? 4.0 : 2.0) * inverse(from + i * width);
        return sum * width / 3.0;
    };
    double knee_point = std::clamp(knee, lower, upper);
    return simpson(lower, knee_point) + simpson(knee_point, upper);
}

// Spans of the characteristic with this knee, at 20/50/80% levels
Spans knee_spans(double knee)
{
    return {hand_span(knee, 0.5, 1.0), hand_span(knee, 0.2, 0.8)};
}

// The same table with its slew index written from the largest slew down
liberty::Table descending_slews(liberty::Table table)
{
    std::reverse(table.index_1.begin(), table.index_1.end());
    std::reverse(table.values.begin(), table.values.end());
    return table;
}

// The same table with loads in index_1
liberty::Table transposed(const liberty::Table& table)
{
    liberty::Table result;
    result.variables = {table.variables[1], table.variables[0]};
    result.index_1 = table.index_2;
    result.index_2 = table.index_1;
    result.values.assign(table.index_2.size(), std::vector<double>(table.index_1.size()));
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            result.values[j][i] = table.values[i][j];
    return result;
}

// A reduced pi inside the synthetic tables' loads
rc::PiModel small_pi()
{
    rc::PiModel pi;
    pi.c2 = 20 * femto;
    pi.resistance = 400.0;
    pi.c1 = 60 * femto;
    pi.reduced = true;
    return pi;
}

void expect_same_characteristic(const dcalc::OutputCharacteristic& result,
                                const dcalc::OutputCharacteristic& expected)
{
    EXPECT_EQ(dcalc::characteristic_name(result.kind), dcalc::characteristic_name(expected.kind));
    EXPECT_DOUBLE_EQ(result.knee, expected.knee);
    EXPECT_DOUBLE_EQ(result.resistance, expected.resistance);
    EXPECT_DOUBLE_EQ(result.slope_ratio, expected.slope_ratio);
    EXPECT_DOUBLE_EQ(result.fit_slew, expected.fit_slew);
    EXPECT_DOUBLE_EQ(result.small_load, expected.small_load);
    EXPECT_DOUBLE_EQ(result.large_load, expected.large_load);
}

// The element's current, written out again away from the library
double hand_current(double knee, double resistance, double difference)
{
    if (knee <= 0.0)
        return difference / resistance;
    double x = std::min(std::abs(difference) / knee, 1.0);
    double current = knee / (4.0 * resistance) * (1.0 - std::pow(1.0 - x, 4));
    return difference < 0.0 ? -current : current;
}

double hand_ramp(const rc::RampSource& source, double time)
{
    return source.duration > 0.0 ? std::clamp(time / source.duration, 0.0, 1.0) : 1.0;
}

// The drive: the ramp times the characteristic at the remaining voltage
double hand_drive(const rc::RampSource& source, double time, double pin)
{
    return hand_ramp(source, time) * hand_current(source.knee, source.resistance, 1.0 - pin);
}

// One capacitor behind the drive, from the ramp's start, by RK4 in steps
// of step_size with the ramp's end on a step boundary
rc::Crossings hand_crossings(const rc::RampSource& source, double capacitance, const rc::Levels& levels,
                             double step_size)
{
    auto rate = [&](double time, double value) { return hand_drive(source, time, value) / capacitance; };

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

// Knee 0.5 and 1 kohm: saturation at 0.5 / 4 kohm = 0.125 mA per volt of
// swing, and the slope at zero 0.125 mA 4 / 0.5 = 1 mA/V, so 1 kohm
TEST(Saturating, ElementCurrentByHand)
{
    rc::RampSource source = element(0.5, 1000.0);

    // x = 0
    rc::ElementCurrent zero = rc::element_current(source, 0.0);
    EXPECT_DOUBLE_EQ(zero.current, 0.0);
    EXPECT_DOUBLE_EQ(zero.slope, 1e-3);

    // x = 0.5: 0.125 mA (1 - 0.5^4) and 0.125 mA 4 (0.5^3) / 0.5
    rc::ElementCurrent half = rc::element_current(source, 0.25);
    EXPECT_DOUBLE_EQ(half.current, 0.1171875e-3);
    EXPECT_DOUBLE_EQ(half.slope, 0.125e-3);

    // x = 1 and x = 2, saturated
    rc::ElementCurrent knee = rc::element_current(source, 0.5);
    EXPECT_DOUBLE_EQ(knee.current, 0.125e-3);
    EXPECT_DOUBLE_EQ(knee.slope, 0.0);
    rc::ElementCurrent beyond = rc::element_current(source, 1.0);
    EXPECT_DOUBLE_EQ(beyond.current, 0.125e-3);
    EXPECT_DOUBLE_EQ(beyond.slope, 0.0);

    // odd current, even slope
    rc::ElementCurrent negative = rc::element_current(source, -0.25);
    EXPECT_DOUBLE_EQ(negative.current, -0.1171875e-3);
    EXPECT_DOUBLE_EQ(negative.slope, 0.125e-3);
    rc::ElementCurrent negative_saturated = rc::element_current(source, -0.8);
    EXPECT_DOUBLE_EQ(negative_saturated.current, -0.125e-3);
    EXPECT_DOUBLE_EQ(negative_saturated.slope, 0.0);

    // x = 0.3: 0.125 mA (1 - 0.7^4) = 0.125 mA (1 - 0.2401) and
    // 0.125 mA 4 (0.7^3) / 0.5 = 0.125 mA 4 0.343 / 0.5
    rc::ElementCurrent inside = rc::element_current(source, 0.15);
    EXPECT_DOUBLE_EQ(inside.current, 0.0949875e-3);
    EXPECT_DOUBLE_EQ(inside.slope, 0.343e-3);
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

// Knee 0.5 and 1 kohm again: the drive is the ramp times
// 0.125 mA (1 - (1 - x)^4) at x = (1 - pin) / 0.5, and without a knee
// (ramp - pin) / 1 kohm
TEST(Saturating, DriverCurrentByHand)
{
    rc::RampSource source = element(0.5, 1000.0);

    // gate off
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 0.0, 0.0), 0.0);
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 0.0, 0.3), 0.0);

    // half on, saturated at 0.8 remaining: 0.5 * 0.125 mA
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 0.5, 0.2), 0.0625e-3);

    // half on, 0.25 remaining (x = 0.5): 0.5 * 0.125 mA * 0.9375
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 0.5, 0.75), 0.05859375e-3);

    // fully on, 0.15 remaining (x = 0.3): 0.125 mA * 0.7599
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 1.0, 0.85), 0.0949875e-3);

    // Past the rail the remaining voltage is -0.25 (x = -0.5), so the drive
    // pulls back: -0.125 mA * 0.9375, halved at half the ramp
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 1.0, 1.25), -0.1171875e-3);
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 0.5, 1.25), -0.05859375e-3);

    // the pin at the rail takes nothing
    EXPECT_DOUBLE_EQ(rc::driver_current(source, 1.0, 1.0), 0.0);

    // no knee: the resistor between ramp and pin
    rc::RampSource resistor = element(0.0, 1000.0);
    EXPECT_DOUBLE_EQ(rc::driver_current(resistor, 0.5, 0.2), 0.3e-3);
    EXPECT_DOUBLE_EQ(rc::driver_current(resistor, 0.0, 0.3), -0.3e-3);
    EXPECT_DOUBLE_EQ(rc::driver_current(resistor, 1.0, 1.0), 0.0);
}

TEST(Saturating, SpanTimeByHand)
{
    // saturated over the whole span
    EXPECT_NEAR(dcalc::span_time(0.5, 0.5, 1.0), 0.5, 1e-12);
    EXPECT_NEAR(dcalc::span_time(0.1, 0.2, 0.8), 0.6, 1e-12);

    // Saturated from 0.8 down to the knee at 0.5, 0.3. Below it the current
    // is 1 - (1 - x)^4 with x = u / 0.5, so the rest is 0.5 times the
    // integral of dx / (1 - (1 - x)^4) from 0.4 to 1. With y = 1 - x that is
    // dy / (1 - y^4) = (dy / (1 - y^2) + dy / (1 + y^2)) / 2 from 0 to 0.6,
    // or (atanh 0.6 + atan 0.6) / 2, and atanh 0.6 = ln(1.6 / 0.4) / 2 = ln 2.
    // That gives 0.3 + 0.25 (ln 2 + atan 0.6) = 0.6084.
    EXPECT_NEAR(dcalc::span_time(0.5, 0.2, 0.8), 0.3 + 0.25 * (std::log(2.0) + std::atan(0.6)), 1e-12);

    // Below the knee throughout, from x = 0.2 / 4 to 0.8 / 4, so y from 0.95
    // down to 0.8: 4 (atanh 0.95 + atan 0.95 - atanh 0.8 - atan 0.8) / 2,
    // with atanh 0.95 = ln 39 / 2 and atanh 0.8 = ln 9 / 2
    double knee = 4.0;
    double below = 0.5 * knee * (0.5 * std::log(39.0) + std::atan(0.95) - 0.5 * std::log(9.0) - std::atan(0.8));
    EXPECT_NEAR(dcalc::span_time(knee, 0.2, 0.8), below, 1e-12);

    // the primitive against Simpson's rule, with the knee inside the span and above it
    for (double other_knee : {0.65, 1.3}) {
        EXPECT_NEAR(dcalc::span_time(other_knee, 0.5, 1.0), hand_span(other_knee, 0.5, 1.0), 1e-12)
            << "knee " << other_knee;
        EXPECT_NEAR(dcalc::span_time(other_knee, 0.2, 0.8), hand_span(other_knee, 0.2, 0.8), 1e-12)
            << "knee " << other_knee;
    }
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

// A = VDD / I_saturation of 3 kohm, so R = knee A / 4
TEST(Saturating, CharacteristicRecoversKneeAndResistance)
{
    double swing_per_current = 3000.0;
    for (double knee : {0.3, 0.5, 0.8}) {
        Spans spans = knee_spans(knee);
        SyntheticTables synthetic = synthetic_tables(spans.delay, spans.slew, swing_per_current);
        dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), rising_levels());

        EXPECT_EQ(dcalc::characteristic_name(result.kind), "saturating") << "knee " << knee;
        EXPECT_NEAR(result.knee, knee, 1e-6);
        EXPECT_NEAR(result.resistance, 0.25 * knee * swing_per_current, 1e-6 * 0.25 * knee * swing_per_current)
            << "knee " << knee;
        EXPECT_NEAR(result.slope_ratio, spans.slew / spans.delay, 1e-9);
        EXPECT_DOUBLE_EQ(result.fit_slew, 20 * pico);
        EXPECT_DOUBLE_EQ(result.small_load, 60 * femto);
        EXPECT_DOUBLE_EQ(result.large_load, 150 * femto);
    }
}

// Delay slope ln 2 R and slew slope ln 4 R for 2 kohm. The ratio of an
// exact resistor table can round a little below 2, and that must still
// read as a resistor rather than as the largest knee the search allows.
TEST(Saturating, ResistorTableHasNoKnee)
{
    EXPECT_NEAR(dcalc::resistor_ratio(rising_levels()), 2.0, 1e-15);

    SyntheticTables synthetic = synthetic_tables(std::log(2.0), std::log(4.0), 2000.0);
    dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), rising_levels());
    EXPECT_EQ(dcalc::characteristic_name(result.kind), "resistor");
    EXPECT_NEAR(result.slope_ratio, 2.0, 1e-9);
    EXPECT_EQ(result.knee, 0.0);
    EXPECT_EQ(result.resistance, 0.0);

    // past a resistor
    SyntheticTables beyond = synthetic_tables(std::log(2.0), 1.01 * std::log(4.0), 2000.0);
    dcalc::OutputCharacteristic past = dcalc::output_characteristic(beyond.tables(), rising_levels());
    EXPECT_EQ(dcalc::characteristic_name(past.kind), "resistor");
    EXPECT_EQ(past.knee, 0.0);
    EXPECT_EQ(past.resistance, 0.0);
}

// A constant current spends 0.5 of C VDD / I on the delay and 0.6 on the
// slew. That ratio, and any below it, falls back to the linear resistance
// rather than to the smallest knee of 0.2.
TEST(Saturating, CurrentSourceTableFallsBackToTheResistance)
{
    EXPECT_NEAR(dcalc::current_source_ratio(rising_levels()), 1.2, 1e-15);

    SyntheticTables synthetic = synthetic_tables(0.5, 0.6, 3000.0);
    dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), rising_levels());
    EXPECT_NEAR(result.slope_ratio, 1.2, 1e-9);
    EXPECT_EQ(dcalc::characteristic_name(result.kind), "fallback_current_source");
    EXPECT_TRUE(result.fallback());
    EXPECT_EQ(result.knee, 0.0);
    EXPECT_EQ(result.resistance, 0.0);
}

// Ratio 1.1 at 20 ps, a knee of 0.5 in the slower rows
TEST(Saturating, RatioBelowACurrentSourceGivesALinearDriver)
{
    Spans below{0.5, 0.55};
    SyntheticTables synthetic = synthetic_rows({below, knee_spans(0.5), knee_spans(0.5)}, 3000.0);
    dcalc::EdgeLevels edge = rising_levels();
    dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(synthetic.tables(), edge);
    EXPECT_EQ(dcalc::characteristic_name(characteristic.kind), "fallback_current_source");
    EXPECT_NEAR(characteristic.slope_ratio, 1.1, 1e-9);
    EXPECT_EQ(characteristic.knee, 0.0);
    EXPECT_EQ(characteristic.resistance, 0.0);

    for (double input_slew : {20 * pico, 300 * pico}) {
        dcalc::CeffResult result =
            dcalc::effective_capacitance(synthetic.tables(), input_slew, small_pi(), edge, {}, &characteristic);
        EXPECT_TRUE(result.converged) << input_slew / pico << " ps";
        EXPECT_EQ(result.driver.source.knee, 0.0);
        EXPECT_GT(result.driver.source.resistance, 0.0);
        EXPECT_EQ(dcalc::characteristic_name(result.characteristic.kind), "fallback_current_source");
    }
}

// One load, one value, and a table in input slew only
TEST(Saturating, FewLoadsGiveALinearDriver)
{
    std::vector<double> slews = {20 * pico, 80 * pico, 300 * pico};
    liberty::Table one_load_delay = slew_load_table(slews, {50 * femto}, {{60 * pico}, {70 * pico}, {110 * pico}});
    liberty::Table one_load_slew = slew_load_table(slews, {50 * femto}, {{80 * pico}, {85 * pico}, {120 * pico}});

    liberty::Table scalar_delay;
    scalar_delay.values = {{60 * pico}};
    liberty::Table scalar_slew;
    scalar_slew.values = {{80 * pico}};

    liberty::Table slew_only_delay;
    slew_only_delay.variables = {"input_net_transition"};
    slew_only_delay.index_1 = slews;
    slew_only_delay.values = {{60 * pico}, {70 * pico}, {110 * pico}};
    liberty::Table slew_only_slew = slew_only_delay;
    slew_only_slew.values = {{80 * pico}, {85 * pico}, {120 * pico}};

    dcalc::EdgeLevels edge = rising_levels();
    std::vector<dcalc::DriverTables> cases = {
        {&one_load_delay, &one_load_slew}, {&scalar_delay, &scalar_slew}, {&slew_only_delay, &slew_only_slew}};
    for (std::size_t i = 0; i < cases.size(); ++i) {
        dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(cases[i], edge);
        EXPECT_EQ(dcalc::characteristic_name(characteristic.kind), "fallback_few_loads") << "case " << i;
        EXPECT_EQ(characteristic.knee, 0.0);
        EXPECT_EQ(characteristic.resistance, 0.0);

        dcalc::CeffResult result;
        EXPECT_EQ(arrivalcalc::testing::error_of([&] {
                      result = dcalc::effective_capacitance(cases[i], 50 * pico, small_pi(), edge, {}, &characteristic);
                  }),
                  "")
            << "case " << i;
        EXPECT_TRUE(result.converged) << "case " << i;
        EXPECT_TRUE(std::isfinite(result.ceff) && result.ceff > 0.0) << "case " << i;
        EXPECT_EQ(result.driver.source.knee, 0.0) << "case " << i;
    }
}

// The rows at 80 and 300 ps have knees of 0.3 and a resistor's ratio, so
// a fit at either would differ from the 0.5 of the 20 ps row
TEST(Saturating, CharacteristicComesFromTheSmallestSlew)
{
    SyntheticTables synthetic =
        synthetic_rows({knee_spans(0.5), knee_spans(0.3), {std::log(2.0), std::log(4.0)}}, 3000.0);
    SyntheticTables first_row = synthetic_rows({knee_spans(0.5)}, 3000.0);
    SyntheticTables second_row = synthetic_rows({knee_spans(0.3)}, 3000.0);
    dcalc::EdgeLevels edge = rising_levels();

    dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), edge);
    dcalc::OutputCharacteristic expected = dcalc::output_characteristic(first_row.tables(), edge);
    expect_same_characteristic(result, expected);
    EXPECT_NEAR(result.knee, 0.5, 1e-6);
    EXPECT_NEAR(result.resistance, 0.25 * 0.5 * 3000.0, 1e-6 * 375.0);
    EXPECT_GT(std::abs(dcalc::output_characteristic(second_row.tables(), edge).knee - result.knee), 0.1);

    // held for a lookup at any input slew
    for (double input_slew : {20 * pico, 80 * pico, 300 * pico}) {
        dcalc::CeffResult ceff =
            dcalc::effective_capacitance(synthetic.tables(), input_slew, small_pi(), edge, {}, &result);
        EXPECT_TRUE(ceff.converged) << input_slew / pico << " ps";
        EXPECT_EQ(ceff.driver.source.knee, result.knee) << input_slew / pico << " ps";
        expect_same_characteristic(ceff.characteristic, result);
    }
}

// 1 ppm either side of the current source's 1.2 and the resistor's 2.0
TEST(Saturating, RatioLimitsByOnePartPerMillion)
{
    struct Case {
        double ratio;
        std::string kind;
    };
    std::vector<Case> cases = {{1.2 * (1.0 + 1e-6), "saturating"},
                               {1.2 * (1.0 - 1e-6), "fallback_current_source"},
                               {2.0 * (1.0 - 1e-6), "saturating"},
                               {2.0 * (1.0 + 1e-6), "resistor"}};
    double delay_span = 0.5;
    for (const Case& limit : cases) {
        SyntheticTables synthetic = synthetic_tables(delay_span, limit.ratio * delay_span, 3000.0);
        dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), rising_levels());
        EXPECT_EQ(dcalc::characteristic_name(result.kind), limit.kind) << "ratio " << limit.ratio;
        EXPECT_NEAR(result.slope_ratio, limit.ratio, 1e-12) << "ratio " << limit.ratio;
        if (limit.kind == "saturating") {
            EXPECT_GT(result.knee, 0.2) << "ratio " << limit.ratio;
            EXPECT_GT(result.resistance, 0.0) << "ratio " << limit.ratio;
        } else {
            EXPECT_EQ(result.knee, 0.0) << "ratio " << limit.ratio;
            EXPECT_EQ(result.resistance, 0.0) << "ratio " << limit.ratio;
        }
    }
}

// Slopes differ in every load interval and every row, so only the last
// interval of the 20 ps row gives a slew slope of 130 ps and a delay slope
// of 96 ps over 90 fF
TEST(Saturating, CharacteristicUsesTheTwoLargestLoads)
{
    std::vector<double> slews = {20 * pico, 80 * pico, 300 * pico};
    std::vector<double> loads = {5 * femto, 20 * femto, 60 * femto, 150 * femto};
    liberty::Table delay = slew_load_table(slews, loads,
                                           {{30 * pico, 42 * pico, 75 * pico, 171 * pico},
                                            {50 * pico, 64 * pico, 100 * pico, 230 * pico},
                                            {120 * pico, 135 * pico, 175 * pico, 300 * pico}});
    liberty::Table slew = slew_load_table(slews, loads,
                                          {{25 * pico, 45 * pico, 120 * pico, 250 * pico},
                                           {60 * pico, 80 * pico, 150 * pico, 330 * pico},
                                           {150 * pico, 170 * pico, 240 * pico, 380 * pico}});
    dcalc::OutputCharacteristic result = dcalc::output_characteristic({&delay, &slew}, rising_levels());

    EXPECT_EQ(dcalc::characteristic_name(result.kind), "saturating");
    EXPECT_NEAR(result.slope_ratio, 130.0 / 96.0, 1e-12);
    EXPECT_DOUBLE_EQ(result.small_load, 60 * femto);
    EXPECT_DOUBLE_EQ(result.large_load, 150 * femto);

    // the knee gives that ratio back, and the delay slope sets the resistance
    double knee = result.knee;
    EXPECT_NEAR(hand_span(knee, 0.2, 0.8) / hand_span(knee, 0.5, 1.0), 130.0 / 96.0, 1e-9);
    double swing_per_current = (96 * pico / (90 * femto)) / hand_span(knee, 0.5, 1.0);
    EXPECT_NEAR(result.resistance, 0.25 * knee * swing_per_current, 1e-9 * result.resistance);
}

// The reader takes only increasing indices, but the fit must not depend on
// it: a lookup that assumed an increasing index would extrapolate to 20 ps
// from the 300 and 80 ps rows and give a slope ratio of 0.873
TEST(Saturating, DescendingSlewIndexFitsAtTheSmallestSlew)
{
    SyntheticTables synthetic =
        synthetic_rows({knee_spans(0.5), knee_spans(0.3), {std::log(2.0), std::log(4.0)}}, 3000.0);
    liberty::Table delay = descending_slews(synthetic.delay);
    liberty::Table slew = descending_slews(synthetic.slew);
    ASSERT_DOUBLE_EQ(delay.index_1.back(), 20 * pico);

    dcalc::OutputCharacteristic expected = dcalc::output_characteristic(synthetic.tables(), rising_levels());
    dcalc::OutputCharacteristic result = dcalc::output_characteristic({&delay, &slew}, rising_levels());
    expect_same_characteristic(result, expected);
    EXPECT_NEAR(result.knee, 0.5, 1e-6);
}

TEST(Saturating, LoadsInIndexOneFitTheSame)
{
    SyntheticTables synthetic =
        synthetic_rows({knee_spans(0.5), knee_spans(0.3), {std::log(2.0), std::log(4.0)}}, 3000.0);
    liberty::Table delay = transposed(synthetic.delay);
    liberty::Table slew = transposed(synthetic.slew);
    ASSERT_EQ(delay.variables[0], "total_output_net_capacitance");

    dcalc::OutputCharacteristic expected = dcalc::output_characteristic(synthetic.tables(), rising_levels());
    dcalc::OutputCharacteristic result = dcalc::output_characteristic({&delay, &slew}, rising_levels());
    expect_same_characteristic(result, expected);
    EXPECT_NEAR(result.knee, 0.5, 1e-6);
}

namespace {

// One row at 20 ps over 5, 20, 60 and 150 fF. Slopes are in ps per fF: the
// last interval's are last, the one below it below, and the first has a
// resistor's ratio so that a fit that read it would show. The entries at
// 60 and 150 fF never change, so neither does the fit.
SyntheticTables interval_tables(Spans below, Spans last)
{
    std::vector<double> loads = {5 * femto, 20 * femto, 60 * femto, 150 * femto};
    double delay_20 = 100 * pico - below.delay * 40 * pico;
    double slew_20 = 120 * pico - below.slew * 40 * pico;
    std::vector<double> delay = {delay_20 - 15 * pico, delay_20, 100 * pico, 100 * pico + last.delay * 90 * pico};
    std::vector<double> slew = {slew_20 - 30 * pico, slew_20, 120 * pico, 120 * pico + last.slew * 90 * pico};
    return {slew_load_table({20 * pico}, loads, {delay}), slew_load_table({20 * pico}, loads, {slew})};
}

}  // namespace

// Ratios 1.5 over 60-150 fF and 1.5 (1 +- share) over 20-60 fF
TEST(Saturating, SettledWithinThreePercentOfTheIntervalBelow)
{
    EXPECT_DOUBLE_EQ(dcalc::settling_share, 0.03);
    dcalc::EdgeLevels edge = rising_levels();

    for (double share : {0.0299, -0.0299, 0.0301, -0.0301}) {
        double below = 1.5 * (1.0 + share);
        SyntheticTables synthetic = interval_tables({1.0, below}, {1.0, 1.5});
        dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), edge);
        std::string label = "share " + std::to_string(share);

        EXPECT_EQ(dcalc::characteristic_name(result.kind), "saturating") << label;
        EXPECT_NEAR(result.slope_ratio, 1.5, 1e-12) << label;
        EXPECT_NEAR(result.previous_ratio, below, 1e-12) << label;
        EXPECT_EQ(result.settled, std::abs(share) < 0.03) << label;
    }
}

// Settling is reported beside the fit and changes nothing in it
TEST(Saturating, UnsettledCharacteristicKeepsItsFit)
{
    dcalc::EdgeLevels edge = rising_levels();
    SyntheticTables settled = interval_tables({1.0, 1.5}, {1.0, 1.5});
    SyntheticTables rising = interval_tables({1.0, 1.3}, {1.0, 1.5});
    SyntheticTables falling = interval_tables({1.0, 1.7}, {1.0, 1.5});

    dcalc::OutputCharacteristic expected = dcalc::output_characteristic(settled.tables(), edge);
    EXPECT_TRUE(expected.settled);
    EXPECT_NEAR(expected.previous_ratio, 1.5, 1e-12);
    for (const SyntheticTables* synthetic : {&rising, &falling}) {
        dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic->tables(), edge);
        EXPECT_FALSE(result.settled) << result.previous_ratio;
        expect_same_characteristic(result, expected);
    }
    EXPECT_NEAR(dcalc::output_characteristic(rising.tables(), edge).previous_ratio, 1.3, 1e-12);
    EXPECT_NEAR(dcalc::output_characteristic(falling.tables(), edge).previous_ratio, 1.7, 1e-12);
}

TEST(Saturating, TwoLoadsNeverSettle)
{
    std::vector<double> loads = {60 * femto, 150 * femto};
    liberty::Table delay = slew_load_table({20 * pico}, loads, {{60 * pico, 150 * pico}});
    liberty::Table slew = slew_load_table({20 * pico}, loads, {{80 * pico, 215 * pico}});

    dcalc::OutputCharacteristic result = dcalc::output_characteristic({&delay, &slew}, rising_levels());
    EXPECT_EQ(dcalc::characteristic_name(result.kind), "saturating");
    EXPECT_NEAR(result.slope_ratio, 1.5, 1e-12);
    EXPECT_FALSE(result.settled);
    EXPECT_EQ(result.previous_ratio, 0.0);
}

// A flat or falling slope over 20-60 fF gives no ratio there
TEST(Saturating, NonPositiveSlopeBelowIsNotSettled)
{
    dcalc::EdgeLevels edge = rising_levels();
    std::vector<Spans> cases = {{0.0, 1.5}, {-0.2, 1.5}, {1.0, 0.0}, {1.0, -0.2}};
    for (const Spans& below : cases) {
        SyntheticTables synthetic = interval_tables(below, {1.0, 1.5});
        dcalc::OutputCharacteristic result = dcalc::output_characteristic(synthetic.tables(), edge);
        std::string label = "delay " + std::to_string(below.delay) + ", slew " + std::to_string(below.slew);

        EXPECT_EQ(dcalc::characteristic_name(result.kind), "saturating") << label;
        EXPECT_NEAR(result.slope_ratio, 1.5, 1e-12) << label;
        EXPECT_FALSE(result.settled) << label;
        EXPECT_EQ(result.previous_ratio, 0.0) << label;
    }
}

// Knee 0.5 and 280 ohm into 50 fF: the step alone spans 20% to 80% in
// 50 fF (4 280 / 0.5 ohm) (0.3 + 0.25 (ln 2 + atan 0.6)) = 68.1 ps
TEST(Saturating, FittedRampReproducesTheTable)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.knee = 0.5;
    characteristic.resistance = 280.0;
    double load = 50 * femto;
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
        // slew levels need not sit evenly about the middle, and they do not.
        // The drive is weak while the ramp turns it on, so the middle falls
        // 7.5% of the slew after the midpoint of the slew levels.
        double offset = (delay - 0.5 * (lower + upper)) / slew;
        EXPECT_GT(offset, 0.07) << "slew " << slew / pico << " ps";
        EXPECT_LT(offset, 0.08) << "slew " << slew / pico << " ps";
    }
}

// Knee 0.5 and 280 ohm into 100 fF: the step alone spans 20% to 80% in
// 100 fF (4 280 / 0.5 ohm) (0.3 + 0.25 (ln 2 + atan 0.6)) = 136.3 ps. A
// 50 ps table slew is faster, so the resistance is scaled by 50 / 136.3 to
// 102.7 ohm.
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

    // slew = C (4 R / knee) span_time(knee, 0.2, 0.8)
    double span = 0.3 + 0.25 * (std::log(2.0) + std::atan(0.6));
    double resistance = slew * 0.5 / (4.0 * load * span);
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

// A zero load also fails further on, when the integration never passes the
// upper level, so the message is checked to pin the load guard itself
TEST(Saturating, FitRejectsZeroLoad)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.knee = 0.5;
    characteristic.resistance = 280.0;
    dcalc::EdgeLevels edge = rising_levels();

    for (double load : {0.0, -1 * femto}) {
        std::string message = arrivalcalc::testing::error_of(
            [&] { dcalc::fit_saturating(120 * pico, 150 * pico, characteristic, load, edge); });
        EXPECT_NE(message.find("the load must be positive"), std::string::npos) << load << ": " << message;
    }
}

namespace {

// C2, R and C1 all differ, so a swap of the two capacitors or a lost
// resistor would move the charge by far more than the tolerance
rc::PiModel uneven_pi()
{
    rc::PiModel pi;
    pi.c2 = 35 * femto;
    pi.resistance = 750.0;
    pi.c1 = 90 * femto;
    pi.reduced = true;
    return pi;
}

// The pi behind the drive by Heun steps, a method apart from the
// library's RK4, with the far node read linearly inside the last step
dcalc::PiState hand_pi_middle(const rc::PiModel& pi, const rc::RampSource& source, double level, double step)
{
    auto rates = [&](double time, double near, double far, double& near_rate, double& far_rate) {
        double wire = (near - far) / pi.resistance;
        near_rate = (hand_drive(source, time, near) - wire) / pi.c2;
        far_rate = wire / pi.c1;
    };

    double time = 0.0, near = 0.0, far = 0.0;
    for (long k = 0; k < 100000000L; ++k) {
        double a_near, a_far, b_near, b_far;
        rates(time, near, far, a_near, a_far);
        rates(time + step, near + step * a_near, far + step * a_far, b_near, b_far);
        double next_near = near + 0.5 * step * (a_near + b_near);
        double next_far = far + 0.5 * step * (a_far + b_far);
        if (next_near >= level) {
            double share = (level - near) / (next_near - near);
            dcalc::PiState state;
            state.near = level;
            state.charge = pi.c2 * level + pi.c1 * (far + share * (next_far - far));
            return state;
        }
        near = next_near;
        far = next_far;
        time += step;
    }
    ADD_FAILURE() << "the hand integration did not reach " << level;
    return {};
}

}  // namespace

// The library steps 0.375 ps on the 150 ps ramp and 2.4 ps on the step
// (an eighth of R C1 C2 / (C1 + C2) = 18.9 ps); the hand steps 0.02 ps.
TEST(Saturating, PiMiddleMatchesAHandIntegration)
{
    rc::PiModel pi = uneven_pi();
    rc::RampSource ramp = element(0.6, 400.0);
    ramp.duration = 150 * pico;
    rc::RampSource step = element(0.6, 400.0);

    for (const rc::RampSource& source : {ramp, step}) {
        for (double level : {0.5, 0.4}) {
            dcalc::PiState ours = dcalc::saturating_pi_middle(pi, source, level);
            dcalc::PiState hand = hand_pi_middle(pi, source, level, 0.02 * pico);
            std::string label = "ramp " + std::to_string(source.duration / pico) + " ps, level " + std::to_string(level);
            EXPECT_DOUBLE_EQ(ours.near, level) << label;
            EXPECT_NEAR(ours.charge / hand.charge, 1.0, 1e-3) << label;

            // the far node lags, so the charge lies between C2 alone and the whole pi at the level
            EXPECT_GT(ours.charge, pi.c2 * level) << label;
            EXPECT_LT(ours.charge, pi.total() * level) << label;
        }
    }
}

TEST(Saturating, PiMiddleNeedsTheFarCapacitorAndTheWire)
{
    rc::RampSource source = element(0.5, 280.0);
    source.duration = 100 * pico;

    rc::PiModel no_far = uneven_pi();
    no_far.c1 = 0.0;
    rc::PiModel no_wire = uneven_pi();
    no_wire.resistance = 0.0;
    rc::PiModel negative_near = uneven_pi();
    negative_near.c2 = -1 * femto;

    for (const rc::PiModel& pi : {no_far, no_wire, negative_near}) {
        std::string message =
            arrivalcalc::testing::error_of([&] { dcalc::saturating_pi_middle(pi, source, 0.5); });
        EXPECT_NE(message.find("needs a far capacitor and the resistor"), std::string::npos)
            << pi.c2 << " F, " << pi.resistance << " ohm, " << pi.c1 << " F: " << message;
    }
}

// A net with no capacitance at the driver pin, and one with a near
// capacitor a millionth of the far one, give the same charge, quickly
TEST(Saturating, PiMiddleWithoutANearCapacitor)
{
    rc::RampSource source = element(0.5, 280.0);
    source.duration = 100 * pico;
    rc::PiModel none = uneven_pi();
    none.c2 = 0.0;
    rc::PiModel tiny = uneven_pi();
    tiny.c2 = 1e-6 * tiny.c1;

    dcalc::PiState without = dcalc::saturating_pi_middle(none, source, 0.5);
    dcalc::PiState with = dcalc::saturating_pi_middle(tiny, source, 0.5);
    EXPECT_GT(without.charge, 0.0);
    EXPECT_LT(without.charge, none.c1);
    EXPECT_NEAR(with.charge, without.charge, 1e-3 * without.charge);

    // the step follows the ramp and the settling, never C2: an explicit
    // step of a tenth of R·C2 would take millions here
    EXPECT_EQ(with.steps, without.steps);
    EXPECT_GT(without.steps, 0);
    EXPECT_LE(without.steps, 20000);
}

namespace {

// inv_6 drives 200 ohm into buf_1 with 50 fF at its far end and nothing at
// the driver pin, so the pi has no near capacitor. buf_1's output is left
// open, so a failed arc cannot end the run at the next stage.
const std::string bare_driver_netlist =
    "module bare (a);\n"
    "input a;\n"
    "wire n0;\n"
    "sky130_fd_sc_hd__inv_6 d0 (.A(a), .Y(n0));\n"
    "sky130_fd_sc_hd__buf_1 r0 (.A(n0), .X());\n"
    "endmodule\n";

const std::string bare_driver_spef =
    "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"bare\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
    "*D_NET n0 50\n"
    "*CONN\n"
    "*I d0:Y O\n"
    "*I r0:A I\n"
    "*CAP\n"
    "1 r0:A 50\n"
    "*RES\n"
    "1 d0:Y r0:A 200\n"
    "*END\n";

}  // namespace

// reduce_to_pi forms C2 = y1 - C1 and gives -6.3e-30 F for the rise and
// +6.3e-30 F for the fall here, so a C2 within rounding of zero must be
// taken as none
TEST(Saturating, DriverPinWithoutCapacitanceTimesEndToEnd)
{
    liberty::Library library =
        liberty::read_liberty(arrivalcalc::testing::source_path("lib/tt/arrivalcalc_tt.lib"));
    netlist::Netlist design = netlist::read_verilog_text(bare_driver_netlist, "bare.v");
    spef::Spef parasitics = spef::read_spef_text(bare_driver_spef, "bare.spef");
    timing::Constraints constraints =
        timing::read_constraints_text("set_input_transition 0.05 [get_ports a]\n", "bare.sdc", library.time_unit);

    timing::Analysis analysis = timing::analyse(design, library, &parasitics, constraints);
    EXPECT_EQ(analysis.failed_edges, 0);

    const timing::NetResult* net = timing::find_net(analysis, "n0");
    ASSERT_NE(net, nullptr);
    for (bool rising : {true, false}) {
        const timing::EdgeResult* edge = timing::find_edge(*net, "A", rising);
        ASSERT_NE(edge, nullptr) << rising;
        std::string label = rising ? "rise" : "fall";

        // the pi keeps every femtofarad on its far side
        ASSERT_TRUE(edge->pi.reduced) << label;
        EXPECT_NEAR(edge->pi.c2, 0.0, 1e-6 * edge->pi.c1) << label;
        EXPECT_NEAR(edge->pi.resistance, 200.0, 1e-6 * 200.0) << label;

        EXPECT_FALSE(edge->failed) << label << ": " << edge->failure;
        EXPECT_TRUE(edge->ceff.converged) << label;
        EXPECT_TRUE(edge->ceff.characteristic.saturating())
            << label << ": " << dcalc::characteristic_name(edge->ceff.characteristic.kind);
        EXPECT_GT(edge->ceff.ceff, 0.0) << label;
        EXPECT_LE(edge->ceff.ceff, edge->total_capacitance * (1.0 + 1e-9)) << label;
        EXPECT_EQ(edge->loads.size(), 1u) << label;
        if (!edge->loads.empty()) {
            EXPECT_GT(edge->loads[0].wire_delay, 0.0) << label;
        }
    }
}

// Zero-load delay over zero-load slew at the smallest slew, from the two
// smallest loads: 45 ps over 15 ps sits on the limit, and a part per
// million either way decides the drive's power
TEST(Saturating, InternalRatioSetsTheDrivePower)
{
    std::vector<double> slews = {20 * pico, 200 * pico};
    std::vector<double> loads = {5 * femto, 20 * femto, 60 * femto, 150 * femto};
    auto characteristic = [&](double zero_load_delay, double second_slew = 35 * pico) {
        std::vector<std::vector<double>> delay(2), slew(2);
        for (int row = 0; row < 2; ++row) {
            for (double load : loads)
                delay[row].push_back(zero_load_delay + row * 80 * pico + load * (pico / femto));
            double offset = row * 60 * pico;
            slew[row] = {offset + 20 * pico, offset + second_slew, offset + 75 * pico, offset + 196.5 * pico};
        }
        liberty::Table delay_table = slew_load_table(slews, loads, delay);
        liberty::Table slew_table = slew_load_table(slews, loads, slew);
        return dcalc::output_characteristic({&delay_table, &slew_table}, rising_levels());
    };

    dcalc::OutputCharacteristic above = characteristic(45 * pico * (1.0 + 1e-6));
    dcalc::OutputCharacteristic below = characteristic(45 * pico * (1.0 - 1e-6));
    ASSERT_TRUE(above.saturating());
    ASSERT_TRUE(below.saturating());
    EXPECT_NEAR(above.internal_ratio, 3.0 * (1.0 + 1e-6), 1e-9);
    EXPECT_NEAR(below.internal_ratio, 3.0 * (1.0 - 1e-6), 1e-9);
    EXPECT_EQ(above.drive_shape, dcalc::internal_drive_shape);
    EXPECT_EQ(below.drive_shape, 1.0);

    // a zero-load delay or slew at or below zero forms no ratio: the straight ramp
    dcalc::OutputCharacteristic no_delay = characteristic(-1 * pico);
    ASSERT_TRUE(no_delay.saturating());
    EXPECT_EQ(no_delay.internal_ratio, 0.0);
    EXPECT_EQ(no_delay.drive_shape, 1.0);
    dcalc::OutputCharacteristic no_slew = characteristic(45 * pico, 80 * pico);
    ASSERT_TRUE(no_slew.saturating());
    EXPECT_EQ(no_slew.internal_ratio, 0.0);
    EXPECT_EQ(no_slew.drive_shape, 1.0);

    // the power reaches the fitted drive; the characteristic is the same
    EXPECT_EQ(above.knee, below.knee);
    dcalc::EdgeLevels edge = rising_levels();
    dcalc::DriverFit shaped = dcalc::fit_saturating(300 * pico, 120 * pico, above, 60 * femto, edge);
    dcalc::DriverFit straight = dcalc::fit_saturating(300 * pico, 120 * pico, below, 60 * femto, edge);
    EXPECT_EQ(shaped.source.shape, dcalc::internal_drive_shape);
    EXPECT_EQ(straight.source.shape, 1.0);
    EXPECT_GT(shaped.source.duration, 1.05 * straight.source.duration);

    // each still crosses the table's delay and slew on the capacitor
    rc::Tree tree;
    tree.net = "c";
    rc::Node node;
    node.name = "pin";
    node.parent = -1;
    node.pin_capacitance = 60 * femto;
    tree.nodes.push_back(node);
    tree.loads.push_back(0);
    for (const dcalc::DriverFit& fit : {shaped, straight}) {
        rc::Crossings crossings = rc::tree_response(tree, fit.source, edge.levels).nodes[0];
        EXPECT_NEAR(crossings.middle, 300 * pico, 0.05 * pico) << fit.source.shape;
        EXPECT_NEAR(crossings.upper - crossings.lower, 120 * pico, 0.05 * pico) << fit.source.shape;
    }
}
