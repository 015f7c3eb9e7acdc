#include "bench_nets.h"
#include "bench_sequential.h"
#include "cells.h"
#include "claimed.h"
#include "compare.h"
#include "nets.h"
#include "pending.h"
#include "runner.h"
#include "spef/spef.h"
#include "timing/constraints.h"
#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::contains;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::slew_load_table;
using arrivalcalc::testing::source_path;
using nlohmann::json;

namespace {

constexpr double ps = 1e-12;

std::string flow_home()
{
    const char* home = std::getenv("FLOW_HOME");
    return home && *home ? home : "/opt/orfs/flow";
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> lines;
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::vector<std::string> fields_of(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = line.find(',', start);
        fields.push_back(line.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
        if (comma == std::string::npos)
            return fields;
        start = comma + 1;
    }
}

// met1 of the sky130hd platform, per micron
const WireRc met1_rc{0.8929, 0.172375e-15};

std::vector<std::string> receiver_pins(int net, int fanout)
{
    std::vector<std::string> pins;
    for (int j = 0; j < fanout; ++j)
        pins.push_back("r" + std::to_string(net) + "_" + std::to_string(j) + ":A");
    return pins;
}

RcNetwork probe_network(const NetPoint& point, int net = 0, const std::string& output = "X")
{
    std::string index = std::to_string(net);
    return bench_network(point, met1_rc, NetGeometry{}, "n" + index, "d" + index + ":" + output,
                         receiver_pins(net, point.fanout));
}

// Resistance from the driver to every node, walked over the tree
std::vector<double> resistance_from_driver(const RcNetwork& network)
{
    std::vector<double> distance(network.nodes.size(), -1.0);
    distance[0] = 0.0;
    for (bool changed = true; changed;) {
        changed = false;
        for (const RcResistor& resistor : network.resistors) {
            if (distance[resistor.from] >= 0.0 && distance[resistor.to] < 0.0) {
                distance[resistor.to] = distance[resistor.from] + resistor.resistance;
                changed = true;
            } else if (distance[resistor.to] >= 0.0 && distance[resistor.from] < 0.0) {
                distance[resistor.from] = distance[resistor.to] + resistor.resistance;
                changed = true;
            }
        }
    }
    return distance;
}

}  // namespace

// Allowance, Worst and Spread

TEST(BenchCompare, AllowanceIsFivePercentAboveFortyPicoseconds)
{
    Allowance allowance;
    EXPECT_NEAR(allowance.of(100 * ps), 5 * ps, 1e-9 * ps);
    EXPECT_NEAR(allowance.of(-100 * ps), 5 * ps, 1e-9 * ps);

    for (double sign : {1.0, -1.0}) {
        SCOPED_TRACE(sign);
        EXPECT_NEAR(allowance.ratio((100 + sign * 4.99) * ps, 100 * ps), 0.998, 1e-9);
        EXPECT_LT(allowance.ratio((100 + sign * 4.99) * ps, 100 * ps), 1.0);
        EXPECT_GT(allowance.ratio((100 + sign * 5.01) * ps, 100 * ps), 1.0);
    }
}

TEST(BenchCompare, AllowanceHasATwoPicosecondFloor)
{
    Allowance allowance;
    EXPECT_NEAR(allowance.of(30 * ps), 2 * ps, 1e-9 * ps);

    for (double sign : {1.0, -1.0}) {
        SCOPED_TRACE(sign);
        EXPECT_LT(allowance.ratio((30 + sign * 1.99) * ps, 30 * ps), 1.0);
        EXPECT_GT(allowance.ratio((30 + sign * 2.01) * ps, 30 * ps), 1.0);
    }

    // 5% of 40 ps is the floor itself
    EXPECT_NEAR(allowance.of(40 * ps), 2 * ps, 1e-9 * ps);
    EXPECT_NEAR(allowance.of(39 * ps), 2 * ps, 1e-9 * ps);
    EXPECT_NEAR(allowance.of(41 * ps), 2.05 * ps, 1e-9 * ps);
    EXPECT_LT(allowance.ratio(41.99 * ps, 40 * ps), 1.0);
    EXPECT_GT(allowance.ratio(42.01 * ps, 40 * ps), 1.0);
}

TEST(BenchCompare, NonFiniteFigureFails)
{
    Allowance allowance;
    double nan = std::numeric_limits<double>::quiet_NaN();
    double inf = std::numeric_limits<double>::infinity();

    EXPECT_NE(error_of([&] { allowance.ratio(nan, 100 * ps); }), "");
    EXPECT_NE(error_of([&] { allowance.ratio(100 * ps, nan); }), "");
    EXPECT_NE(error_of([&] { allowance.ratio(inf, 100 * ps); }), "");
    EXPECT_NE(error_of([&] { allowance.ratio(100 * ps, -inf); }), "");

    Worst worst;
    std::string message = error_of([&] { worst.consider(nan, 100 * ps, allowance, "d0 rise"); });
    EXPECT_TRUE(contains(message, "d0 rise")) << message;
    EXPECT_FALSE(worst.found);

    Spread spread;
    EXPECT_NE(error_of([&] { spread.consider(100 * ps, inf); }), "");
    EXPECT_FALSE(spread.found);
}

TEST(BenchCompare, WorstPicksTheLargerRatioInEitherOrder)
{
    Allowance allowance;

    // 3 ps over 30 ps (ratio 1.5) beats 12 ps under 200 ps (ratio 1.2)
    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        Worst worst;
        if (reversed)
            worst.consider(188 * ps, 200 * ps, allowance, "long");
        worst.consider(33 * ps, 30 * ps, allowance, "short");
        if (!reversed)
            worst.consider(188 * ps, 200 * ps, allowance, "long");

        ASSERT_TRUE(worst.found);
        EXPECT_EQ(worst.where, "short");
        EXPECT_NEAR(worst.ratio, 1.5, 1e-9);
        EXPECT_NEAR(worst.error, 3 * ps, 1e-9 * ps);
        EXPECT_NEAR(worst.percent, 10.0, 1e-9);
    }

    // 7 ps under 100 ps (ratio 1.4) beats 2.5 ps over 20 ps (ratio 1.25)
    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        Worst worst;
        if (reversed)
            worst.consider(22.5 * ps, 20 * ps, allowance, "fast");
        worst.consider(93 * ps, 100 * ps, allowance, "slow");
        if (!reversed)
            worst.consider(22.5 * ps, 20 * ps, allowance, "fast");

        EXPECT_EQ(worst.where, "slow");
        EXPECT_NEAR(worst.ratio, 1.4, 1e-9);
        EXPECT_NEAR(worst.error, -7 * ps, 1e-9 * ps);
        EXPECT_NEAR(worst.percent, -7.0, 1e-9);
    }
}

TEST(BenchCompare, WorstKeepsTheFirstOfEqualRatios)
{
    Allowance allowance;

    Worst same;
    same.consider(104 * ps, 100 * ps, allowance, "first");
    same.consider(104 * ps, 100 * ps, allowance, "second");
    EXPECT_EQ(same.where, "first");

    // opposite errors of one size around zero
    Worst up;
    up.consider(1 * ps, 0.0, allowance, "up");
    up.consider(-1 * ps, 0.0, allowance, "down");
    EXPECT_EQ(up.where, "up");
    EXPECT_GT(up.error, 0.0);

    Worst down;
    down.consider(-1 * ps, 0.0, allowance, "down");
    down.consider(1 * ps, 0.0, allowance, "up");
    EXPECT_EQ(down.where, "down");
    EXPECT_LT(down.error, 0.0);
}

TEST(BenchCompare, SpreadKeepsPicosecondsAndPercentApart)
{
    // 3 ps of 30 ps is 10% and 12 ps of 200 ps is 6%
    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        Spread spread;
        if (reversed)
            spread.consider(188 * ps, 200 * ps);
        spread.consider(33 * ps, 30 * ps);
        if (!reversed)
            spread.consider(188 * ps, 200 * ps);

        ASSERT_TRUE(spread.found);
        EXPECT_NEAR(spread.picoseconds, 12.0, 1e-9);
        EXPECT_NEAR(spread.percent, 10.0, 1e-9);
    }
}

// setRC.tcl

TEST(BenchLayerRc, FlowPlatformValues)
{
    std::string path = flow_home() + "/platforms/sky130hd/setRC.tcl";
    ASSERT_TRUE(std::filesystem::exists(path)) << path << " is missing; FLOW_HOME must name the flow folder";
    std::string text = read_file_text(path);

    WireRc met1 = parse_layer_rc(text, "met1", path);
    EXPECT_NEAR(met1.resistance, 0.8929, 0.8929e-9);
    EXPECT_NEAR(met1.capacitance, 0.172375e-15, 0.172375e-24);

    WireRc met3 = parse_layer_rc(text, "met3", path);
    EXPECT_NEAR(met3.resistance, 0.1567, 0.1567e-9);
    EXPECT_NEAR(met3.capacitance, 0.214962e-15, 0.214962e-24);

    WireRc read = read_layer_rc(path, "met3");
    EXPECT_EQ(read.resistance, met3.resistance);
}

namespace {

std::string rc_text(const std::string& met1_line)
{
    return "# cap units pf/um\n" + met1_line + "\n" +
           "set_layer_rc -layer met3 -capacitance 2.14962E-04 -resistance 1.567e-04\n"
           "set_layer_rc -via mcon -resistance 9.249146E-3\n";
}

}  // namespace

TEST(BenchLayerRc, MissingLayerFails)
{
    std::string text = rc_text("set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04");
    EXPECT_EQ(error_of([&] { parse_layer_rc(text, "met1", "rc.tcl"); }), "");

    std::string message = error_of([&] { parse_layer_rc(text, "met4", "rc.tcl"); });
    EXPECT_TRUE(contains(message, "rc.tcl")) << message;
    EXPECT_TRUE(contains(message, "met4")) << message;

    message = error_of([] { read_layer_rc("tests/cases/bench/no_such_setRC.tcl", "met1"); });
    EXPECT_TRUE(contains(message, "no_such_setRC.tcl")) << message;
}

TEST(BenchLayerRc, RepeatedOptionFails)
{
    for (const char* line : {
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -capacitance 2E-04 -resistance 8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04 -layer met2",
         }) {
        std::string message = error_of([&] { parse_layer_rc(rc_text(line), "met1", "rc.tcl"); });
        EXPECT_TRUE(contains(message, "rc.tcl:2:")) << line << ": " << message;
    }
}

TEST(BenchLayerRc, LayerSetTwiceFails)
{
    std::string text = rc_text("set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04") +
                       "set_layer_rc -layer met1 -capacitance 1.5E-04 -resistance 8.929e-04\n";

    std::string message = error_of([&] { parse_layer_rc(text, "met1", "rc.tcl"); });
    EXPECT_TRUE(contains(message, "rc.tcl:5:")) << message;
    EXPECT_TRUE(contains(message, "twice")) << message;
}

TEST(BenchLayerRc, GarbledLineFailsNamingIt)
{
    for (const char* line : {
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance",
             "set_layer_rc -layer met1 -capacitance -resistance 8.929e-04",
             "set_layer_rc -layer met1 1.72375E-04 -resistance 8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.7x -resistance 8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance low",
             "set_layer_rc -layer met1 -capacitance 0 -resistance 8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 0.0",
             "set_layer_rc -layer met1 -capacitance -1.72375E-04 -resistance 8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance -8.929e-04",
             "set_layer_rc -layer met1 -capacitance 1.72375E-04",
         }) {
        std::string message = error_of([&] { parse_layer_rc(rc_text(line), "met1", "rc.tcl"); });
        EXPECT_TRUE(contains(message, "rc.tcl:2:")) << line << ": " << message;
    }

    // the smallest positive values still read
    WireRc tiny = parse_layer_rc(rc_text("set_layer_rc -layer met1 -capacitance 1e-12 -resistance 1e-12"), "met1",
                                 "rc.tcl");
    EXPECT_NEAR(tiny.resistance, 1e-9, 1e-18);
    EXPECT_NEAR(tiny.capacitance, 1e-24, 1e-33);
}

