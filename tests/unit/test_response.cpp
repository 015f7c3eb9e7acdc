#include "rc/response.h"
#include "rc/tree.h"
#include "util/error.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

void add_node(rc::Tree& tree, const std::string& name, int parent, double resistance, double ground)
{
    rc::Node node;
    node.name = name;
    node.parent = parent;
    node.resistance = resistance;
    node.ground_capacitance = ground;
    tree.nodes.push_back(node);
}

rc::Tree one_resistor(double root_capacitance, double resistance, double capacitance)
{
    rc::Tree tree;
    tree.net = "w";
    add_node(tree, "drv", -1, 0.0, root_capacitance);
    add_node(tree, "rcv", 0, resistance, capacitance);
    return tree;
}

rc::Tree one_capacitor(double capacitance)
{
    rc::Tree tree;
    tree.net = "c";
    add_node(tree, "drv", -1, 0.0, capacitance);
    return tree;
}

rc::RampSource ramp(double duration, double resistance = 0.0, double start = 0.0)
{
    rc::RampSource source;
    source.start = start;
    source.duration = duration;
    source.resistance = resistance;
    return source;
}

// Time at which a rising waveform reaches level, by bisection
double bisect(const std::function<double(double)>& waveform, double level, double low, double high)
{
    for (int i = 0; i < 200 && high - low > 1e-30; ++i) {
        double middle = 0.5 * (low + high);
        if (waveform(middle) < level)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// Far node of R to C with the root held to a ramp of duration T
double held_ramp_voltage(double time, double tau, double duration)
{
    if (time <= 0.0)
        return 0.0;
    if (time <= duration)
        return (time - tau * (1.0 - std::exp(-time / tau))) / duration;
    return 1.0 - (tau / duration) * std::expm1(duration / tau) * std::exp(-time / tau);
}

// Driver node (0) and far node (1) behind a series resistance
struct TwoNode {
    double series_resistance;
    double root_capacitance;
    double resistance;
    double capacitance;
    double duration;

    std::array<double, 2> slope(double time, const std::array<double, 2>& voltage) const
    {
        double source = std::clamp(time / duration, 0.0, 1.0);
        double into_root = (source - voltage[0]) / series_resistance;
        double into_far = (voltage[0] - voltage[1]) / resistance;
        return {(into_root - into_far) / root_capacitance, into_far / capacitance};
    }
};

// Fixed-step RK4 with the ramp's corner on a step boundary
std::array<rc::Crossings, 2> runge_kutta_crossings(const TwoNode& circuit, const rc::Levels& levels,
                                                   int ramp_step_count, int tail_step_count,
                                                   double tail_length)
{
    std::array<rc::Crossings, 2> crossings;
    std::array<int, 2> passed = {0, 0};
    std::array<double, 2> voltage = {0.0, 0.0};
    double time = 0.0;

    auto record = [&](double previous_time, const std::array<double, 2>& previous) {
        double thresholds[] = {levels.lower, levels.middle, levels.upper};
        for (int node = 0; node < 2; ++node) {
            double* targets[] = {&crossings[node].lower, &crossings[node].middle, &crossings[node].upper};
            while (passed[node] < 3 && voltage[node] >= thresholds[passed[node]]) {
                double share = (thresholds[passed[node]] - previous[node]) / (voltage[node] - previous[node]);
                *targets[passed[node]] = previous_time + share * (time - previous_time);
                ++passed[node];
            }
        }
    };

    auto advance = [&](double step, int count) {
        for (int k = 0; k < count; ++k) {
            std::array<double, 2> previous = voltage;
            auto shifted = [&](const std::array<double, 2>& slope, double scale) {
                return std::array<double, 2>{previous[0] + scale * slope[0], previous[1] + scale * slope[1]};
            };
            std::array<double, 2> k1 = circuit.slope(time, previous);
            std::array<double, 2> k2 = circuit.slope(time + step / 2, shifted(k1, step / 2));
            std::array<double, 2> k3 = circuit.slope(time + step / 2, shifted(k2, step / 2));
            std::array<double, 2> k4 = circuit.slope(time + step, shifted(k3, step));
            for (int node = 0; node < 2; ++node)
                voltage[node] = previous[node] + step / 6 * (k1[node] + 2 * k2[node] + 2 * k3[node] + k4[node]);

            double previous_time = time;
            time += step;
            record(previous_time, previous);
        }
    };

    advance(circuit.duration / ramp_step_count, ramp_step_count);
    advance(tail_length / tail_step_count, tail_step_count);
    EXPECT_EQ(passed[0], 3);
    EXPECT_EQ(passed[1], 3);
    return crossings;
}

void expect_relative(double actual, double expected, double tolerance, const std::string& what)
{
    EXPECT_NEAR(actual, expected, std::abs(expected) * tolerance) << what;
}

void expect_crossings(const rc::Crossings& actual, const rc::Crossings& expected, double tolerance,
                      const std::string& what)
{
    expect_relative(actual.lower, expected.lower, tolerance, what + " lower");
    expect_relative(actual.middle, expected.middle, tolerance, what + " middle");
    expect_relative(actual.upper, expected.upper, tolerance, what + " upper");
}

// 400 ohm to 25 fF, tau = 10 ps
void check_held_ramp(double duration)
{
    double resistance = 400.0;
    double capacitance = 25e-15;
    double tau = resistance * capacitance;
    rc::Levels levels;
    rc::Response response = rc::tree_response(one_resistor(5e-15, resistance, capacitance), ramp(duration), levels);
    ASSERT_EQ(response.nodes.size(), 2u);

    // closed form at the far node
    auto waveform = [&](double time) { return held_ramp_voltage(time, tau, duration); };
    double end = duration + 50 * tau;
    rc::Crossings expected{bisect(waveform, 0.2, 0.0, end), bisect(waveform, 0.5, 0.0, end),
                           bisect(waveform, 0.8, 0.0, end)};
    expect_crossings(response.nodes[1], expected, 0.002, "far");

    // the root follows the ramp itself
    expect_crossings(response.nodes[0], {0.2 * duration, 0.5 * duration, 0.8 * duration}, 1e-9, "root");
}

}  // namespace

// T = 5 tau: v(T) = 0.80135, so the upper crossing falls just inside the ramp
TEST(Response, SlowRampMatchesClosedForm)
{
    double tau = 10e-12;
    EXPECT_GT(held_ramp_voltage(5 * tau, tau, 5 * tau), 0.8);
    check_held_ramp(5 * tau);
}

// T = tau / 5: v(T) = 0.094, so every crossing falls after the ramp
TEST(Response, FastRampMatchesClosedForm)
{
    double tau = 10e-12;
    EXPECT_LT(held_ramp_voltage(tau / 5, tau, tau / 5), 0.2);
    check_held_ramp(tau / 5);
}

TEST(Response, StartShiftsEveryCrossing)
{
    rc::Tree tree = one_resistor(5e-15, 400.0, 25e-15);
    rc::Response early = rc::tree_response(tree, ramp(50e-12), {});
    rc::Response late = rc::tree_response(tree, ramp(50e-12, 0.0, 7e-12), {});
    for (std::size_t node = 0; node < 2; ++node) {
        expect_crossings(late.nodes[node],
                         {early.nodes[node].lower + 7e-12, early.nodes[node].middle + 7e-12,
                          early.nodes[node].upper + 7e-12},
                         1e-9, "node " + std::to_string(node));
    }
}

// 600 ohm driver into 15 fF, then 350 ohm to 40 fF, on a 25 ps ramp
TEST(Response, SeriesResistanceMatchesRungeKutta)
{
    TwoNode circuit{600.0, 15e-15, 350.0, 40e-15, 25e-12};
    rc::Levels levels;
    double slowest = circuit.series_resistance * (circuit.root_capacitance + circuit.capacitance) +
                     circuit.resistance * circuit.capacitance;
    std::array<rc::Crossings, 2> expected = runge_kutta_crossings(circuit, levels, 5000, 40000, 12 * slowest);

    rc::Tree tree = one_resistor(circuit.root_capacitance, circuit.resistance, circuit.capacitance);
    rc::Response response = rc::tree_response(tree, ramp(circuit.duration, circuit.series_resistance), levels);
    ASSERT_EQ(response.nodes.size(), 2u);
    expect_crossings(response.nodes[0], expected[0], 0.003, "root");
    expect_crossings(response.nodes[1], expected[1], 0.003, "far");

    // the far node lags the root at every level
    EXPECT_GT(response.nodes[1].lower, response.nodes[0].lower);
    EXPECT_GT(response.nodes[1].upper, response.nodes[0].upper);
}

// 800 ohm into 30 fF, RC = 24 ps
TEST(Response, StepThroughSeriesResistance)
{
    double time_constant = 800.0 * 30e-15;
    rc::Response response = rc::tree_response(one_capacitor(30e-15), ramp(0.0, 800.0), {});
    ASSERT_EQ(response.nodes.size(), 1u);

    const rc::Crossings& crossing = response.nodes[0];
    expect_relative(crossing.middle, time_constant * std::log(2.0), 0.003, "middle");
    expect_relative(crossing.upper - crossing.lower, time_constant * std::log(4.0), 0.003, "slew");
    expect_relative(crossing.lower, time_constant * std::log(1.25), 0.003, "lower");
    expect_relative(crossing.upper, time_constant * std::log(5.0), 0.003, "upper");
}

// 10 to 90 over 20 to 80 on one RC is ln 9 / ln 4 = 1.585
TEST(Response, WiderLevelsWidenSpread)
{
    rc::Tree tree = one_capacitor(30e-15);
    rc::Crossings narrow = rc::tree_response(tree, ramp(0.0, 800.0), {0.2, 0.5, 0.8}).nodes[0];
    rc::Crossings wide = rc::tree_response(tree, ramp(0.0, 800.0), {0.1, 0.5, 0.9}).nodes[0];

    double ratio = (wide.upper - wide.lower) / (narrow.upper - narrow.lower);
    expect_relative(ratio, std::log(9.0) / std::log(4.0), 0.005, "spread ratio");
    expect_relative(wide.middle, narrow.middle, 1e-9, "middle");
    EXPECT_LT(wide.lower, narrow.lower);
    EXPECT_GT(wide.upper, narrow.upper);
}

// 6 fF and 14 fF with no resistor between them
TEST(Response, LumpedNetSharesCrossings)
{
    rc::Tree tree;
    tree.net = "l";
    tree.lumped = true;
    add_node(tree, "drv", -1, 0.0, 6e-15);
    add_node(tree, "rcv", -1, 0.0, 14e-15);

    // behind 1 kohm the whole 20 fF charges as one
    rc::Response step = rc::tree_response(tree, ramp(0.0, 1000.0), {});
    ASSERT_EQ(step.nodes.size(), 2u);
    EXPECT_EQ(step.nodes[0].lower, step.nodes[1].lower);
    EXPECT_EQ(step.nodes[0].middle, step.nodes[1].middle);
    EXPECT_EQ(step.nodes[0].upper, step.nodes[1].upper);
    double time_constant = 1000.0 * 20e-15;
    expect_crossings(step.nodes[1],
                     {time_constant * std::log(1.25), time_constant * std::log(2.0), time_constant * std::log(5.0)},
                     0.003, "step");

    // held to the ramp, both follow it
    rc::Response held = rc::tree_response(tree, ramp(40e-12), {});
    ASSERT_EQ(held.nodes.size(), 2u);
    for (std::size_t node = 0; node < 2; ++node)
        expect_crossings(held.nodes[node], {8e-12, 20e-12, 32e-12}, 1e-9, "held node " + std::to_string(node));
}

// 100 ohm and 10 fF per segment: Elmore at the far end is 55 R C = 55 ps
TEST(Response, SlowRampOnLadderDelaysByElmore)
{
    rc::Tree tree;
    tree.net = "ladder";
    add_node(tree, "drv", -1, 0.0, 5e-15);
    for (int segment = 1; segment <= 10; ++segment)
        add_node(tree, "n" + std::to_string(segment), segment - 1, 100.0, 10e-15);

    std::vector<double> delay = rc::elmore(tree);
    double far_delay = delay.back();
    EXPECT_NEAR(far_delay, 55e-12, 1e-20);

    rc::Response response = rc::tree_response(tree, ramp(50 * far_delay), {});
    ASSERT_EQ(response.nodes.size(), 11u);
    double lag = response.nodes.back().middle - response.nodes.front().middle;
    expect_relative(lag, far_delay, 0.03, "far-end lag");
    expect_relative(response.nodes.front().middle, 25 * far_delay, 1e-9, "root middle");
}

TEST(Response, StepCountsMustBePositive)
{
    rc::Tree tree = one_resistor(5e-15, 400.0, 25e-15);
    EXPECT_THROW(rc::tree_response(tree, ramp(50e-12), {}, 0, rc::tail_steps), Error);
    EXPECT_THROW(rc::tree_response(tree, ramp(50e-12), {}, rc::ramp_steps, 0), Error);
    EXPECT_THROW(rc::tree_response(tree, ramp(50e-12), {}, -1, rc::tail_steps), Error);

    rc::Response single = rc::tree_response(tree, ramp(50e-12), {}, 1, rc::tail_steps);
    EXPECT_EQ(single.steps % rc::tail_steps, 1);
}

TEST(Response, LevelsMustRiseInsideTheSwing)
{
    rc::Tree tree = one_resistor(5e-15, 400.0, 25e-15);
    double not_a_number = std::numeric_limits<double>::quiet_NaN();
    std::vector<rc::Levels> invalid = {
        {0.5, 0.2, 0.8}, {0.2, 0.8, 0.5}, {0.8, 0.5, 0.2}, {0.2, 0.2, 0.8}, {0.2, 0.8, 0.8},
        {0.0, 0.5, 0.8}, {0.2, 0.5, 1.0}, {-0.1, 0.5, 0.8}, {not_a_number, 0.5, 0.8},
    };
    for (const rc::Levels& levels : invalid) {
        std::string message = error_of([&] { rc::tree_response(tree, ramp(50e-12), levels); });
        EXPECT_NE(message.find("crossing levels must rise"), std::string::npos)
            << levels.lower << " " << levels.middle << " " << levels.upper << ": " << message;
    }

    EXPECT_NO_THROW(rc::tree_response(tree, ramp(50e-12), {0.01, 0.5, 0.99}));
}

TEST(Response, SourceMustBeValid)
{
    rc::Tree tree = one_resistor(5e-15, 400.0, 25e-15);
    double not_a_number = std::numeric_limits<double>::quiet_NaN();
    std::vector<rc::RampSource> invalid = {
        ramp(-1e-12), ramp(-1e-30), ramp(not_a_number),
        ramp(10e-12, -1.0), ramp(10e-12, not_a_number), ramp(10e-12, 0.0, not_a_number),
    };
    for (const rc::RampSource& source : invalid) {
        std::string message = error_of([&] { rc::tree_response(tree, source, {}); });
        EXPECT_NE(message.find("ramp duration and resistance must be finite"), std::string::npos)
            << source.start << " " << source.duration << " " << source.resistance << ": " << message;
    }
    EXPECT_THROW(rc::tree_response(tree, ramp(-1e-12), {}), Error);
}

TEST(Response, ResistorMustBePositive)
{
    for (double resistance : {0.0, -400.0, std::numeric_limits<double>::quiet_NaN()}) {
        rc::Tree tree = one_resistor(5e-15, resistance, 25e-15);
        std::string message = error_of([&] { rc::tree_response(tree, ramp(50e-12), {}); });
        EXPECT_NE(message.find("net w: resistor to node rcv is not positive"), std::string::npos)
            << resistance << ": " << message;
        EXPECT_THROW(rc::tree_response(tree, ramp(0.0, 100.0), {}), Error);
    }
}

// Drive power

TEST(Response, RampLevelFollowsItsPower)
{
    rc::RampSource straight = ramp(100e-12);
    rc::RampSource shaped = straight;
    shaped.shape = 2.0;

    EXPECT_DOUBLE_EQ(rc::ramp_level(straight, 25e-12), 0.25);
    EXPECT_DOUBLE_EQ(rc::ramp_level(shaped, 25e-12), 1.0 - 0.75 * 0.75);
    EXPECT_DOUBLE_EQ(rc::ramp_level(shaped, 50e-12), 0.75);
    for (const rc::RampSource& source : {straight, shaped}) {
        EXPECT_EQ(rc::ramp_level(source, -1e-12), 0.0);
        EXPECT_EQ(rc::ramp_level(source, 0.0), 0.0);
        EXPECT_EQ(rc::ramp_level(source, 100e-12), 1.0);
        EXPECT_EQ(rc::ramp_level(source, 1e-9), 1.0);
    }

    // a step is on from its start, whatever its power
    rc::RampSource step = shaped;
    step.duration = 0.0;
    EXPECT_EQ(rc::ramp_level(step, -1e-15), 0.0);
    EXPECT_EQ(rc::ramp_level(step, 0.0), 1.0);
}

// Into one capacitor at full saturation current a drive falls behind a step
// by its deficit: T / 2 for the straight ramp and T / 3 for the power 2
TEST(Response, ShapedDriveOnOneCapacitorByHand)
{
    // saturation current knee / (4 R) = 2.5 mA per unit of swing, flat down
    // to 1% of the swing, so 1 pF reaches the middle after 200 ps of it
    rc::RampSource straight = ramp(200e-12);
    straight.resistance = 1.0;
    straight.knee = 0.01;
    rc::RampSource shaped = straight;
    shaped.shape = 2.0;

    rc::Tree tree = one_capacitor(1e-12);
    rc::Levels levels;
    double step_time = levels.middle * 1e-12 / (straight.knee / (4.0 * straight.resistance));
    ASSERT_NEAR(step_time, 200e-12, 1e-18);

    rc::Crossings straight_crossings = rc::tree_response(tree, straight, levels).nodes[0];
    rc::Crossings shaped_crossings = rc::tree_response(tree, shaped, levels).nodes[0];
    EXPECT_NEAR(straight_crossings.middle, step_time + 200e-12 / 2.0, 0.05e-12);
    EXPECT_NEAR(shaped_crossings.middle, step_time + 200e-12 / 3.0, 0.05e-12);

    // the upper level is reached after both ramps, 120 ps after the middle
    EXPECT_NEAR(straight_crossings.upper - straight_crossings.middle, 120e-12, 0.05e-12);
    EXPECT_NEAR(shaped_crossings.upper - shaped_crossings.middle, 120e-12, 0.05e-12);
}

TEST(Response, DrivePowerMustBeAtLeastOne)
{
    rc::Tree tree = one_resistor(5e-15, 400.0, 25e-15);
    for (double shape : {0.999999, 0.0, -2.0, std::numeric_limits<double>::quiet_NaN(),
                         std::numeric_limits<double>::infinity()}) {
        rc::RampSource source = ramp(10e-12, 400.0);
        source.shape = shape;
        std::string message = error_of([&] { rc::tree_response(tree, source, {}); });
        EXPECT_NE(message.find("power must be finite and at least 1"), std::string::npos) << shape << ": " << message;
    }
}
