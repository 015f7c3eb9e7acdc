#include "timing/constraints.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace {

timing::Constraints read(const std::string& text, double time_unit = 1e-9)
{
    return timing::read_constraints_text(text, "t.sdc", time_unit);
}

std::string error_reading(const std::string& text)
{
    return error_of([&] { read(text); });
}

bool mentions(const std::string& message, const std::string& part)
{
    return message.find(part) != std::string::npos;
}

const std::string clock_line = "create_clock -name clk -period 2 [get_ports clk]\n";

}  // namespace

TEST(Constraints, LessonFile)
{
    timing::Constraints constraints =
        timing::read_constraints(source_path("tests/cases/lesson/lwire.sdc"));
    ASSERT_EQ(constraints.clocks.size(), 1u);

    const timing::Clock* clock = constraints.clock_of_port("clk");
    ASSERT_NE(clock, nullptr);
    EXPECT_EQ(clock, constraints.find_clock("clk"));
    EXPECT_EQ(clock->name, "clk");
    EXPECT_EQ(clock->line, 2);
    EXPECT_DOUBLE_EQ(clock->period, 2e-9);
    EXPECT_DOUBLE_EQ(clock->rise_edge, 0.0);
    EXPECT_DOUBLE_EQ(clock->fall_edge, 1e-9);
    ASSERT_TRUE(clock->rise_transition && clock->fall_transition);
    EXPECT_DOUBLE_EQ(*clock->rise_transition, 0.1e-9);
    EXPECT_DOUBLE_EQ(*clock->fall_transition, 0.1e-9);

    ASSERT_TRUE(constraints.input_transition("d", true));
    ASSERT_TRUE(constraints.input_transition("d", false));
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.1e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", false), 0.1e-9);
    EXPECT_FALSE(constraints.input_transition("q", true));
    EXPECT_FALSE(constraints.input_transition("q", false));
    EXPECT_EQ(constraints.clock_of_port("d"), nullptr);
}

TEST(Constraints, RiseAndFallSetSeparately)
{
    for (auto [rise, fall] : {std::pair{"0.1", "0.2"}, std::pair{"0.2", "0.1"}}) {
        for (bool rise_first : {true, false}) {
            std::string rise_lines = std::string("set_clock_transition -rise ") + rise + " clk\n" +
                                     "set_input_transition -rise " + rise + " d\n";
            std::string fall_lines = std::string("set_clock_transition -fall ") + fall + " clk\n" +
                                     "set_input_transition -fall " + fall + " d\n";
            std::string text = clock_line + (rise_first ? rise_lines + fall_lines : fall_lines + rise_lines);
            SCOPED_TRACE(text);

            timing::Constraints constraints = read(text);
            const timing::Clock* clock = constraints.find_clock("clk");
            ASSERT_TRUE(clock->rise_transition && clock->fall_transition);
            EXPECT_DOUBLE_EQ(*clock->rise_transition, std::stod(rise) * 1e-9);
            EXPECT_DOUBLE_EQ(*clock->fall_transition, std::stod(fall) * 1e-9);
            EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), std::stod(rise) * 1e-9);
            EXPECT_DOUBLE_EQ(*constraints.input_transition("d", false), std::stod(fall) * 1e-9);
        }
    }

    timing::Constraints rise_only = read(clock_line + "set_clock_transition -rise 0.1 clk\n"
                                                      "set_input_transition -rise 0.1 d\n");
    EXPECT_FALSE(rise_only.find_clock("clk")->fall_transition);
    EXPECT_FALSE(rise_only.input_transition("d", false));
}

TEST(Constraints, LaterInputTransitionOverrides)
{
    timing::Constraints constraints = read("set_input_transition 0.1 [get_ports {d e}]\n"
                                           "set_input_transition 0.3 [get_ports d]\n"
                                           "set_input_transition -fall 0.5 [get_ports e]\n");
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.3e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", false), 0.3e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("e", true), 0.1e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("e", false), 0.5e-9);

    timing::Constraints clock = read(clock_line + "set_clock_transition 0.1 clk\n"
                                                  "set_clock_transition -fall 0.4 [get_clocks {clk}]\n");
    EXPECT_DOUBLE_EQ(*clock.find_clock("clk")->rise_transition, 0.1e-9);
    EXPECT_DOUBLE_EQ(*clock.find_clock("clk")->fall_transition, 0.4e-9);
}

TEST(Constraints, AllInputsCoversEveryPort)
{
    timing::Constraints constraints = read("set_input_transition 0.2 [all_inputs]\n"
                                           "set_input_transition -rise 0.05 d\n");
    EXPECT_TRUE(constraints.input_transitions.front().all_inputs);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("anything", true), 0.2e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("a[7]", false), 0.2e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.05e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", false), 0.2e-9);

    timing::Constraints later = read("set_input_transition 0.05 d\n"
                                     "set_input_transition 0.2 [all_inputs]\n");
    EXPECT_DOUBLE_EQ(*later.input_transition("d", true), 0.2e-9);
}