// Points file

TEST(BenchPoints, ReadsLinesBetweenComments)
{
    std::vector<NetPoint> points = parse_points(
        "# length_um fanout layer [slew_ns]\n\n250 8 met1\n  1500.5\t1 met3  0.35 # long net\n\n   \n", "points.txt",
        0.1e-9);

    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].length, 250.0);
    EXPECT_EQ(points[0].fanout, 8);
    EXPECT_EQ(points[0].layer, "met1");
    EXPECT_EQ(points[1].length, 1500.5);
    EXPECT_EQ(points[1].fanout, 1);
    EXPECT_EQ(points[1].layer, "met3");
    EXPECT_NEAR(points[1].input_slew, 0.35e-9, 1e-21);
}

TEST(BenchPoints, SlewIsAnOptionalColumnInNanoseconds)
{
    std::vector<NetPoint> points = parse_points("250 8 met1 0.35\n500 2 met3\n750 4 met1 1e-2\n", "points.txt", 0.1e-9);

    ASSERT_EQ(points.size(), 3u);
    EXPECT_NEAR(points[0].input_slew, 0.35e-9, 1e-21);
    EXPECT_NEAR(points[1].input_slew, 0.1e-9, 1e-21);
    EXPECT_NEAR(points[2].input_slew, 0.01e-9, 1e-21);
}

TEST(BenchPoints, GarbledLineFailsNamingIt)
{
    for (const char* line : {"250 8", "250 8 met1 0.1 extra", "long 8 met1", "250 eight met1", "0 8 met1",
                             "-250 8 met1", "250 0 met1", "250 2.5 met1", "250 65 met1", "250 8 met2",
                             "250 8 met1 fast", "250 8 met1 -0.1", "250 8 met1 0", "250 8 met1 nan",
                             "250 8 met1 whole_line 0.1", "250 8 met1 0.1 whole_line far_half",
                             "250 8 met1 0.1 0.2 whole_line", "250 8 met1 0.1 Whole_line"}) {
        std::string message =
            error_of([&] { parse_points("250 8 met1\n" + std::string(line) + "\n", "points.txt", 0.1e-9); });
        EXPECT_TRUE(contains(message, "points.txt:2:")) << line << ": " << message;
    }
}

TEST(BenchPoints, LayoutIsAnOptionalLastWord)
{
    std::vector<NetPoint> points =
        parse_points("1500 8 met1 0.5 whole_line\n1500 8 met1 whole_line\n1500 8 met1 far_half\n1500 8 met1\n",
                     "points.txt", 0.1e-9);

    ASSERT_EQ(points.size(), 4u);
    EXPECT_EQ(points[0].layout, ReceiverLayout::whole_line);
    EXPECT_NEAR(points[0].input_slew, 0.5e-9, 1e-21);
    EXPECT_EQ(points[1].layout, ReceiverLayout::whole_line);
    EXPECT_NEAR(points[1].input_slew, 0.1e-9, 1e-21);
    EXPECT_EQ(points[2].layout, ReceiverLayout::far_half);
    EXPECT_EQ(points[3].layout, ReceiverLayout::far_half);
}

TEST(BenchPoints, FanoutLimitsAreInside)
{
    std::vector<NetPoint> points = parse_points("0.001 1 met1\n4000 64 met3\n", "points.txt", 0.1e-9);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].fanout, 1);
    EXPECT_EQ(points[1].fanout, 64);
}

TEST(BenchPoints, EmptyFileFails)
{
    for (const char* text : {"", "# only a comment\n\n"}) {
        std::string message = error_of([&] { parse_points(text, "points.txt", 0.1e-9); });
        EXPECT_TRUE(contains(message, "points.txt")) << message;
    }

    std::string message = error_of([] { read_points("tests/cases/bench/no_such_points.txt", 0.1e-9); });
    EXPECT_TRUE(contains(message, "no_such_points.txt")) << message;
}

TEST(BenchPoints, CommittedExampleReads)
{
    std::vector<NetPoint> points = read_points(source_path("tests/cases/bench/points.txt"), 0.1e-9);

    ASSERT_EQ(points.size(), 4u);
    EXPECT_NEAR(points[0].input_slew, 0.1e-9, 1e-21);
    EXPECT_NEAR(points[1].input_slew, 0.4e-9, 1e-21);
    EXPECT_NEAR(points[2].input_slew, 0.1e-9, 1e-21);
    EXPECT_NEAR(points[3].input_slew, 0.08e-9, 1e-21);
}

// Bench nets

TEST(BenchNetwork, SingleReceiverSitsAtTheFarEnd)
{
    std::vector<double> taps = receiver_taps({250.0, 1, "met1"});
    ASSERT_EQ(taps.size(), 1u);
    EXPECT_EQ(taps[0], 250.0);

    RcNetwork network = probe_network({250.0, 1, "met1"});
    ASSERT_EQ(network.receivers.size(), 1u);
    EXPECT_EQ(network.receivers[0], static_cast<int>(network.nodes.size()) - 1);
    EXPECT_EQ(network.nodes.back().name, "r0_0:A");
    EXPECT_NEAR(resistance_from_driver(network).back(), 250.0 * met1_rc.resistance, 1e-9);
}

TEST(BenchNetwork, TapsSpreadOverTheFarHalf)
{
    std::vector<double> taps = receiver_taps({250.0, 8, "met1"});
    ASSERT_EQ(taps.size(), 8u);
    for (int j = 0; j < 7; ++j)
        EXPECT_NEAR(taps[j], 125.0 + j * 125.0 / 7.0, 1e-9) << j;
    EXPECT_EQ(taps[7], 250.0);
}

TEST(BenchNetwork, TapsSpreadOverTheWholeLine)
{
    NetPoint point{1500.0, 8, "met1", 0.5e-9, ReceiverLayout::whole_line};
    std::vector<double> taps = receiver_taps(point);
    ASSERT_EQ(taps.size(), 8u);
    for (int j = 0; j < 8; ++j)
        EXPECT_NEAR(taps[j], 187.5 * (j + 1), 1e-9) << j;

    // one receiver is the far end in either layout
    point.fanout = 1;
    EXPECT_EQ(receiver_taps(point), std::vector<double>{1500.0});

    RcNetwork network = probe_network({1500.0, 8, "met1", 0.5e-9, ReceiverLayout::whole_line});
    std::vector<double> distance = resistance_from_driver(network);
    ASSERT_EQ(network.receivers.size(), 8u);
    EXPECT_NEAR(distance.at(network.receivers[0]), met1_rc.resistance * (187.5 + 10.0), 1e-9);
    EXPECT_NEAR(distance.at(network.receivers[7]), met1_rc.resistance * 1500.0, 1e-9);
}

TEST(BenchNetwork, TotalsMatchLengthAndStubs)
{
    for (const NetPoint& point : std::vector<NetPoint>{
             {250, 8, "met1"}, {500, 2, "met1"}, {1000, 4, "met1"}, {2000, 1, "met1"}, {375, 3, "met1"},
             {750, 5, "met1"}, {1500, 6, "met1"}, {1750, 7, "met1"}, {260, 3, "met1"},
             {1500, 8, "met1", 0.5e-9, ReceiverLayout::whole_line}, {260, 3, "met1", 0.1e-9, ReceiverLayout::whole_line}}) {
        SCOPED_TRACE(std::to_string(point.length) + " um, fanout " + std::to_string(point.fanout));
        RcNetwork network = probe_network(point);

        double wire = point.length + 10.0 * (point.fanout - 1);
        EXPECT_NEAR(network.total_capacitance(), met1_rc.capacitance * wire, 1e-12 * met1_rc.capacitance * wire);
        EXPECT_NEAR(network.total_resistance(), met1_rc.resistance * wire, 1e-12 * met1_rc.resistance * wire);

        std::set<std::string> names;
        for (const RcNode& node : network.nodes)
            EXPECT_TRUE(names.insert(node.name).second) << node.name;
        EXPECT_EQ(network.nodes[0].name, "d0:X");
        EXPECT_EQ(network.resistors.size(), network.nodes.size() - 1);

        // each receiver sits one stub off its tap
        std::vector<double> taps = receiver_taps(point);
        std::vector<double> distance = resistance_from_driver(network);
        ASSERT_EQ(network.receivers.size(), static_cast<std::size_t>(point.fanout));
        for (int j = 0; j < point.fanout; ++j) {
            double expected = taps[j] + (j + 1 < point.fanout ? 10.0 : 0.0);
            EXPECT_EQ(network.nodes.at(network.receivers[j]).name, "r0_" + std::to_string(j) + ":A");
            EXPECT_NEAR(distance.at(network.receivers[j]), met1_rc.resistance * expected, 1e-9) << j;
        }
    }
}

TEST(BenchNetwork, CutAtSegmentsAndTaps)
{
    RcNetwork network = probe_network({250.0, 8, "met1"});

    // Boundaries 0, 25, ..., 250 are eleven nodes and hold the taps at 125
    // and 250. The six taps at 125 + 125 j / 7 for j = 1 to 6 miss every
    // boundary, so the line has 17 nodes and 16 pieces, and the seven stubs
    // make 23 resistors and 24 nodes.
    EXPECT_EQ(network.resistors.size(), 23u);
    EXPECT_EQ(network.nodes.size(), 24u);

    for (const RcResistor& resistor : network.resistors)
        EXPECT_LE(resistor.resistance, 25.0 * met1_rc.resistance * (1.0 + 1e-12));
}

TEST(BenchNetwork, ReceiverPinCountMustMatchFanout)
{
    for (int pins : {7, 9}) {
        std::string message = error_of([&] {
            bench_network({250.0, 8, "met1"}, met1_rc, NetGeometry{}, "n0", "d0:X", receiver_pins(0, pins));
        });
        EXPECT_TRUE(contains(message, "net n0")) << pins << ": " << message;
    }

    std::vector<std::string> twice = {"r0_0:A", "r0_0:A"};
    std::string message =
        error_of([&] { bench_network({250.0, 2, "met1"}, met1_rc, NetGeometry{}, "n0", "d0:X", twice); });
    EXPECT_TRUE(contains(message, "named twice")) << message;
}

TEST(BenchNetwork, NonPositiveSizesFail)
{
    EXPECT_NE(error_of([] { probe_network({0.0, 1, "met1"}); }), "");
    EXPECT_NE(error_of([] { probe_network({-250.0, 1, "met1"}); }), "");
    EXPECT_NE(error_of([] {
                  bench_network({250.0, 0, "met1"}, met1_rc, NetGeometry{}, "n0", "d0:X", {});
              }),
              "");
    EXPECT_NE(error_of([] {
                  bench_network({250.0, 1, "met1"}, met1_rc, NetGeometry{0.0, 10.0}, "n0", "d0:X", {"r0_0:A"});
              }),
              "");
    EXPECT_NE(error_of([] {
                  bench_network({250.0, 2, "met1"}, met1_rc, NetGeometry{25.0, 0.0}, "n0", "d0:X",
                                receiver_pins(0, 2));
              }),
              "");
}

// SPEF and subcircuit

TEST(BenchNetFiles, SpefReadsBackWithTheSameValues)
{
    std::vector<RcNetwork> networks = {probe_network({250.0, 8, "met1"}, 0), probe_network({500.0, 2, "met1"}, 1)};
    spef::Spef spef = spef::read_spef_text(networks_spef(networks, "bench_probe", "acbench nets"), "bench.spef");

    EXPECT_EQ(spef.design, "bench_probe");
    EXPECT_DOUBLE_EQ(spef.units.time, 1e-9);
    EXPECT_DOUBLE_EQ(spef.units.capacitance, 1e-12);
    EXPECT_DOUBLE_EQ(spef.units.resistance, 1e3);
    ASSERT_EQ(spef.nets.size(), 2u);

    for (const RcNetwork& network : networks) {
        SCOPED_TRACE(network.net);
        const spef::Net* net = spef.find_net(network.net);
        ASSERT_NE(net, nullptr);

        double total = network.total_capacitance();
        EXPECT_NEAR(net->total_capacitance, total, 1e-8 * total);
        EXPECT_NEAR(net->capacitor_sum, net->total_capacitance, 1e-8 * total);
        EXPECT_FALSE(spef::total_differs(*net));

        ASSERT_EQ(net->capacitors.size(), network.nodes.size());
        for (std::size_t k = 0; k < network.nodes.size(); ++k) {
            EXPECT_EQ(net->capacitors[k].node, network.nodes[k].name);
            EXPECT_NEAR(net->capacitors[k].value, network.nodes[k].capacitance, 1e-8 * network.nodes[k].capacitance);
        }

        ASSERT_EQ(net->resistors.size(), network.resistors.size());
        for (std::size_t k = 0; k < network.resistors.size(); ++k) {
            const RcResistor& resistor = network.resistors[k];
            EXPECT_EQ(net->resistors[k].node_1, network.nodes[resistor.from].name) << k;
            EXPECT_EQ(net->resistors[k].node_2, network.nodes[resistor.to].name) << k;
            EXPECT_NEAR(net->resistors[k].value, resistor.resistance, 1e-8 * resistor.resistance) << k;
        }

        // driver first, then the receivers in order
        ASSERT_EQ(net->connections.size(), network.receivers.size() + 1);
        EXPECT_EQ(net->connections[0].name, network.nodes[0].name);
        EXPECT_EQ(net->connections[0].direction, 'O');
        for (std::size_t j = 0; j < network.receivers.size(); ++j) {
            EXPECT_EQ(net->connections[j + 1].name, network.nodes[network.receivers[j]].name);
            EXPECT_EQ(net->connections[j + 1].direction, 'I');
        }
    }
}

TEST(BenchNetFiles, SubcircuitHasOneLinePerResistorAndCharge)
{
    RcNetwork network = probe_network({250.0, 8, "met1"});
    std::vector<std::string> lines = lines_of(network_subcircuit(network, "net0"));
    ASSERT_GE(lines.size(), 2u);

    std::vector<std::string> header = words_of(lines.front());
    std::vector<std::string> ports = {".subckt", "net0", "d0_X"};
    for (int j = 0; j < 8; ++j)
        ports.push_back("r0_" + std::to_string(j) + "_A");
    EXPECT_EQ(header, ports);
    EXPECT_EQ(lines.back(), ".ends net0");

    std::size_t charged = 0;
    for (const RcNode& node : network.nodes)
        charged += node.capacitance > 0.0 ? 1 : 0;
    EXPECT_EQ(charged, network.nodes.size());

    std::vector<std::string> resistors, capacitors;
    for (const std::string& line : lines) {
        if (line.rfind("r", 0) == 0)
            resistors.push_back(line);
        if (line.rfind("c", 0) == 0)
            capacitors.push_back(line);
    }
    EXPECT_EQ(capacitors.size(), charged);
    ASSERT_EQ(resistors.size(), network.resistors.size());

    double total = 0.0;
    for (const std::string& line : capacitors) {
        std::vector<std::string> words = words_of(line);
        ASSERT_EQ(words.size(), 4u) << line;
        EXPECT_EQ(words[2], "0") << line;
        total += parse_number(words[3]).value_or(0.0);
    }
    EXPECT_NEAR(total, network.total_capacitance(), 1e-8 * network.total_capacitance());

    for (std::size_t k = 0; k < resistors.size(); ++k) {
        std::vector<std::string> words = words_of(resistors[k]);
        ASSERT_EQ(words.size(), 4u) << resistors[k];
        double resistance = network.resistors[k].resistance;
        EXPECT_NEAR(parse_number(words[3]).value_or(0.0), resistance, 1e-8 * resistance) << resistors[k];
    }
}

// Claimed arcs

namespace {

const std::string claims_text =
    "# corner driver related_pin timing_sense edge\n"
    "tt  inv_6  A  negative_unate  rise\n";

std::vector<ArcEdge> inverter_arcs()
{
    return {{"tt", "inv_6", "A", "negative_unate", "rise"}, {"tt", "inv_6", "A", "negative_unate", "fall"}};
}

std::vector<PendingRow> pending_fall()
{
    return parse_pending("bench:arc:tt/inv_6/A/negative_unate/fall  misses: driver-pin slew +12%\n", "pending");
}

}  // namespace

TEST(BenchClaimed, ReadsArcEdges)
{
    std::vector<ArcEdge> claimed =
        parse_claimed(claims_text + "\ntt  inv_6  A  negative_unate  fall   # both edges\n", "claimed");

    ASSERT_EQ(claimed.size(), 2u);
    EXPECT_EQ(claimed[0].line, 2);
    EXPECT_EQ(claimed[1].line, 4);
    EXPECT_EQ(claimed[1].edge, "fall");
    EXPECT_EQ(claimed[0].pending_key(), "bench:arc:tt/inv_6/A/negative_unate/rise");
}

TEST(BenchClaimed, GarbledLineFailsNamingIt)
{
    for (const char* line : {"tt inv_6 A negative_unate", "tt inv_6 A negative_unate rise extra",
                             "tt inv_6 A unate fall", "tt inv_6 A negative_unate up",
                             "tt inv_6 A negative_unate rise"}) {
        std::string message = error_of([&] { parse_claimed(claims_text + line + "\n", "claimed"); });
        EXPECT_TRUE(contains(message, "claimed:3:")) << line << ": " << message;
    }

    std::string message = error_of([] { read_claimed("tests/cases/bench/no_such_claimed"); });
    EXPECT_TRUE(contains(message, "no_such_claimed")) << message;
}

TEST(BenchClaimed, ConsistentSetPasses)
{
    std::vector<ArcEdge> claimed = parse_claimed(claims_text, "claimed");
    EXPECT_EQ(error_of([&] { check_claims(inverter_arcs(), claimed, pending_fall(), "tt", "claimed"); }), "");

    // a claim of another corner waits for that corner's run
    claimed = parse_claimed(claims_text + "ss  inv_6  B  negative_unate  rise\n", "claimed");
    EXPECT_EQ(error_of([&] { check_claims(inverter_arcs(), claimed, pending_fall(), "tt", "claimed"); }), "");
}

TEST(BenchClaimed, ClaimedAndPendingFails)
{
    std::vector<ArcEdge> claimed = parse_claimed(claims_text + "tt inv_6 A negative_unate fall\n", "claimed");

    std::string message = error_of([&] { check_claims(inverter_arcs(), claimed, pending_fall(), "tt", "claimed"); });
    EXPECT_TRUE(contains(message, "claimed and also pending")) << message;
    EXPECT_TRUE(contains(message, "bench:arc:tt/inv_6/A/negative_unate/fall")) << message;
}

TEST(BenchClaimed, NeitherClaimedNorPendingFails)
{
    std::vector<ArcEdge> claimed = parse_claimed(claims_text, "claimed");

    std::string message = error_of([&] { check_claims(inverter_arcs(), claimed, {}, "tt", "claimed"); });
    EXPECT_TRUE(contains(message, "neither claimed nor pending")) << message;
    EXPECT_TRUE(contains(message, "bench:arc:tt/inv_6/A/negative_unate/fall")) << message;
}

TEST(BenchClaimed, ClaimOfNoDriverArcFails)
{
    std::vector<ArcEdge> claimed = parse_claimed(claims_text + "tt inv_6 B negative_unate rise\n", "claimed");

    std::string message = error_of([&] { check_claims(inverter_arcs(), claimed, pending_fall(), "tt", "claimed"); });
    EXPECT_TRUE(contains(message, "claimed:3:")) << message;
    EXPECT_TRUE(contains(message, "no arc")) << message;
}

TEST(BenchClaimed, CommittedListsCoverEveryDriverArc)
{
    BenchDescription bench = read_bench(source_path("decks/bench.json"));
    CellSet cells = read_cells(source_path("decks/cells.json"));

    std::vector<ArcEdge> every;
    for (const std::string& name : bench.drivers) {
        const CellDescription* driver = cells.find_cell(name);
        ASSERT_NE(driver, nullptr) << name;
        for (const Arc& arc : driver->arcs) {
            if (!bench_arc(arc))
                continue;
            for (const char* edge : {"rise", "fall"})
                every.push_back({"tt", short_name(driver->name), arc.related_pin, arc.timing_sense, edge});
        }
    }
    ASSERT_EQ(every.size(), 22u);

    std::vector<ArcEdge> claimed = read_claimed(source_path("signoff/claimed"));
    std::vector<PendingRow> pending = read_pending(source_path("signoff/pending"));
    EXPECT_EQ(error_of([&] { check_claims(every, claimed, pending, "tt", "signoff/claimed"); }), "");
}

// Bench description

TEST(BenchDescription, CommittedFileReads)
{
    BenchDescription bench = read_bench(source_path("decks/bench.json"));

    EXPECT_EQ(bench.drivers, (std::vector<std::string>{"sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_6",
                                                       "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__mux2_4",
                                                       "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__ebufn_2"}));
    EXPECT_EQ(bench.receiver, "sky130_fd_sc_hd__buf_1");
    EXPECT_NEAR(bench.input_slew, 0.1e-9, 1e-21);
    EXPECT_EQ(bench.geometry.segment, 25.0);
    EXPECT_EQ(bench.geometry.stub, 10.0);
    EXPECT_EQ(bench.layers, (std::vector<std::string>{"met1", "met3"}));
    EXPECT_EQ(bench.set_rc, "platforms/sky130hd/setRC.tcl");
    EXPECT_NEAR(bench.allowance.relative, 0.05, 1e-15);
    EXPECT_NEAR(bench.allowance.absolute, 2e-12, 1e-24);
    EXPECT_EQ(bench.steps_per_edge, 100.0);
    EXPECT_EQ(bench.step_check_set, "tuning");
    EXPECT_EQ(bench.step_check_layer, "met1");
    EXPECT_EQ(bench.step_check_divisor, 4.0);
    EXPECT_NEAR(bench.step_check_relative, 1e-3, 1e-15);

    using Triples = std::vector<std::tuple<double, int, double>>;
    auto triples = [&](const std::string& set) {
        Triples found;
        for (const NetPoint& point : bench.sets.at(set)) {
            EXPECT_EQ(point.layer, "") << set;
            found.emplace_back(point.length, point.fanout, std::round(point.input_slew * 1e15) / 1e6);
        }
        return found;
    };
    ASSERT_EQ(bench.sets.size(), 3u);
    EXPECT_EQ(triples("tuning"), (Triples{{250, 8, 0.05}, {500, 2, 1.0}, {1000, 4, 0.55}, {2000, 1, 0.3}}));
    EXPECT_EQ(triples("unseen"), (Triples{{375, 3, 0.95}, {750, 5, 0.25}, {1500, 6, 0.06}, {1750, 7, 0.4}}));
    EXPECT_EQ(triples("review"), (Triples{{1545, 2, 0.589}, {1580, 2, 0.9}, {1500, 8, 0.5}, {2000, 8, 0.2},
                                          {2000, 7, 1.5}, {1500, 8, 0.6}, {2000, 8, 1.5}, {1900, 8, 1.4}}));

    // only these review points cover the whole line
    const std::vector<int> whole_lengths = {1500, 2000, 1500, 1900};
    std::vector<int> found_lengths;
    for (const auto& [name, points] : bench.sets) {
        for (const NetPoint& point : points) {
            if (point.layout == ReceiverLayout::whole_line) {
                EXPECT_EQ(name, "review");
                found_lengths.push_back(static_cast<int>(point.length));
            }
        }
    }
    EXPECT_EQ(found_lengths, whole_lengths);
}