TEST(Constraints, TimeUnitScales)
{
    timing::Constraints constraints = read(clock_line + "set_clock_transition 0.1 clk\n"
                                                        "set_input_transition 20 d\n",
                                           1e-12);
    EXPECT_DOUBLE_EQ(constraints.find_clock("clk")->period, 2e-12);
    EXPECT_DOUBLE_EQ(*constraints.find_clock("clk")->rise_transition, 0.1e-12);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 20e-12);

    EXPECT_TRUE(mentions(error_of([] { read(clock_line, 0.0); }), "t.sdc: time unit"));
}

TEST(Constraints, ListsWaveformAndContinuations)
{
    timing::Constraints constraints =
        timing::read_constraints(source_path("tests/cases/constraints/lists.sdc"));
    const timing::Clock* clock = constraints.find_clock("core");
    ASSERT_NE(clock, nullptr);
    EXPECT_EQ(clock->line, 2);
    EXPECT_EQ(clock->ports, (std::vector<std::string>{"clk_a", "clk_b"}));
    EXPECT_EQ(constraints.clock_of_port("clk_b"), clock);
    EXPECT_DOUBLE_EQ(clock->period, 10e-9);
    EXPECT_DOUBLE_EQ(clock->rise_edge, 0.0);
    EXPECT_DOUBLE_EQ(clock->fall_edge, 4e-9);
    EXPECT_FALSE(clock->rise_transition);
    EXPECT_DOUBLE_EQ(*clock->fall_transition, 0.3e-9);

    ASSERT_EQ(constraints.input_transitions.size(), 2u);
    EXPECT_EQ(constraints.input_transitions[0].ports, (std::vector<std::string>{"a[0]", "a[1]"}));
    EXPECT_EQ(constraints.input_transitions[1].line, 7);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("a[0]", true), 0.05e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("a[1]", true), 0.07e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("a[1]", false), 0.05e-9);
    EXPECT_FALSE(constraints.input_transition("a", true));
}

TEST(Constraints, ClockNameDefaultsToPort)
{
    timing::Constraints constraints = read("create_clock -period 5 {clk_main clk_spare}\n");
    ASSERT_NE(constraints.find_clock("clk_main"), nullptr);
    EXPECT_EQ(constraints.clock_of_port("clk_spare")->name, "clk_main");
    EXPECT_DOUBLE_EQ(constraints.find_clock("clk_main")->fall_edge, 2.5e-9);
}

TEST(Constraints, MaxIsAcceptedMinIsRefused)
{
    timing::Constraints constraints = read(clock_line + "set_clock_transition -max 0.2 clk\n"
                                                        "set_input_transition -max -rise 0.3 d\n");
    EXPECT_DOUBLE_EQ(*constraints.find_clock("clk")->rise_transition, 0.2e-9);
    EXPECT_DOUBLE_EQ(*constraints.find_clock("clk")->fall_transition, 0.2e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.3e-9);
    EXPECT_FALSE(constraints.input_transition("d", false));

    std::string clock_min = error_reading(clock_line + "set_clock_transition -min 0.1 clk\n");
    EXPECT_TRUE(mentions(clock_min, "t.sdc:2: -min is not supported")) << clock_min;
    std::string input_min = error_reading("\nset_input_transition -min -max 0.1 d\n");
    EXPECT_TRUE(mentions(input_min, "t.sdc:2: -min is not supported")) << input_min;
}

TEST(Constraints, UnknownCommandIsAnError)
{
    std::string load = error_reading(clock_line + "set_load 0.01 [get_ports q]\n");
    EXPECT_TRUE(mentions(load, "t.sdc:2: unsupported command set_load")) << load;
    std::string delay = error_reading("# inputs\n\nset_input_delay 0.5 -clock clk d\n");
    EXPECT_TRUE(mentions(delay, "t.sdc:3: unsupported command set_input_delay")) << delay;
    std::string variable = error_reading("set x 1\n");
    EXPECT_TRUE(mentions(variable, "t.sdc:1: unsupported command set")) << variable;

    std::string path = source_path("tests/cases/constraints/set_load.sdc");
    std::string from_file = error_of([&] { timing::read_constraints(path); });
    EXPECT_TRUE(mentions(from_file, path + ":2: unsupported command set_load")) << from_file;
}

TEST(Constraints, UnknownOptionIsAnError)
{
    std::string clock = error_reading("create_clock -period 2 -add [get_ports clk]\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:1: unknown option -add for create_clock")) << clock;
    std::string input = error_reading(clock_line + "set_input_transition -clock clk 0.1 d\n");
    EXPECT_TRUE(mentions(input, "t.sdc:2: unknown option -clock")) << input;
    std::string getter = error_reading("set_input_transition 0.1 [get_ports -quiet d]\n");
    EXPECT_TRUE(mentions(getter, "t.sdc:1: unknown option -quiet for get_ports")) << getter;
}