TEST(BenchDescription, CommittedSetsShareNoValueAndSpanTheSlews)
{
    BenchDescription bench = read_bench(source_path("decks/bench.json"));
    const std::vector<NetPoint>& tuning = bench.sets.at("tuning");
    const std::vector<NetPoint>& unseen = bench.sets.at("unseen");

    for (const NetPoint& first : tuning) {
        for (const NetPoint& second : unseen) {
            EXPECT_NE(first.length, second.length);
            EXPECT_NE(first.fanout, second.fanout);
            EXPECT_GT(std::abs(first.input_slew - second.input_slew), 1e-15)
                << first.input_slew << " in both sets";
        }
    }

    // in ns, with a little room for the conversion; the review set holds
    // the points where misses were found, not a spread of slews
    constexpr double room = 1e-9;
    for (const std::string& name : {std::string("tuning"), std::string("unseen")}) {
        const std::vector<NetPoint>& points = bench.sets.at(name);
        SCOPED_TRACE(name);
        std::vector<double> slews;
        for (const NetPoint& point : points)
            slews.push_back(point.input_slew * 1e9);
        EXPECT_GE(*std::min_element(slews.begin(), slews.end()), 0.05 - room);
        EXPECT_LE(*std::min_element(slews.begin(), slews.end()), 0.10 + room);
        EXPECT_GE(*std::max_element(slews.begin(), slews.end()), 0.95 - room);
        EXPECT_LE(*std::max_element(slews.begin(), slews.end()), 1.0 + room);
        EXPECT_GE(std::count_if(slews.begin(), slews.end(),
                                [&](double slew) { return slew >= 0.25 - room && slew <= 0.6 + room; }),
                  2);
    }
}

namespace {

json committed_bench()
{
    return json::parse(read_file_text(source_path("decks/bench.json")));
}

std::string bench_error(const json& root)
{
    return error_of([&] { parse_bench(root.dump(), "bench.json"); });
}

}  // namespace

TEST(BenchDescription, MissingKeyFails)
{
    for (const char* key : {"drivers", "receiver", "input_slew_ns", "segment_um", "stub_um", "layers", "set_rc",
                            "sets", "allowance", "steps_per_edge", "step_check"}) {
        json root = committed_bench();
        root.erase(key);
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, "bench.json")) << key << ": " << message;
        EXPECT_TRUE(contains(message, key)) << key << ": " << message;
    }

    for (const char* key : {"set", "layer", "divisor", "relative"}) {
        json root = committed_bench();
        root["step_check"].erase(key);
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, key)) << key << ": " << message;
    }

    json root = committed_bench();
    root["allowance"].erase("relative");
    EXPECT_TRUE(contains(bench_error(root), "relative"));
}

TEST(BenchDescription, GarbledTripleFails)
{
    for (const json& triple : {json{250, 8}, json{250, 8, 0.1, 1}, json{250}, json{250, 2.5, 0.1},
                               json{"250", 8, 0.1}, json{250, 8, "0.1"}, json(250), json{250, 8, 0.1, "sideways"},
                               json{250, 8, 0.1, "whole_line", "far_half"}}) {
        json root = committed_bench();
        root["sets"]["tuning"][0] = triple;
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, "bench.json")) << triple.dump() << ": " << message;
        EXPECT_TRUE(contains(message, "tuning")) << triple.dump() << ": " << message;
    }
}

TEST(BenchDescription, SetPointOutsideLimitsFails)
{
    // points file limits
    for (const json& triple : {json{0, 8, 0.1}, json{-250, 8, 0.1}, json{250, 0, 0.1}, json{250, -1, 0.1},
                               json{250, 8, 0.0}, json{250, 8, -0.1}}) {
        json root = committed_bench();
        root["sets"]["tuning"][0] = triple;
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, "bench.json")) << triple.dump() << ": " << message;
    }

    json root = committed_bench();
    root["sets"]["tuning"][0] = json{0.001, 1, 1e-3};
    EXPECT_EQ(bench_error(root), "");
}

TEST(BenchDescription, StepCheckMustNameARunDeck)
{
    for (const auto& [key, value] : std::vector<std::pair<std::string, json>>{
             {"set", "sweep"}, {"layer", "met2"}, {"divisor", 1}, {"divisor", 0.5}, {"relative", 0}}) {
        json root = committed_bench();
        root["step_check"][key] = value;
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, "bench.json")) << key << " " << value.dump() << ": " << message;
    }

    json root = committed_bench();
    root["step_check"]["layer"] = "met3";
    root["step_check"]["divisor"] = 1.5;
    EXPECT_EQ(bench_error(root), "");

    root = committed_bench();
    root["steps_per_edge"] = 0;
    EXPECT_TRUE(contains(bench_error(root), "steps_per_edge"));
}

TEST(BenchDescription, NonPositiveFigureFails)
{
    for (double slew : {-0.1, 0.0}) {
        json root = committed_bench();
        root["input_slew_ns"] = slew;
        std::string message = bench_error(root);
        EXPECT_TRUE(contains(message, "input_slew_ns")) << slew << ": " << message;
    }

    json root = committed_bench();
    root["input_slew_ns"] = 1e-6;
    EXPECT_EQ(bench_error(root), "");

    root = committed_bench();
    root["allowance"]["absolute_ps"] = -2.0;
    EXPECT_TRUE(contains(bench_error(root), "absolute_ps"));
}

TEST(BenchDescription, GarbledJsonFails)
{
    std::string text = read_file_text(source_path("decks/bench.json"));
    std::string message = error_of([&] { parse_bench(text.substr(0, text.size() / 2), "bench.json"); });
    EXPECT_TRUE(contains(message, "bench.json")) << message;

    message = error_of([] { parse_bench("", "bench.json"); });
    EXPECT_TRUE(contains(message, "bench.json")) << message;
}

// Bench decks

namespace {

const CellSet& project_cells()
{
    static const CellSet cells = read_cells(source_path("decks/cells.json"));
    return cells;
}

const CellDescription& project_cell(const std::string& name)
{
    const CellDescription* cell = project_cells().find_cell("sky130_fd_sc_hd__" + name);
    if (!cell)
        throw std::runtime_error("no cell " + name + " in decks/cells.json");
    return *cell;
}

std::string output_of(const CellDescription& cell)
{
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "output")
            return pin.name;
    }
    throw std::runtime_error(cell.name + " has no output");
}

DeckPlan probe_plan(const std::string& driver_name)
{
    DeckPlan plan;
    plan.driver = &project_cell(driver_name);
    plan.name = "bench.probe";
    plan.top = "bench_probe";
    plan.output = output_of(*plan.driver);
    plan.layer = "met1";
    plan.set = "probe";
    plan.points = {{100.0, 2, "met1", 0.1e-9}, {50.0, 1, "met1", 0.4e-9}};
    for (std::size_t k = 0; k < plan.points.size(); ++k)
        plan.networks.push_back(probe_network(plan.points[k], static_cast<int>(k), plan.output));
    plan.cases = bench_cases(*plan.driver);
    plan.folder = "/nonexistent/bench.probe";
    plan.max_step = 2e-12;
    plan.settle = 1e-9;
    return plan;
}

DeckConditions probe_conditions()
{
    DeckConditions conditions;
    conditions.vdd = 1.8;
    conditions.header = "* models and conditions";
    conditions.netlists = {"/cells/netlists.spice"};
    conditions.power_pins = project_cell("buf_1").power_pins;
    conditions.receiver_capacitance = 1.5e-15;
    return conditions;
}

Deck probe_deck(const DeckPlan& plan, const DeckConditions& conditions = probe_conditions())
{
    return bench_deck(read_file_text(source_path("decks/bench_nets.spice")), plan, project_cell("buf_1"),
                      conditions);
}

// The meas line of one result, or ""
std::string measure_of(const Deck& deck, const std::string& name)
{
    for (const std::string& line : lines_of(deck.text)) {
        if (line.rfind("meas tran " + name + " ", 0) == 0)
            return line;
    }
    return "";
}

// Lines of one case, from its comment to its destroy
std::vector<std::string> case_lines(const Deck& deck, std::size_t index)
{
    std::vector<std::string> block;
    bool inside = false;
    for (const std::string& line : lines_of(deck.text)) {
        if (line.rfind("* case " + std::to_string(index) + ":", 0) == 0)
            inside = true;
        else if (inside && line == "destroy all")
            break;
        else if (inside)
            block.push_back(line);
    }
    return block;
}

}  // namespace

TEST(BenchNetsDeck, NegativeUnateDelayStartsAtTheOppositeInputEdge)
{
    Deck deck = probe_deck(probe_plan("inv_6"));

    EXPECT_EQ(deck.name, "bench.probe");
    EXPECT_EQ(lines_of(deck.text).at(0), "* acbench bench nets sky130_fd_sc_hd__inv_6 on met1, probe points");
    EXPECT_EQ(measure_of(deck, "c0_n0_rise_delay"),
              "meas tran c0_n0_rise_delay trig v(in0_a) val=0.9 fall=1 targ v(drv0) val=0.9 rise=1");
    EXPECT_EQ(measure_of(deck, "c0_n0_fall_delay"),
              "meas tran c0_n0_fall_delay trig v(in0_a) val=0.9 rise=1 targ v(drv0) val=0.9 fall=1");
    EXPECT_EQ(measure_of(deck, "c0_n1_rise_delay"),
              "meas tran c0_n1_rise_delay trig v(in1_a) val=0.9 fall=1 targ v(drv1) val=0.9 rise=1");
}

TEST(BenchNetsDeck, PositiveUnateDelayStartsAtTheSameInputEdge)
{
    Deck deck = probe_deck(probe_plan("clkbuf_4"));

    EXPECT_EQ(measure_of(deck, "c0_n0_rise_delay"),
              "meas tran c0_n0_rise_delay trig v(in0_a) val=0.9 rise=1 targ v(drv0) val=0.9 rise=1");
    EXPECT_EQ(measure_of(deck, "c0_n0_fall_delay"),
              "meas tran c0_n0_fall_delay trig v(in0_a) val=0.9 fall=1 targ v(drv0) val=0.9 fall=1");
}

TEST(BenchNetsDeck, SlewsRunBetweenTwentyAndEightyPercent)
{
    for (const char* driver : {"inv_6", "clkbuf_4"}) {
        SCOPED_TRACE(driver);
        Deck deck = probe_deck(probe_plan(driver));

        EXPECT_EQ(measure_of(deck, "c0_n0_rise_dslew"),
                  "meas tran c0_n0_rise_dslew trig v(drv0) val=0.36 rise=1 targ v(drv0) val=1.44 rise=1");
        EXPECT_EQ(measure_of(deck, "c0_n0_fall_dslew"),
                  "meas tran c0_n0_fall_dslew trig v(drv0) val=1.44 fall=1 targ v(drv0) val=0.36 fall=1");
        EXPECT_EQ(measure_of(deck, "c0_n0_rise_far1"),
                  "meas tran c0_n0_rise_far1 trig v(rcv0_1) val=0.36 rise=1 targ v(rcv0_1) val=1.44 rise=1");
        EXPECT_EQ(measure_of(deck, "c0_n0_fall_far0"),
                  "meas tran c0_n0_fall_far0 trig v(rcv0_0) val=1.44 fall=1 targ v(rcv0_0) val=0.36 fall=1");
        EXPECT_EQ(measure_of(deck, "c0_n1_rise_wire0"),
                  "meas tran c0_n1_rise_wire0 trig v(drv1) val=0.9 rise=1 targ v(rcv1_0) val=0.9 rise=1");
    }
}

TEST(BenchNetsDeck, ThresholdsFollowEachEdge)
{
    DeckConditions conditions = probe_conditions();
    liberty::Thresholds& thresholds = conditions.thresholds;
    thresholds.input_rise = 0.4;
    thresholds.input_fall = 0.6;
    thresholds.output_rise = 0.45;
    thresholds.output_fall = 0.55;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.9;
    thresholds.slew_lower_fall = 0.3;
    thresholds.slew_upper_fall = 0.7;
    Deck deck = probe_deck(probe_plan("inv_6"), conditions);

    EXPECT_EQ(measure_of(deck, "c0_n0_rise_delay"),
              "meas tran c0_n0_rise_delay trig v(in0_a) val=1.08 fall=1 targ v(drv0) val=0.81 rise=1");
    EXPECT_EQ(measure_of(deck, "c0_n0_fall_delay"),
              "meas tran c0_n0_fall_delay trig v(in0_a) val=0.72 rise=1 targ v(drv0) val=0.99 fall=1");
    EXPECT_EQ(measure_of(deck, "c0_n0_rise_dslew"),
              "meas tran c0_n0_rise_dslew trig v(drv0) val=0.18 rise=1 targ v(drv0) val=1.62 rise=1");
    EXPECT_EQ(measure_of(deck, "c0_n0_fall_dslew"),
              "meas tran c0_n0_fall_dslew trig v(drv0) val=1.26 fall=1 targ v(drv0) val=0.54 fall=1");
}

TEST(BenchNetsDeck, EveryResultIsMeasuredAndPrinted)
{
    for (const char* driver : {"inv_6", "clkbuf_4", "nand3_2", "mux2_4", "dfrtp_2", "ebufn_2"}) {
        SCOPED_TRACE(driver);
        DeckPlan plan = probe_plan(driver);
        Deck deck = probe_deck(plan);

        // 14 results of net 0 and 10 of net 1 per case
        EXPECT_EQ(deck.expected.size(), 24 * plan.cases.size());
        std::set<std::string> unique(deck.expected.begin(), deck.expected.end());
        EXPECT_EQ(unique.size(), deck.expected.size());

        std::vector<std::string> lines = lines_of(deck.text);
        std::set<std::string> printed;
        for (const std::string& line : lines) {
            if (line.rfind("print ", 0) == 0)
                printed.insert(line.substr(6));
        }
        for (const std::string& name : deck.expected) {
            EXPECT_NE(measure_of(deck, name), "") << name;
            EXPECT_TRUE(printed.count(name)) << name;
        }
        EXPECT_EQ(deck.text.find("{{"), std::string::npos);
        EXPECT_EQ(deck.text.find("}}"), std::string::npos);
    }
}

TEST(BenchNetsDeck, SideInputsHoldTheirLevels)
{
    for (const char* driver : {"nand3_2", "mux2_4"}) {
        SCOPED_TRACE(driver);
        DeckPlan plan = probe_plan(driver);
        Deck deck = probe_deck(plan);
        ASSERT_GE(plan.cases.size(), 3u);

        for (std::size_t c = 0; c < plan.cases.size(); ++c) {
            SCOPED_TRACE(c);
            std::vector<std::string> block = case_lines(deck, c);
            const Arc& arc = plan.driver->arcs[plan.cases[c].arc];
            std::size_t altered = 0;
            for (const std::string& line : block)
                altered += line.rfind("alter @v_in", 0) == 0 ? 1 : 0;
            EXPECT_EQ(altered, plan.networks.size() * (plan.cases[c].side.size() + 1));

            for (std::size_t k = 0; k < plan.networks.size(); ++k) {
                std::string source = "alter @v_in" + std::to_string(k) + "_";
                std::string ramp = source + lowercase(arc.related_pin) + "[pwl] = [ 0 0 1e-10 0 ";
                EXPECT_NE(std::find_if(block.begin(), block.end(),
                                       [&](const std::string& line) { return line.rfind(ramp, 0) == 0; }),
                          block.end())
                    << ramp;
                for (const auto& [pin, level] : plan.cases[c].side) {
                    std::string volts = level ? "1.8" : "0";
                    std::string held = source + lowercase(pin) + "[pwl] = [ 0 " + volts + " 1 " + volts + " ]";
                    EXPECT_NE(std::find(block.begin(), block.end(), held), block.end()) << held;
                }
            }
        }
    }
}

TEST(BenchNetsDeck, ResultsParseOnlyWhenComplete)
{
    Deck deck = probe_deck(probe_plan("nand3_2"));

    std::string output;
    for (const std::string& name : deck.expected)
        output += name + " = 1.25e-10\n";
    std::map<std::string, double> values = parse_results(output, deck);
    EXPECT_EQ(values.size(), deck.expected.size());

    std::string removed = deck.expected.at(5);
    std::string missing;
    for (const std::string& name : deck.expected) {
        if (name != removed)
            missing += name + " = 1.25e-10\n";
    }
    std::string message = error_of([&] { parse_results(missing, deck); });
    EXPECT_TRUE(contains(message, "deck bench.probe")) << message;
    EXPECT_TRUE(contains(message, removed)) << message;

    std::string garbled;
    for (const std::string& name : deck.expected)
        garbled += name + (name == removed ? " = nan\n" : " = 1.25e-10\n");
    message = error_of([&] { parse_results(garbled, deck); });
    EXPECT_TRUE(contains(message, "deck bench.probe")) << message;
    EXPECT_TRUE(contains(message, removed)) << message;
}

namespace {

// Times and levels of one source's pwl in a case, or none
std::vector<double> pwl_of(const std::vector<std::string>& block, const std::string& source)
{
    std::string start = "alter @" + source + "[pwl] = [";
    for (const std::string& line : block) {
        if (line.rfind(start, 0) != 0)
            continue;
        std::vector<double> values;
        for (const std::string& word : words_of(line.substr(start.size()))) {
            if (word != "]")
                values.push_back(parse_number(word).value_or(-1.0));
        }
        return values;
    }
    return {};
}

}  // namespace

TEST(BenchNetsDeck, EachNetRampsAtItsOwnSlew)
{
    DeckPlan plan = probe_plan("clkbuf_4");
    plan.max_step = 0.75e-12;
    std::vector<std::string> block = case_lines(probe_deck(plan), 0);

    // 0.1 ns and 0.4 ns between 20% and 80% are full ramps of 166.667 ps and
    // 666.667 ps. Both start at 100 ps, and both falls wait for the slower
    // net and the 1 ns settle, at 1766.667 ps.
    double hold = 1766.6667 * ps;
    for (const auto& [source, ramp] :
         {std::pair<std::string, double>{"v_in0_a", 166.6667 * ps}, {"v_in1_a", 666.6667 * ps}}) {
        SCOPED_TRACE(source);
        std::vector<double> pwl = pwl_of(block, source);
        ASSERT_EQ(pwl.size(), 10u);
        std::vector<double> times = {0.0, 100 * ps, 100 * ps + ramp, hold, hold + ramp};
        std::vector<double> levels = {0.0, 0.0, 1.8, 1.8, 0.0};
        for (std::size_t i = 0; i < times.size(); ++i) {
            EXPECT_NEAR(pwl[2 * i], times[i], 1e-3 * ps) << i;
            EXPECT_EQ(pwl[2 * i + 1], levels[i]) << i;
        }
    }

    // the slower fall and another settle, then two steps
    std::vector<std::string> tran;
    for (const std::string& line : block) {
        if (line.rfind("tran ", 0) == 0)
            tran = words_of(line);
    }
    ASSERT_EQ(tran.size(), 5u);
    EXPECT_EQ(tran[1], "7.5e-13");
    EXPECT_NEAR(parse_number(tran[2]).value_or(0.0), 3434.8333 * ps, 1e-3 * ps);
    EXPECT_EQ(tran[3], "0");
    EXPECT_EQ(tran[4], "7.5e-13");
}

TEST(BenchNetsDeck, EveryFallStartsAtTheCommonHold)
{
    DeckPlan plan = probe_plan("nand3_2");
    plan.points[0].input_slew = 0.9e-9;
    Deck deck = probe_deck(plan);

    // 0.9 ns is a ramp of 1500 ps, held for the 1 ns settle
    double hold = 2600 * ps;
    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
        SCOPED_TRACE(c);
        std::vector<std::string> block = case_lines(deck, c);
        const Arc& arc = plan.driver->arcs[plan.cases[c].arc];
        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            std::vector<double> pwl = pwl_of(block, "v_in" + std::to_string(k) + "_" + lowercase(arc.related_pin));
            ASSERT_EQ(pwl.size(), 10u) << k;
            EXPECT_NEAR(pwl[6], hold, 1e-3 * ps) << k;
        }
    }
}

TEST(BenchNetsDeck, PlanWithoutTimingOrSlewsFails)
{
    std::vector<std::pair<std::string, DeckPlan>> plans;
    plans.push_back({"zero step", probe_plan("inv_6")});
    plans.back().second.max_step = 0.0;
    plans.push_back({"zero settle", probe_plan("inv_6")});
    plans.back().second.settle = 0.0;
    plans.push_back({"net without a slew", probe_plan("inv_6")});
    plans.back().second.points[1].input_slew = 0.0;
    plans.push_back({"point missing", probe_plan("inv_6")});
    plans.back().second.points.pop_back();

    for (const auto& [what, plan] : plans) {
        std::string message = error_of([&] { probe_deck(plan); });
        EXPECT_TRUE(contains(message, "deck bench.probe")) << what << ": " << message;
    }
}

// Deck timing

TEST(BenchDeckTiming, FastestEdgeAndSlowestSettle)
{
    // one net has the faster edge and the other the longer settle
    NetTiming fast{200 * ps, 1500 * ps};
    NetTiming slow{300 * ps, 2000 * ps};

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        DeckPlan plan = probe_plan("inv_6");
        set_deck_timing(plan, reversed ? std::vector<NetTiming>{slow, fast} : std::vector<NetTiming>{fast, slow},
                        100.0);
        EXPECT_NEAR(plan.max_step, 2 * ps, 1e-9 * ps);
        EXPECT_NEAR(plan.settle, 2000 * ps, 1e-9 * ps);
    }

    DeckPlan plan = probe_plan("inv_6");
    EXPECT_NE(error_of([&] { set_deck_timing(plan, {}, 100.0); }), "");
    EXPECT_NE(error_of([&] { set_deck_timing(plan, {fast}, 0.0); }), "");
}

namespace {

// A buffer whose tables into X hold a different value at every corner
liberty::Cell timing_cell()
{
    std::vector<double> slews = {0.1e-9, 0.5e-9};
    std::vector<double> loads = {10e-15, 40e-15};
    liberty::TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "positive_unate";
    arc.cell_rise = slew_load_table(slews, loads, {{40 * ps, 90 * ps}, {70 * ps, 150 * ps}});
    arc.cell_fall = slew_load_table(slews, loads, {{30 * ps, 75 * ps}, {55 * ps, 120 * ps}});
    arc.rise_transition = slew_load_table(slews, loads, {{50 * ps, 140 * ps}, {80 * ps, 200 * ps}});
    arc.fall_transition = slew_load_table(slews, loads, {{60 * ps, 170 * ps}, {95 * ps, 240 * ps}});

    liberty::Pin input;
    input.name = "A";
    input.direction = "input";
    liberty::Pin output;
    output.name = "X";
    output.direction = "output";
    output.timing = {arc};

    liberty::Cell cell;
    cell.name = "timing_buffer";
    cell.pins = {input, output};
    return cell;
}

}  // namespace