TEST(Constraints, GarbledNumberIsAnError)
{
    std::string unit = error_reading(clock_line + "set_input_transition 0.1ns d\n");
    EXPECT_TRUE(mentions(unit, "t.sdc:2: transition '0.1ns' is not a number")) << unit;
    std::string word = error_reading("create_clock -period abc clk\n");
    EXPECT_TRUE(mentions(word, "t.sdc:1: -period 'abc' is not a number")) << word;
    std::string infinite = error_reading(clock_line + "set_clock_transition inf clk\n");
    EXPECT_TRUE(mentions(infinite, "t.sdc:2: transition 'inf' is not a number")) << infinite;
}

TEST(Constraints, MissingValueIsAnError)
{
    std::string period = error_reading("create_clock [get_ports clk] -period\n");
    EXPECT_TRUE(mentions(period, "t.sdc:1: -period needs a value")) << period;
    std::string transition = error_reading("set_input_transition [get_ports d]\n");
    EXPECT_TRUE(mentions(transition, "t.sdc:1: set_input_transition needs ports after the transition"))
        << transition;
    std::string ports = error_reading("set_input_transition 0.1\n");
    EXPECT_TRUE(mentions(ports, "t.sdc:1:")) << ports;
}

TEST(Constraints, MissingPeriodIsAnError)
{
    std::string message = error_reading("\ncreate_clock -name clk [get_ports clk]\n");
    EXPECT_TRUE(mentions(message, "t.sdc:2: create_clock needs -period")) << message;
}

TEST(Constraints, ZeroPeriodIsAnError)
{
    std::string zero = error_reading("create_clock -period 0 [get_ports clk]\n");
    EXPECT_TRUE(mentions(zero, "t.sdc:1: clock period must be positive")) << zero;
    std::string negative = error_reading("create_clock -period -2 [get_ports clk]\n");
    EXPECT_TRUE(mentions(negative, "t.sdc:1: clock period must be positive")) << negative;
}

TEST(Constraints, NegativeTransitionIsAnError)
{
    std::string clock = error_reading(clock_line + "set_clock_transition -0.1 clk\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:2: transition must not be negative")) << clock;
    std::string input = error_reading("set_input_transition -rise -0.1 d\n");
    EXPECT_TRUE(mentions(input, "t.sdc:1: transition must not be negative")) << input;
}

TEST(Constraints, UnknownClockIsAnError)
{
    std::string message = error_reading(clock_line + "set_clock_transition 0.1 [get_clocks clk_fast]\n");
    EXPECT_TRUE(mentions(message, "t.sdc:2: clock clk_fast is not created")) << message;

    std::string too_early = error_reading("set_clock_transition 0.1 clk\n" + clock_line);
    EXPECT_TRUE(mentions(too_early, "t.sdc:1: clock clk is not created")) << too_early;
}

TEST(Constraints, UnbalancedBracketIsAnError)
{
    std::string open = error_reading(clock_line + "set_input_transition 0.1 [get_ports d\n");
    EXPECT_TRUE(mentions(open, "t.sdc:2: '[' is never closed")) << open;
    std::string close = error_reading("set_input_transition 0.1 get_ports d]\n");
    EXPECT_TRUE(mentions(close, "t.sdc:1: ']' has no matching '['")) << close;
    std::string brace = error_reading("set_input_transition 0.1 [get_ports {d e]\n");
    EXPECT_TRUE(mentions(brace, "t.sdc:1: '{' is never closed")) << brace;
    std::string bus = error_reading("set_input_transition 0.1 [get_ports a[3]]\n");
    EXPECT_TRUE(mentions(bus, "t.sdc:1: unbraced '['")) << bus;

    // the error is on the continuation line that holds the bracket
    std::string continued = error_reading("set_input_transition 0.1 \\\n  [get_ports d\n");
    EXPECT_TRUE(mentions(continued, "t.sdc:2: '[' is never closed")) << continued;
}

TEST(Constraints, ExtraWordIsAnError)
{
    std::string clock = error_reading("create_clock -period 2 clk extra\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:1: extra word 'extra'")) << clock;
    std::string getter = error_reading("set_input_transition 0.1 [get_ports d e]\n");
    EXPECT_TRUE(mentions(getter, "t.sdc:1: extra word 'e' in get_ports")) << getter;
    std::string glued = error_reading("set_input_transition 0.1 [get_ports d]x\n");
    EXPECT_TRUE(mentions(glued, "t.sdc:1: extra characters after ']'")) << glued;
}

TEST(Constraints, ContinuedCommentIsAnError)
{
    std::string message = error_reading("# clocks \\\n" + clock_line);
    EXPECT_TRUE(mentions(message, "t.sdc:1: comment ends in a continuation backslash")) << message;
}

TEST(Constraints, MissingFileIsAnError)
{
    std::string path = source_path("tests/cases/constraints/absent.sdc");
    std::string message = error_of([&] { timing::read_constraints(path); });
    EXPECT_TRUE(mentions(message, path + ": cannot open file")) << message;
}