TEST(BenchDeckTiming, NetTimingByHand)
{
    NetPoint point{100.0, 2, "met1", 0.2e-9};
    RcNetwork network = probe_network(point);
    liberty::Thresholds thresholds;
    thresholds.slew_derate = 0.5;

    // 110 um of met1 is 18.961 fF and 98.219 ohm, and two 2 fF pins make a
    // load of 22.961 fF, so the lookup sits at t = 0.25 and u = 0.43204.
    // Rise delay is the larger, 72.342 ps, and fall slew the larger,
    // 120.055 ps, or 120.055 x 0.5 / (ln 4 x 22.961 fF) = 1885.81 ohm. The
    // time constant is (1885.81 + 98.219) x 22.961 fF = 45.556 ps, and the
    // ramp 0.2 x 0.5 / 0.6 = 166.667 ps.
    for (bool swapped : {false, true}) {
        SCOPED_TRACE(swapped);
        liberty::Cell cell = timing_cell();
        if (swapped) {
            liberty::TimingArc& arc = cell.pins[1].timing[0];
            std::swap(arc.cell_rise, arc.cell_fall);
            std::swap(arc.rise_transition, arc.fall_transition);
        }
        NetTiming timing = net_timing(cell, "X", point, network, 2e-15, 200 * ps, thresholds);

        // 166.667 + 2 x 45.556 + 50 and 200 + 72.342 + 8 x 45.556
        EXPECT_NEAR(timing.edge, 307.7785 * ps, 1e-3 * ps);
        EXPECT_NEAR(timing.settle, 636.7896 * ps, 1e-3 * ps);
    }
}

TEST(BenchDeckTiming, OnlyTheBenchArcsCount)
{
    NetPoint point{100.0, 2, "met1", 0.2e-9};
    RcNetwork network = probe_network(point);
    liberty::Thresholds thresholds;
    thresholds.slew_derate = 0.5;

    // a slower arc from CLK beside the by-hand arc from A, in either order
    liberty::Cell cell = timing_cell();
    liberty::TimingArc slow = cell.pins[1].timing[0];
    slow.related_pin = "CLK";
    for (std::optional<liberty::Table>* table :
         {&slow.cell_rise, &slow.cell_fall, &slow.rise_transition, &slow.fall_transition}) {
        for (std::vector<double>& row : (*table)->values) {
            for (double& value : row)
                value *= 3.0;
        }
    }

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        liberty::Cell both = cell;
        if (reversed)
            both.pins[1].timing.insert(both.pins[1].timing.begin(), slow);
        else
            both.pins[1].timing.push_back(slow);

        NetTiming from_a = net_timing(both, "X", point, network, 2e-15, 200 * ps, thresholds, {"A"});
        EXPECT_NEAR(from_a.edge, 307.7785 * ps, 1e-3 * ps);
        EXPECT_NEAR(from_a.settle, 636.7896 * ps, 1e-3 * ps);

        NetTiming every = net_timing(both, "X", point, network, 2e-15, 200 * ps, thresholds);
        NetTiming from_clock = net_timing(both, "X", point, network, 2e-15, 200 * ps, thresholds, {"CLK"});
        EXPECT_GT(every.settle, from_a.settle * 2.0);
        EXPECT_NEAR(every.edge, from_clock.edge, 1e-6 * ps);
        EXPECT_NEAR(every.settle, from_clock.settle, 1e-6 * ps);
    }

    std::string message =
        error_of([&] { net_timing(cell, "X", point, network, 2e-15, 200 * ps, thresholds, {"TE_B"}); });
    EXPECT_TRUE(contains(message, "timing_buffer")) << message;
    EXPECT_TRUE(contains(message, "TE_B")) << message;
}

TEST(BenchDeckTiming, CellWithoutOutputOrTablesFails)
{
    NetPoint point{100.0, 2, "met1", 0.2e-9};
    RcNetwork network = probe_network(point);
    liberty::Thresholds thresholds;
    liberty::Cell cell = timing_cell();

    std::string message = error_of([&] { net_timing(cell, "Y", point, network, 2e-15, 200 * ps, thresholds); });
    EXPECT_TRUE(contains(message, "timing_buffer")) << message;

    liberty::Cell no_slews = timing_cell();
    no_slews.pins[1].timing[0].rise_transition.reset();
    no_slews.pins[1].timing[0].fall_transition.reset();
    liberty::Cell no_arcs = timing_cell();
    no_arcs.pins[1].timing.clear();
    for (const liberty::Cell& bare : {no_slews, no_arcs}) {
        message = error_of([&] { net_timing(bare, "X", point, network, 2e-15, 200 * ps, thresholds); });
        EXPECT_TRUE(contains(message, "timing_buffer")) << message;
    }
}

// Step check

namespace {

const std::vector<std::string> step_names = {"c0_n0_rise_delay", "c0_n0_rise_dslew", "c0_n0_settled_first"};

std::map<std::string, double> step_values(double delay, double slew)
{
    return {{"c0_n0_rise_delay", delay}, {"c0_n0_rise_dslew", slew}, {"c0_n0_settled_first", 1.8}};
}

}  // namespace

TEST(BenchStepCheck, LimitHoldsAtItsEdge)
{
    std::map<std::string, double> finer = step_values(100 * ps, 50 * ps);

    double change = check_step(step_values(100 * ps * (1 + 0.999e-3), 50 * ps), finer, step_names, 1e-3, "probe");
    EXPECT_NEAR(change, 0.999e-3, 1e-9);

    std::string message = error_of(
        [&] { check_step(step_values(100 * ps * (1 + 1.001e-3), 50 * ps), finer, step_names, 1e-3, "probe"); });
    EXPECT_TRUE(contains(message, "deck probe")) << message;
    EXPECT_TRUE(contains(message, "c0_n0_rise_delay")) << message;
}

TEST(BenchStepCheck, WorstChangeInEitherOrder)
{
    // 0.02% on the delay and -0.05% on the slew
    std::map<std::string, double> values = step_values(100.02 * ps, 49.975 * ps);
    std::map<std::string, double> finer = step_values(100 * ps, 50 * ps);

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        std::vector<std::string> names = step_names;
        if (reversed)
            std::reverse(names.begin(), names.end());
        EXPECT_NEAR(check_step(values, finer, names, 1e-3, "probe"), 5e-4, 1e-9);
    }
}

TEST(BenchStepCheck, SettledLevelsAreLeftOut)
{
    std::map<std::string, double> finer = step_values(100 * ps, 50 * ps);
    finer["c0_n0_settled_first"] = 0.0;
    EXPECT_NEAR(check_step(step_values(100 * ps, 50 * ps), finer, step_names, 1e-3, "probe"), 0.0, 1e-15);

    finer.erase("c0_n0_settled_first");
    EXPECT_EQ(error_of([&] { check_step(step_values(100 * ps, 50 * ps), finer, step_names, 1e-3, "probe"); }), "");

    std::string message =
        error_of([&] { check_step(step_values(100 * ps, 50 * ps), finer, {"c0_n0_settled_first"}, 1e-3, "probe"); });
    EXPECT_TRUE(contains(message, "deck probe")) << message;
}

TEST(BenchStepCheck, MissingZeroOrNonFiniteResultFails)
{
    std::map<std::string, double> values = step_values(100 * ps, 50 * ps);

    std::map<std::string, double> missing = values;
    missing.erase("c0_n0_rise_dslew");
    std::map<std::string, double> zero = step_values(100 * ps, 0.0);
    std::map<std::string, double> not_finite = step_values(100 * ps, std::numeric_limits<double>::quiet_NaN());

    for (const auto& finer : {missing, zero, not_finite}) {
        std::string message = error_of([&] { check_step(values, finer, step_names, 1e-3, "probe"); });
        EXPECT_TRUE(contains(message, "c0_n0_rise_dslew")) << message;
    }
    std::string message = error_of([&] { check_step(not_finite, values, step_names, 1e-3, "probe"); });
    EXPECT_TRUE(contains(message, "c0_n0_rise_dslew")) << message;
}

// Design files

TEST(BenchNetFiles, ConstraintsGiveEachNetItsOwnSlew)
{
    DeckPlan plan = probe_plan("nand3_2");

    for (const auto& [unit, slews] : std::vector<std::pair<double, std::pair<std::string, std::string>>>{
             {1e-9, {"0.1", "0.4"}}, {1e-12, {"100", "400"}}}) {
        SCOPED_TRACE(unit);
        std::vector<std::string> expected = {"# Written by acbench nets"};
        for (const char* pin : {"A", "B", "C"})
            expected.push_back("set_input_transition " + slews.first + " [get_ports d0_" + pin + "]");
        for (const char* pin : {"A", "B", "C"})
            expected.push_back("set_input_transition " + slews.second + " [get_ports d1_" + pin + "]");
        EXPECT_EQ(lines_of(design_constraints(plan, unit)), expected);
    }
}

// Settled far ends

namespace {

std::map<std::string, double> settled(const DeckPlan& plan, double first, double second)
{
    std::map<std::string, double> values;
    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            std::string prefix = "c" + std::to_string(c) + "_n" + std::to_string(k) + "_settled_";
            values[prefix + "first"] = first;
            values[prefix + "second"] = second;
        }
    }
    return values;
}

}  // namespace

TEST(BenchSettled, PositiveUnateEndsHighThenLow)
{
    DeckPlan plan = probe_plan("clkbuf_4");

    // 0.9% of 1.8 V is 16.2 mV, 1.1% is 19.8 mV and 1.5% is 27 mV
    EXPECT_EQ(error_of([&] { check_settled(plan, settled(plan, 1.8 - 0.0162, 0.0162), 1.8); }), "");
    EXPECT_EQ(error_of([&] { check_settled(plan, settled(plan, 1.8 + 0.0162, -0.0162), 1.8); }), "");

    for (const auto& [first, second] : std::vector<std::pair<double, double>>{
             {1.8 - 0.027, 0.0}, {1.8, 0.027}, {1.8 - 0.0198, 0.0}, {1.8, 0.0198}, {1.8 + 0.027, 0.0}, {0.0, 1.8}}) {
        std::string message = error_of([&] { check_settled(plan, settled(plan, first, second), 1.8); });
        EXPECT_TRUE(contains(message, "deck bench.probe")) << first << " " << second << ": " << message;
    }

    // one late net is enough
    std::map<std::string, double> values = settled(plan, 1.8, 0.0);
    values["c0_n1_settled_second"] = 0.027;
    std::string message = error_of([&] { check_settled(plan, values, 1.8); });
    EXPECT_TRUE(contains(message, "c0_n1_settled_second")) << message;
}

TEST(BenchSettled, NegativeUnateEndsLowThenHigh)
{
    DeckPlan plan = probe_plan("inv_6");

    EXPECT_EQ(error_of([&] { check_settled(plan, settled(plan, 0.0162, 1.8 - 0.0162), 1.8); }), "");

    for (const auto& [first, second] :
         std::vector<std::pair<double, double>>{{0.027, 1.8}, {0.0, 1.8 - 0.027}, {1.8, 0.0}}) {
        std::string message = error_of([&] { check_settled(plan, settled(plan, first, second), 1.8); });
        EXPECT_TRUE(contains(message, "deck bench.probe")) << first << " " << second << ": " << message;
    }

    std::map<std::string, double> values = settled(plan, 0.0, 1.8);
    values["c0_n0_settled_first"] = 0.027;
    std::string message = error_of([&] { check_settled(plan, values, 1.8); });
    EXPECT_TRUE(contains(message, "c0_n0_settled_first")) << message;
}

TEST(BenchSettled, MissingValueFails)
{
    DeckPlan plan = probe_plan("inv_6");
    std::map<std::string, double> values = settled(plan, 0.0, 1.8);
    values.erase("c0_n1_settled_second");
    EXPECT_NE(error_of([&] { check_settled(plan, values, 1.8); }), "");
}

// Clocked and three-state drivers

namespace {

struct SourceEdge {
    double start = 0.0;
    double end = 0.0;
    bool rising = false;
};

// Every change of level in a pwl of time and level pairs
std::vector<SourceEdge> source_edges(const std::vector<double>& pwl)
{
    std::vector<SourceEdge> found;
    for (std::size_t i = 2; i + 1 < pwl.size(); i += 2) {
        if (pwl[i + 1] != pwl[i - 1])
            found.push_back({pwl[i - 2], pwl[i], pwl[i + 1] > pwl[i - 1]});
    }
    return found;
}

// The time of every td= in a line, in order
std::vector<double> delays_of(const std::string& line)
{
    std::vector<double> delays;
    for (const std::string& word : words_of(line)) {
        if (word.rfind("td=", 0) == 0)
            delays.push_back(parse_number(word.substr(3)).value_or(-1.0));
    }
    return delays;
}

std::string measure_name(const std::string& line)
{
    std::vector<std::string> words = words_of(line);
    return words.size() > 2 ? words[2] : "";
}

}  // namespace

TEST(BenchCases, OnePerSideStateAndOnePerClockedArc)
{
    std::vector<Case> flip_flop = bench_cases(project_cell("dfrtp_2"));
    ASSERT_EQ(flip_flop.size(), 1u);
    EXPECT_EQ(project_cell("dfrtp_2").arcs[flip_flop[0].arc].related_pin, "CLK");
    EXPECT_TRUE(flip_flop[0].side.empty());

    std::vector<Case> three_state = bench_cases(project_cell("ebufn_2"));
    ASSERT_EQ(three_state.size(), 1u);
    EXPECT_EQ(project_cell("ebufn_2").arcs[three_state[0].arc].related_pin, "A");
    EXPECT_EQ(three_state[0].side, (SideState{{"TE_B", 0}}));

    EXPECT_EQ(bench_cases(project_cell("mux2_4")).size(), 6u);
    EXPECT_EQ(bench_cases(project_cell("nand3_2")).size(), 3u);
}

TEST(BenchCases, ClockedArcMustStartAtTheClock)
{
    CellDescription from_data = project_cell("dfrtp_2");
    from_data.arcs[0].related_pin = "D";
    std::string message = error_of([&] { bench_cases(from_data); });
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__dfrtp_2")) << message;
    EXPECT_TRUE(contains(message, "from D")) << message;

    CellDescription no_flip_flop = project_cell("dfrtp_2");
    no_flip_flop.flip_flop.reset();
    EXPECT_NE(error_of([&] { bench_cases(no_flip_flop); }), "");
}

TEST(BenchClockedDeck, TimesByHand)
{
    // 100 ps start, 16.667 ps control edges, 500 ps and 600 ps clock ramps
    // and 2 ns to settle
    ClockedTimes times = clocked_times(100 * ps, 16.667 * ps, 500 * ps, 600 * ps, 2000 * ps);
    EXPECT_NEAR(times.control_start, 100 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.release, 116.667 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.first_clock, 1116.667 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.first_hold, 3616.667 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.data_fall, 4216.667 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.second_clock, 5233.334 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.second_hold, 7733.334 * ps, 1e-6 * ps);
    EXPECT_NEAR(times.end, 8333.334 * ps, 1e-6 * ps);

    EXPECT_NE(error_of([] { clocked_times(100 * ps, 0.0, 500 * ps, 600 * ps, 2000 * ps); }), "");
    EXPECT_NE(error_of([] { clocked_times(100 * ps, 16.667 * ps, 500 * ps, 600 * ps, 0.0); }), "");
}

TEST(BenchClockedDeck, ResetHeldLowUntilReleasedBeforeTheFirstClock)
{
    DeckPlan plan = probe_plan("dfrtp_2");
    ASSERT_EQ(plan.cases.size(), 1u);
    std::vector<std::string> block = case_lines(probe_deck(plan), 0);

    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        SCOPED_TRACE(k);
        std::string net = "v_in" + std::to_string(k) + "_";
        std::vector<double> reset = pwl_of(block, net + "reset_b");
        std::vector<double> data = pwl_of(block, net + "d");
        std::vector<double> clock = pwl_of(block, net + "clk");
        ASSERT_GE(reset.size(), 2u);
        EXPECT_EQ(reset[0], 0.0);
        EXPECT_EQ(reset[1], 0.0);

        // one fast release, then the clock's two pulses
        std::vector<SourceEdge> release = source_edges(reset);
        std::vector<SourceEdge> clock_edges = source_edges(clock);
        std::vector<SourceEdge> data_edges = source_edges(data);
        ASSERT_EQ(release.size(), 1u);
        EXPECT_TRUE(release[0].rising);
        EXPECT_LT(release[0].end - release[0].start, 20 * ps);
        ASSERT_EQ(clock_edges.size(), 4u);
        for (std::size_t i = 0; i < clock_edges.size(); ++i)
            EXPECT_EQ(clock_edges[i].rising, i % 2 == 0) << i;
        EXPECT_GE(clock_edges[0].start - release[0].end, clock_lead * (1 - 1e-9));

        // each clock's ramp takes its net's slew: 0.1 ns and 0.4 ns over 60%
        double ramp = plan.points[k].input_slew / 0.6;
        EXPECT_NEAR(clock_edges[0].end - clock_edges[0].start, ramp, 1e-3 * ps);
        EXPECT_NEAR(clock_edges[2].end - clock_edges[2].start, ramp, 1e-3 * ps);

        // D is high for the first clock and low for the second, and changes
        // only while the clock is low
        ASSERT_EQ(data_edges.size(), 2u);
        EXPECT_TRUE(data_edges[0].rising);
        EXPECT_FALSE(data_edges[1].rising);
        EXPECT_LE(data_edges[0].end, release[0].end);
        EXPECT_GE(clock_edges[0].start - data_edges[0].end, clock_lead * (1 - 1e-9));
        EXPECT_GE(data_edges[1].start, clock_edges[1].end);
        EXPECT_GE(clock_edges[2].start - data_edges[1].end, clock_lead * (1 - 1e-9));
    }
}

TEST(BenchClockedDeck, EveryMeasureCountsAfterTheRelease)
{
    DeckPlan plan = probe_plan("dfrtp_2");
    std::vector<std::string> block = case_lines(probe_deck(plan), 0);

    std::size_t counted = 0;
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        SCOPED_TRACE(k);
        std::string net = "v_in" + std::to_string(k) + "_";
        double release = source_edges(pwl_of(block, net + "reset_b")).at(0).end;
        std::vector<SourceEdge> clock = source_edges(pwl_of(block, net + "clk"));
        ASSERT_EQ(clock.size(), 4u);

        std::string prefix = "meas tran c0_n" + std::to_string(k) + "_";
        for (const std::string& line : block) {
            if (line.rfind(prefix, 0) != 0)
                continue;
            std::string name = measure_name(line);
            std::vector<std::string> words = words_of(line);

            // settled levels: high while the first clock is high, low while the second is
            if (contains(name, "_settled_")) {
                double at = parse_number(words.back().substr(3)).value_or(-1.0);
                bool first = contains(name, "first");
                EXPECT_GT(at, clock[first ? 0 : 2].end) << name;
                EXPECT_LE(at, clock[first ? 1 : 3].start) << name;
                continue;
            }

            // the rise counts from the release, the fall from past the first clock
            std::vector<double> delays = delays_of(line);
            ASSERT_EQ(delays.size(), 2u) << line;
            bool rising = contains(name, "_rise_");
            for (double delay : delays) {
                EXPECT_GE(delay, release) << line;
                if (rising) {
                    EXPECT_LT(delay, clock[0].start) << line;
                } else {
                    EXPECT_GE(delay, clock[1].end) << line;
                    EXPECT_LT(delay, clock[2].start) << line;
                }
            }

            // the clock's rise starts both output edges
            bool delay = contains(name, "_delay");
            EXPECT_TRUE(contains(line, rising || delay ? " rise=1 targ " : " fall=1 targ ")) << line;
            EXPECT_EQ(line.substr(line.size() - 7), rising ? " rise=1" : " fall=1") << line;
            if (delay) {
                EXPECT_TRUE(contains(line, "trig v(in" + std::to_string(k) + "_clk) val=0.9 td=")) << line;
            }
            ++counted;
        }
    }

    // 12 of net 0 and 8 of net 1
    EXPECT_EQ(counted, 20u);
}

TEST(BenchClockedDeck, MissingQMeasureFailsTheDeck)
{
    Deck deck = probe_deck(probe_plan("dfrtp_2"));

    std::string complete;
    for (const std::string& name : deck.expected)
        complete += name + " = 2.5e-10\n";
    EXPECT_EQ(parse_results(complete, deck).size(), deck.expected.size());

    for (const char* removed : {"c0_n0_rise_delay", "c0_n0_fall_delay", "c0_n0_fall_dslew", "c0_n1_rise_wire0",
                                "c0_n1_fall_far0", "c0_n1_settled_second"}) {
        std::string output;
        for (const std::string& name : deck.expected) {
            if (name != removed)
                output += name + " = 2.5e-10\n";
        }
        std::string message = error_of([&] { parse_results(output, deck); });
        EXPECT_TRUE(contains(message, "deck bench.probe")) << removed << ": " << message;
        EXPECT_TRUE(contains(message, removed)) << message;
    }
}

TEST(BenchClockedDeck, SettledHighAfterTheFirstClockAndLowAfterTheSecond)
{
    DeckPlan plan = probe_plan("dfrtp_2");

    EXPECT_EQ(error_of([&] { check_settled(plan, settled(plan, 1.8 - 0.0162, 0.0162), 1.8); }), "");
    for (const auto& [first, second] :
         std::vector<std::pair<double, double>>{{0.0, 1.8}, {1.8 - 0.0198, 0.0}, {1.8, 0.0198}}) {
        std::string message = error_of([&] { check_settled(plan, settled(plan, first, second), 1.8); });
        EXPECT_TRUE(contains(message, "deck bench.probe")) << first << " " << second << ": " << message;
    }
}

TEST(BenchClockedDeck, ConstraintsCarryAPropagatedClock)
{
    DeckPlan plan = probe_plan("dfrtp_2");
    std::string text = design_constraints(plan, 1e-9);
    EXPECT_EQ(lines_of(text), (std::vector<std::string>{
                                  "# Written by acbench nets",
                                  "create_clock -name bench_clock -period 10 [get_ports {d0_CLK d1_CLK}]",
                                  "set_propagated_clock [get_clocks bench_clock]",
                                  "set_input_transition 0.1 [get_ports d0_CLK]",
                                  "set_input_transition 0.01 [get_ports d0_D]",
                                  "set_input_transition 0.01 [get_ports d0_RESET_B]",
                                  "set_input_transition 0.4 [get_ports d1_CLK]",
                                  "set_input_transition 0.01 [get_ports d1_D]",
                                  "set_input_transition 0.01 [get_ports d1_RESET_B]",
                              }));

    // our reader takes each clock port's slew from its input transition
    timing::Constraints constraints = timing::read_constraints_text(text, "design.sdc");
    ASSERT_EQ(constraints.clocks.size(), 1u);
    EXPECT_TRUE(constraints.clocks[0].propagated);
    EXPECT_EQ(constraints.clocks[0].ports, (std::vector<std::string>{"d0_CLK", "d1_CLK"}));
    for (bool rising : {true, false}) {
        EXPECT_NEAR(constraints.input_transition("d0_CLK", rising).value_or(0.0), 0.1e-9, 1e-21);
        EXPECT_NEAR(constraints.input_transition("d1_CLK", rising).value_or(0.0), 0.4e-9, 1e-21);
        EXPECT_NEAR(constraints.input_transition("d1_RESET_B", rising).value_or(0.0), 0.01e-9, 1e-21);
    }

    EXPECT_EQ(sta_cases(plan), "0 d0 CLK Q {}\n0 d1 CLK Q {}\n");
}

TEST(BenchThreeStateDeck, EnableHeldLowInEveryNet)
{
    DeckPlan plan = probe_plan("ebufn_2");
    Deck deck = probe_deck(plan);
    ASSERT_EQ(plan.cases.size(), 1u);
    EXPECT_TRUE(case_lines(deck, 1).empty());

    std::vector<std::string> block = case_lines(deck, 0);
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        SCOPED_TRACE(k);
        std::string net = "v_in" + std::to_string(k) + "_";
        EXPECT_EQ(pwl_of(block, net + "te_b"), (std::vector<double>{0.0, 0.0, 1.0, 0.0}));
        std::vector<SourceEdge> input = source_edges(pwl_of(block, net + "a"));
        ASSERT_EQ(input.size(), 2u);
        EXPECT_TRUE(input[0].rising);
    }
    EXPECT_EQ(measure_of(deck, "c0_n0_rise_delay"),
              "meas tran c0_n0_rise_delay trig v(in0_a) val=0.9 rise=1 targ v(drv0) val=0.9 rise=1");

    // OpenSTA holds the enable by case analysis
    EXPECT_EQ(sta_cases(plan), "0 d0 A Z {TE_B 0}\n0 d1 A Z {TE_B 0}\n");
}

// CSV and figures

namespace {

BenchRow probe_row(double ngspice, double ours, std::optional<double> sta, bool claimed)
{
    BenchRow row;
    row.corner = "tt";
    row.set = "tuning";
    row.layer = "met1";
    row.length = 250.0;
    row.fanout = 8;
    row.input_slew = 0.25e-9;
    row.driver = "inv_6";
    row.instance = "d0";
    row.related_pin = "A";
    row.timing_sense = "negative_unate";
    row.side_state = "-";
    row.edge = "rise";
    row.figure = "wire_delay";
    row.load_pin = "r0_3/A";
    row.ngspice = ngspice;
    row.ours = ours;
    row.sta = sta;
    row.claimed = claimed;
    return row;
}

std::map<std::string, std::string> csv_row(const std::string& csv, std::size_t index)
{
    std::vector<std::string> lines = lines_of(csv);
    std::vector<std::string> names = fields_of(lines.at(0));
    std::vector<std::string> fields = fields_of(lines.at(index + 1));
    EXPECT_EQ(fields.size(), names.size()) << lines.at(index + 1);
    std::map<std::string, std::string> row;
    for (std::size_t i = 0; i < names.size() && i < fields.size(); ++i)
        row[names[i]] = fields[i];
    return row;
}

}  // namespace

TEST(BenchReport, CsvErrorsCarryTheirSigns)
{
    std::string csv = bench_csv({probe_row(100 * ps, 94 * ps, 103 * ps, true)}, Allowance{});
    std::map<std::string, std::string> row = csv_row(csv, 0);

    // 94 ps against 100 ps is -6 ps, -6% and 6 / 5 of the allowance, and
    // 103 ps is +3 ps, +3% and 3 / 5 of it
    EXPECT_EQ(row["ngspice_ps"], "100.0000");
    EXPECT_EQ(row["ours_ps"], "94.0000");
    EXPECT_EQ(row["ours_error_ps"], "-6.0000");
    EXPECT_EQ(row["ours_error_pct"], "-6.000");
    EXPECT_EQ(row["ours_ratio"], "1.2000");
    EXPECT_EQ(row["sta_ps"], "103.0000");
    EXPECT_EQ(row["sta_error_ps"], "3.0000");
    EXPECT_EQ(row["sta_error_pct"], "3.000");
    EXPECT_EQ(row["sta_ratio"], "0.6000");
    EXPECT_EQ(row["claimed"], "yes");
    EXPECT_EQ(row["load_pin"], "r0_3/A");
    EXPECT_EQ(row["length_um"], "250");
}

TEST(BenchReport, CsvSlewFollowsFanout)
{
    std::string csv = bench_csv({probe_row(100 * ps, 94 * ps, 103 * ps, true)}, Allowance{});
    std::vector<std::string> names = fields_of(lines_of(csv).at(0));

    auto fanout = std::find(names.begin(), names.end(), "fanout");
    ASSERT_NE(fanout, names.end());
    ASSERT_NE(fanout + 1, names.end());
    EXPECT_EQ(*(fanout + 1), "input_slew_ps");
    EXPECT_EQ(csv_row(csv, 0)["input_slew_ps"], "250.000");
}

TEST(BenchReport, CsvLeavesMissingOpenStaFiguresEmpty)
{
    std::string csv = bench_csv({probe_row(100 * ps, 106 * ps, std::nullopt, false)}, Allowance{});
    std::map<std::string, std::string> row = csv_row(csv, 0);

    EXPECT_EQ(row["ours_error_ps"], "6.0000");
    for (const char* column : {"sta_ps", "sta_error_ps", "sta_error_pct", "sta_ratio"}) {
        ASSERT_TRUE(row.count(column)) << column;
        EXPECT_EQ(row[column], "") << column;
    }
    EXPECT_EQ(row["claimed"], "no");
}

TEST(BenchReport, FiguresCountClaimedRowsOnly)
{
    Allowance allowance;
    BenchRow claimed = probe_row(100 * ps, 103 * ps, 101 * ps, true);
    claimed.figure = "driver_delay";
    BenchRow unclaimed = probe_row(100 * ps, 120 * ps, 140 * ps, false);
    unclaimed.figure = "driver_delay";

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        std::vector<BenchRow> rows = {claimed, unclaimed};
        if (reversed)
            std::swap(rows[0], rows[1]);
        std::string text = bench_figures_text(rows, allowance);

        EXPECT_EQ(text, "driver_delay_tuning_ratio = 0.6000\n"
                        "driver_delay_tuning_worst_pct = 3.000\n"
                        "driver_delay_tuning_worst_ps = 3.000\n"
                        "sta_driver_delay_tuning_ratio = 0.2000\n");
    }
}

TEST(BenchReport, FiguresTakeWorstPercentAndPicosecondsApart)
{
    // 3 ps of 20 ps is 15% (ratio 1.5) and 12 ps of 200 ps is 6% (ratio 1.2)
    BenchRow short_net = probe_row(20 * ps, 23 * ps, std::nullopt, true);
    BenchRow long_net = probe_row(200 * ps, 188 * ps, std::nullopt, true);

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed);
        std::vector<BenchRow> rows = {short_net, long_net};
        if (reversed)
            std::swap(rows[0], rows[1]);
        EXPECT_EQ(bench_figures_text(rows, Allowance{}), "wire_delay_tuning_ratio = 1.5000\n"
                                                         "wire_delay_tuning_worst_pct = 15.000\n"
                                                         "wire_delay_tuning_worst_ps = 12.000\n");
    }
}

TEST(BenchReport, SetWithoutClaimedRowsPrintsNothing)
{
    BenchRow claimed = probe_row(100 * ps, 103 * ps, std::nullopt, true);
    BenchRow unseen = probe_row(100 * ps, 120 * ps, 140 * ps, false);
    unseen.set = "unseen";

    std::string text = bench_figures_text({claimed, unseen}, Allowance{});
    EXPECT_FALSE(contains(text, "unseen")) << text;
    EXPECT_TRUE(contains(text, "wire_delay_tuning_ratio = 0.6000")) << text;

    EXPECT_EQ(bench_figures_text({unseen}, Allowance{}), "");
}

// Edge checks before a comparison

arrivalcalc::timing::EdgeResult checked_edge(double far_end_slew)
{
    arrivalcalc::timing::EdgeResult edge;
    edge.ceff.converged = true;
    arrivalcalc::timing::LoadResult load;
    load.pin.instance = "r0_0";
    load.pin.pin = "A";
    load.far_end_slew = far_end_slew;
    edge.loads.push_back(load);
    return edge;
}

TEST(BenchEdgeCheck, FarEndSlewOnTheReceiverIndex)
{
    std::vector<double> slews = {10 * ps, 1000 * ps, 10240 * ps};

    EXPECT_NO_THROW(check_edge(checked_edge(10 * ps), slews, "probe"));
    EXPECT_NO_THROW(check_edge(checked_edge(10240 * ps), slews, "probe"));
    EXPECT_THROW(check_edge(checked_edge(9.99 * ps), slews, "probe"), arrivalcalc::Error);
    EXPECT_THROW(check_edge(checked_edge(10240.01 * ps), slews, "probe"), arrivalcalc::Error);
    EXPECT_THROW(check_edge(checked_edge(100 * ps), {}, "probe"), arrivalcalc::Error);
}

TEST(BenchEdgeCheck, ExtrapolatedOrFailedDriverFails)
{
    std::vector<double> slews = {10 * ps, 10240 * ps};

    arrivalcalc::timing::EdgeResult outside = checked_edge(100 * ps);
    outside.ceff.outside = true;
    EXPECT_THROW(check_edge(outside, slews, "probe"), arrivalcalc::Error);

    arrivalcalc::timing::EdgeResult failed = checked_edge(100 * ps);
    failed.failed = true;
    failed.failure = "Ceff did not converge in 30 iterations";
    try {
        check_edge(failed, slews, "probe");
        ADD_FAILURE() << "a failed edge passed";
    } catch (const arrivalcalc::Error& error) {
        EXPECT_TRUE(contains(error.what(), "did not converge")) << error.what();
    }
}

// Claimed arcs need a settled characteristic that is not a fall-back

namespace {

dcalc::OutputCharacteristic characteristic_of(dcalc::CharacteristicKind kind, bool settled)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.kind = kind;
    characteristic.settled = settled;
    characteristic.slope_ratio = 1.316;
    characteristic.previous_ratio = 1.278;
    return characteristic;
}

}  // namespace

TEST(BenchClaimable, SettledSaturatingAndResistorPass)
{
    using dcalc::CharacteristicKind;
    EXPECT_EQ(error_of([] { check_claimable(characteristic_of(CharacteristicKind::saturating, true), "probe"); }),
              "");

    // a resistor's fit is claimable whether or not its ratios settled
    for (bool settled : {true, false}) {
        EXPECT_EQ(error_of([&] {
                      check_claimable(characteristic_of(CharacteristicKind::resistor, settled), "probe");
                  }),
                  "")
            << settled;
    }
}

TEST(BenchClaimable, FallbackFails)
{
    using dcalc::CharacteristicKind;
    for (CharacteristicKind kind : {CharacteristicKind::fallback_current_source, CharacteristicKind::fallback_few_loads,
                                    CharacteristicKind::fallback_slopes}) {
        for (bool settled : {true, false}) {
            std::string message =
                error_of([&] { check_claimable(characteristic_of(kind, settled), "deck d0: claimed arc"); });
            std::string name = dcalc::characteristic_name(kind);
            EXPECT_TRUE(contains(message, "deck d0: claimed arc falls back to the linear driver (" + name + ")"))
                << message;
            EXPECT_TRUE(contains(message, "pending list")) << message;
        }
    }
}

TEST(BenchClaimable, UnsettledSaturatingFails)
{
    std::string message = error_of([] {
        check_claimable(characteristic_of(dcalc::CharacteristicKind::saturating, false), "deck d0: claimed arc");
    });
    EXPECT_TRUE(contains(message, "deck d0: claimed arc: its output characteristic has not settled")) << message;
    EXPECT_TRUE(contains(message, "slope ratio 1.316 against 1.278")) << message;
}
