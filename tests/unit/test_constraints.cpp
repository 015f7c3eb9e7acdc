#include "timing/constraints.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <utility>
#include <vector>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace fs = std::filesystem;

namespace {

// SDC files for one test, removed after it
class SdcFolder {
public:
    explicit SdcFolder(const std::string& name)
        : path_(fs::temp_directory_path() / ("constraints-" + name + "-" + std::to_string(getpid())))
    {
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~SdcFolder() { fs::remove_all(path_); }

    std::string write(const std::string& name, const std::string& text) const
    {
        std::string path = (path_ / name).string();
        std::ofstream(path) << text;
        return path;
    }

private:
    fs::path path_;
};

timing::Constraints read(const std::string& text, double time_unit = 1e-9, double capacitance_unit = 1e-12)
{
    return timing::read_constraints_text(text, "t.sdc", time_unit, capacitance_unit);
}

std::string error_reading(const std::string& text, double time_unit = 1e-9)
{
    return error_of([&] { read(text, time_unit); });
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
    EXPECT_TRUE(mentions(error_of([] { read(clock_line, 1e-9, -1e-12); }), "t.sdc: capacitance unit"));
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
    std::string multicycle = error_reading(clock_line + "set_multicycle_path 2 -from [get_ports a]\n");
    EXPECT_TRUE(mentions(multicycle, "t.sdc:2: unsupported command set_multicycle_path")) << multicycle;
    std::string derate = error_reading("# derates\n\nset_timing_derate -late 1.05\n");
    EXPECT_TRUE(mentions(derate, "t.sdc:3: unsupported command set_timing_derate")) << derate;
    std::string variable = error_reading("set x 1\n");
    EXPECT_TRUE(mentions(variable, "t.sdc:1: unsupported command set")) << variable;

    SdcFolder folder("unknown");
    std::string path = folder.write("case.sdc", "# a command we do not read\n" + clock_line +
                                                    "set_case_analysis 0 [get_ports rst]\n");
    std::string from_file = error_of([&] { timing::read_constraints(path); });
    EXPECT_TRUE(mentions(from_file, path + ":3: unsupported command set_case_analysis")) << from_file;
}

TEST(Constraints, UnknownOptionIsAnError)
{
    std::string clock = error_reading("create_clock -period 2 -source clk_in [get_ports clk]\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:1: unknown option -source for create_clock")) << clock;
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

namespace {

const std::string driving_line =
    "set_driving_cell -lib_cell buf_2 -input_transition_rise 0.05 -input_transition_fall 0.07 ";

std::vector<std::string> commands_of(const timing::Constraints& constraints)
{
    std::vector<std::string> result;
    for (const timing::UnusedCommand& entry : constraints.unused)
        result.push_back(entry.command + ":" + std::to_string(entry.line));
    return result;
}

}  // namespace

TEST(Constraints, FlowFileThenOurs)
{
    std::string flow = source_path("tests/fixtures/gcd/6_final.sdc");
    std::string ours = source_path("tests/cases/gcd/transitions.sdc");
    timing::Constraints constraints = timing::read_constraints(std::vector<std::string>{flow, ours});
    EXPECT_EQ(constraints.file, flow + ", " + ours);

    // clock from the flow, transition from ours
    ASSERT_EQ(constraints.clocks.size(), 1u);
    const timing::Clock& clock = constraints.clocks.front();
    EXPECT_EQ(clock.name, "core_clock");
    EXPECT_EQ(clock.file, flow);
    EXPECT_EQ(clock.line, 8);
    EXPECT_DOUBLE_EQ(clock.period, 1.1e-9);
    EXPECT_TRUE(clock.propagated);
    EXPECT_FALSE(clock.generated);
    EXPECT_EQ(constraints.clock_of_port("clk"), &clock);
    ASSERT_TRUE(clock.rise_transition && clock.fall_transition);
    EXPECT_DOUBLE_EQ(*clock.rise_transition, 0.1e-9);
    EXPECT_DOUBLE_EQ(*clock.fall_transition, 0.1e-9);

    for (const char* port : {"req_msg[31]", "clk"}) {
        for (bool rising : {true, false}) {
            ASSERT_TRUE(constraints.input_transition(port, rising)) << port;
            EXPECT_DOUBLE_EQ(*constraints.input_transition(port, rising), 0.1e-9) << port;
        }
    }
    ASSERT_EQ(constraints.input_transitions.size(), 1u);
    EXPECT_EQ(constraints.input_transitions.front().file, ours);
    EXPECT_EQ(constraints.input_transitions.front().line, 2);

    // 1 current_design, 35 set_input_delay and 18 set_output_delay
    ASSERT_EQ(constraints.unused.size(), 54u);
    std::map<std::string, int> counts;
    for (const timing::UnusedCommand& entry : constraints.unused) {
        ++counts[entry.command];
        EXPECT_EQ(entry.file, flow);
    }
    EXPECT_EQ(counts, (std::map<std::string, int>{{"current_design", 1}, {"set_input_delay", 35},
                                                   {"set_output_delay", 18}}));
    EXPECT_EQ(constraints.unused.front().command, "current_design");
    EXPECT_EQ(constraints.unused.front().line, 4);
    EXPECT_EQ(constraints.unused[1].line, 10);
    EXPECT_EQ(constraints.unused[1].ports, std::vector<std::string>{"req_msg[0]"});
    EXPECT_EQ(constraints.unused.back().command, "set_output_delay");
    EXPECT_EQ(constraints.unused.back().line, 62);
    EXPECT_EQ(constraints.unused.back().ports, std::vector<std::string>{"resp_val"});

    std::vector<timing::PortName> names = constraints.port_names();
    ASSERT_EQ(names.size(), 54u);
    EXPECT_EQ(names.front().name, "clk");
    EXPECT_EQ(names.front().command, "create_clock");
    EXPECT_EQ(names.back().name, "resp_val");
    EXPECT_EQ(names.back().file, flow);
    EXPECT_EQ(names.back().line, 62);

    EXPECT_TRUE(constraints.driving_cells.empty());
    EXPECT_TRUE(constraints.loads.empty());
}

TEST(Constraints, SeveralFilesReadInOrder)
{
    std::string core = source_path("tests/cases/constraints/core.sdc");
    std::string slews = source_path("tests/cases/constraints/core_slews.sdc");
    std::string light = source_path("tests/cases/constraints/set_load.sdc");

    timing::Constraints constraints = timing::read_constraints(std::vector<std::string>{core, slews});
    const timing::Clock* clock = constraints.find_clock("core");
    ASSERT_NE(clock, nullptr);
    EXPECT_EQ(clock->file, core);
    EXPECT_DOUBLE_EQ(*clock->rise_transition, 0.1e-9);
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.1e-9);
    EXPECT_DOUBLE_EQ(*constraints.port_load("q"), 0.01e-12);
    EXPECT_EQ(constraints.loads.back().file, slews);
    EXPECT_EQ(constraints.loads.back().line, 3);

    // the later file wins the other way round too
    timing::Constraints heavier = timing::read_constraints(std::vector<std::string>{light, core});
    EXPECT_DOUBLE_EQ(*heavier.port_load("q"), 0.02e-12);
    EXPECT_DOUBLE_EQ(*heavier.input_transition("d", false), 0.3e-9);

    std::string early = error_of([&] { timing::read_constraints(std::vector<std::string>{slews, core}); });
    EXPECT_TRUE(mentions(early, slews + ":1: clock core is not created")) << early;

    // the second file creates core again, on clk
    std::string again = source_path("tests/cases/constraints/redefined.sdc");
    timing::Constraints redefined = timing::read_constraints(std::vector<std::string>{core, again});
    ASSERT_EQ(redefined.clocks.size(), 1u);
    EXPECT_EQ(redefined.clocks.front().ports, std::vector<std::string>{"clk"});
    EXPECT_EQ(redefined.clocks.front().file, again);
    EXPECT_EQ(commands_of(redefined), (std::vector<std::string>{"create_clock:1", "set_clock_uncertainty:3"}));
    EXPECT_EQ(redefined.unused.front().file, core);
    EXPECT_EQ(redefined.unused.front().ports, std::vector<std::string>{"clk_core"});

    std::string absent = source_path("tests/cases/constraints/absent.sdc");
    std::string missing = error_of([&] { timing::read_constraints(std::vector<std::string>{core, absent}); });
    EXPECT_TRUE(mentions(missing, absent + ": cannot open file")) << missing;
    std::string none = error_of([] { timing::read_constraints(std::vector<std::string>{}); });
    EXPECT_TRUE(mentions(none, "no SDC file")) << none;
}

TEST(Constraints, GeneratedClock)
{
    timing::Constraints constraints = read(
        clock_line +
        "create_generated_clock -name div -source [get_pins {div_reg/CLK}] -divide_by 2 \\\n"
        "    -master_clock [get_clocks {clk}] [get_pins {div_reg/Q}]\n"
        "create_generated_clock -name fast -source [get_ports clk] -multiply_by 1 [get_ports {clk_out}]\n"
        "create_generated_clock -name shifted -source [get_ports clk] -edges {1 3 5} -invert [get_pins {a/Y b[2]/Y}]\n"
        "create_generated_clock -name again -source [get_ports clk] -divide_by 4 -add [get_pins {div_reg/Q}]\n"
        "set_clock_transition 0.2 [all_clocks]\n"
        "set_clock_transition -rise 0.3 [get_clocks {div}]\n"
        "set_propagated_clock [get_clocks {div fast}]\n");
    ASSERT_EQ(constraints.clocks.size(), 5u);

    const timing::Clock* div = constraints.find_clock("div");
    ASSERT_NE(div, nullptr);
    EXPECT_TRUE(div->generated);
    EXPECT_EQ(div->line, 2);
    EXPECT_EQ(div->source, "div_reg/CLK");
    EXPECT_FALSE(div->source_is_port);
    EXPECT_EQ(div->pins, std::vector<std::string>{"div_reg/Q"});
    EXPECT_TRUE(div->ports.empty());
    EXPECT_DOUBLE_EQ(*div->rise_transition, 0.3e-9);
    EXPECT_DOUBLE_EQ(*div->fall_transition, 0.2e-9);
    EXPECT_TRUE(div->propagated);

    const timing::Clock* fast = constraints.find_clock("fast");
    EXPECT_EQ(fast->source, "clk");
    EXPECT_TRUE(fast->source_is_port);
    EXPECT_EQ(constraints.clock_of_port("clk_out"), fast);
    EXPECT_TRUE(fast->propagated);

    const timing::Clock* shifted = constraints.find_clock("shifted");
    EXPECT_EQ(shifted->pins, (std::vector<std::string>{"a/Y", "b[2]/Y"}));
    EXPECT_DOUBLE_EQ(*shifted->rise_transition, 0.2e-9);
    EXPECT_FALSE(shifted->propagated);
    EXPECT_FALSE(constraints.find_clock("clk")->propagated);
    EXPECT_DOUBLE_EQ(*constraints.find_clock("clk")->fall_transition, 0.2e-9);

    std::vector<timing::PortName> names = constraints.port_names();
    auto named = [&](const std::string& name, int line) {
        return std::any_of(names.begin(), names.end(), [&](const timing::PortName& entry) {
            return entry.name == name && entry.line == line && entry.command == "create_generated_clock";
        });
    };
    EXPECT_TRUE(named("clk_out", 4));
    EXPECT_TRUE(named("clk", 4));
    EXPECT_FALSE(named("div_reg/CLK", 2));
}

TEST(Constraints, GeneratedClockErrors)
{
    const std::string head = clock_line + "create_generated_clock -name div -source [get_pins {r/CLK}] ";

    std::string zero = error_reading(head + "-divide_by 0 [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(zero, "t.sdc:2: -divide_by takes a positive whole number, found 0")) << zero;
    std::string half = error_reading(head + "-multiply_by 1.5 [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(half, "t.sdc:2: -multiply_by takes a positive whole number")) << half;
    std::string two = error_reading(head + "-divide_by 2 -edges {1 3 5} [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(two, "t.sdc:2: create_generated_clock needs exactly one of")) << two;
    std::string edges = error_reading(head + "-edges {1 3} [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(edges, "t.sdc:2: -edges takes an odd count")) << edges;
    std::string falling = error_reading(head + "-edges {3 2 5} [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(falling, "t.sdc:2: -edges must be whole edge numbers rising")) << falling;

    std::string source = error_reading(clock_line + "create_generated_clock -name div -divide_by 2 [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(source, "t.sdc:2: create_generated_clock needs -source")) << source;
    std::string bare = error_reading(head + "-divide_by 2 r/Q\n");
    EXPECT_TRUE(mentions(bare, "t.sdc:2: expected [get_pins ...] or [get_ports ...], found 'r/Q'")) << bare;
    std::string pin = error_reading(head + "-divide_by 2 [get_pins {Q}]\n");
    EXPECT_TRUE(mentions(pin, "t.sdc:2: expected a pin as inst/pin, found Q")) << pin;
    std::string master = error_reading(head + "-divide_by 2 -master_clock [get_clocks {slow}] [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(master, "t.sdc:2: clock slow is not created")) << master;
    std::string duty = error_reading(head + "-multiply_by 2 -duty_cycle 50 [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(duty, "t.sdc:2: unknown option -duty_cycle for create_generated_clock")) << duty;

    // a second clock on a pin needs -add
    std::string shared = error_reading(head + "-divide_by 2 [get_pins {r/Q}]\n"
                                              "create_generated_clock -name other -source [get_ports clk] "
                                              "-divide_by 4 [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(shared, "t.sdc:3: pin r/Q already carries clock div from line 2")) << shared;
}

TEST(Constraints, PropagatedClock)
{
    timing::Constraints all = read(clock_line + "create_clock -name other -period 4 [get_ports clk2]\n"
                                                "set_propagated_clock [all_clocks]\n");
    EXPECT_TRUE(all.find_clock("clk")->propagated);
    EXPECT_TRUE(all.find_clock("other")->propagated);

    timing::Constraints one = read(clock_line + "create_clock -name other -period 4 [get_ports clk2]\n"
                                                "set_propagated_clock clk\n");
    EXPECT_TRUE(one.find_clock("clk")->propagated);
    EXPECT_FALSE(one.find_clock("other")->propagated);

    std::string port = error_reading(clock_line + "set_propagated_clock [get_ports clk]\n");
    EXPECT_TRUE(mentions(port, "t.sdc:2: set_propagated_clock on a port or pin is not supported; give the clock"))
        << port;
    std::string pin = error_reading(clock_line + "set_propagated_clock [get_pins {r/CLK}]\n");
    EXPECT_TRUE(mentions(pin, "t.sdc:2: set_propagated_clock on a port or pin is not supported")) << pin;
    std::string unknown = error_reading(clock_line + "set_propagated_clock [get_clocks {fast}]\n");
    EXPECT_TRUE(mentions(unknown, "t.sdc:2: clock fast is not created")) << unknown;
    std::string empty = error_reading("set_propagated_clock [all_clocks]\n");
    EXPECT_TRUE(mentions(empty, "t.sdc:1: [all_clocks] finds no clock")) << empty;
    std::string option = error_reading(clock_line + "set_propagated_clock -quiet clk\n");
    EXPECT_TRUE(mentions(option, "t.sdc:2: unknown option -quiet for set_propagated_clock")) << option;
}

TEST(Constraints, ClockTransitionOnAllClocksAndOneClock)
{
    const std::string clocks = clock_line + "create_clock -name other -period 4 [get_ports clk2]\n";
    const std::string all = "set_clock_transition 0.2 [all_clocks]\n";
    const std::string one = "set_clock_transition 0.4 [get_clocks {other}]\n";

    timing::Constraints one_last = read(clocks + all + one);
    EXPECT_DOUBLE_EQ(*one_last.find_clock("other")->rise_transition, 0.4e-9);
    EXPECT_DOUBLE_EQ(*one_last.find_clock("clk")->rise_transition, 0.2e-9);

    timing::Constraints all_last = read(clocks + one + all);
    EXPECT_DOUBLE_EQ(*all_last.find_clock("other")->rise_transition, 0.2e-9);
}

TEST(Constraints, DrivingCell)
{
    timing::Constraints constraints =
        read(clock_line + "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -from_pin {A} \\\n"
                          "    -input_transition_rise 0.05 -input_transition_fall 0.07 -max [get_ports {d}]\n");
    const timing::DrivingCell* cell = constraints.driving_cell("d");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->cell, "sky130_fd_sc_hd__buf_4");
    EXPECT_EQ(cell->pin, "X");
    EXPECT_EQ(cell->from_pin, "A");
    EXPECT_DOUBLE_EQ(cell->rise_transition, 0.05e-9);
    EXPECT_DOUBLE_EQ(cell->fall_transition, 0.07e-9);
    EXPECT_EQ(cell->file, "t.sdc");
    EXPECT_EQ(cell->line, 2);
    EXPECT_EQ(constraints.driving_cell("e"), nullptr);
    EXPECT_FALSE(constraints.input_transition("d", true));

    timing::Constraints zero =
        read("set_driving_cell -lib_cell buf -input_transition_rise 0 -input_transition_fall 0 d\n");
    EXPECT_DOUBLE_EQ(zero.driving_cell("d")->rise_transition, 0.0);
    EXPECT_TRUE(zero.driving_cell("d")->pin.empty());
}

TEST(Constraints, LaterDrivingCellWins)
{
    for (auto [first, second] : {std::pair{"buf_2", "buf_8"}, std::pair{"buf_8", "buf_2"}}) {
        std::string text = std::string("set_driving_cell -lib_cell ") + first +
                           " -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports d]\n" +
                           "set_driving_cell -lib_cell " + second +
                           " -input_transition_rise 0.2 -input_transition_fall 0.2 [get_ports d]\n";
        SCOPED_TRACE(text);
        timing::Constraints constraints = read(text);
        EXPECT_EQ(constraints.driving_cell("d")->cell, second);
        EXPECT_DOUBLE_EQ(constraints.driving_cell("d")->rise_transition, 0.2e-9);
    }

    timing::Constraints all_last = read(driving_line + "[get_ports d]\n" +
                                        "set_driving_cell -lib_cell buf_8 -input_transition_rise 0.2 "
                                        "-input_transition_fall 0.2 [all_inputs]\n");
    EXPECT_EQ(all_last.driving_cell("d")->cell, "buf_8");
    timing::Constraints all_first = read("set_driving_cell -lib_cell buf_8 -input_transition_rise 0.2 "
                                         "-input_transition_fall 0.2 [all_inputs]\n" +
                                         driving_line + "[get_ports d]\n");
    EXPECT_EQ(all_first.driving_cell("d")->cell, "buf_2");
    EXPECT_EQ(all_first.driving_cell("e")->cell, "buf_8");
}

TEST(Constraints, DrivingCellErrors)
{
    std::string neither = error_reading(clock_line + "set_driving_cell -lib_cell buf -pin X [get_ports d]\n");
    EXPECT_TRUE(mentions(neither, "t.sdc:2: set_driving_cell needs -input_transition_rise and "
                                  "-input_transition_fall; we take no default slew")) << neither;
    std::string rise_only = error_reading("set_driving_cell -lib_cell buf -input_transition_rise 0.1 d\n");
    EXPECT_TRUE(mentions(rise_only, "t.sdc:1: set_driving_cell needs -input_transition_rise and")) << rise_only;
    std::string negative = error_reading(driving_line.substr(0, driving_line.find("0.07")) + "-1e-9 d\n");
    EXPECT_TRUE(mentions(negative, "t.sdc:1: transition must not be negative")) << negative;
    std::string min = error_reading(driving_line + "-min d\n");
    EXPECT_TRUE(mentions(min, "t.sdc:1: -min is not supported")) << min;
    std::string library = error_reading(driving_line + "-library sky130 d\n");
    EXPECT_TRUE(mentions(library, "t.sdc:1: unknown option -library for set_driving_cell")) << library;
    std::string cell = error_reading("set_driving_cell -input_transition_rise 0 -input_transition_fall 0 d\n");
    EXPECT_TRUE(mentions(cell, "t.sdc:1: set_driving_cell needs -lib_cell")) << cell;
    std::string outputs = error_reading(driving_line + "[all_outputs]\n");
    EXPECT_TRUE(mentions(outputs, "t.sdc:1: expected [get_ports ...] or [all_inputs]")) << outputs;
}

TEST(Constraints, AllInputsNoClocksSkipsClockPorts)
{
    timing::Constraints constraints =
        read(clock_line + "set_input_transition 0.2 [all_inputs -no_clocks]\n" + driving_line +
             "[all_inputs -no_clocks]\n"
             "create_clock -name late -period 4 [get_ports clk_late]\n");
    EXPECT_DOUBLE_EQ(*constraints.input_transition("d", true), 0.2e-9);
    EXPECT_FALSE(constraints.input_transition("clk", true));
    EXPECT_FALSE(constraints.input_transition("clk", false));
    EXPECT_NE(constraints.driving_cell("d"), nullptr);
    EXPECT_EQ(constraints.driving_cell("clk"), nullptr);

    // as in OpenSTA, the list is taken when the command is read
    EXPECT_DOUBLE_EQ(*constraints.input_transition("clk_late", true), 0.2e-9);
    EXPECT_NE(constraints.driving_cell("clk_late"), nullptr);

    timing::Constraints plain = read(clock_line + "set_input_transition 0.2 [all_inputs]\n");
    EXPECT_DOUBLE_EQ(*plain.input_transition("clk", true), 0.2e-9);

    std::string option = error_reading("set_input_transition 0.2 [all_inputs -no_clock]\n");
    EXPECT_TRUE(mentions(option, "t.sdc:1: all_inputs takes only -no_clocks")) << option;
}

TEST(Constraints, PortLoad)
{
    timing::Constraints constraints = read("set_load 0.002 [all_outputs]\n"
                                           "set_load -pin_load 0.0100 [get_ports {resp_val}]\n"
                                           "set_load -max 0 {q r}\n");
    EXPECT_DOUBLE_EQ(*constraints.port_load("resp_val"), 0.01e-12);
    EXPECT_DOUBLE_EQ(*constraints.port_load("q"), 0.0);
    EXPECT_DOUBLE_EQ(*constraints.port_load("r"), 0.0);
    EXPECT_DOUBLE_EQ(*constraints.port_load("other"), 0.002e-12);
    EXPECT_TRUE(constraints.loads.front().all_outputs);
    EXPECT_EQ(constraints.loads[1].line, 2);
    EXPECT_FALSE(read(clock_line).port_load("q"));

    timing::Constraints femto = read("set_load 3 q\n", 1e-9, 1e-15);
    EXPECT_DOUBLE_EQ(*femto.port_load("q"), 3e-15);
}

TEST(Constraints, LaterLoadWins)
{
    for (auto [first, second] : {std::pair{"0.01", "0.02"}, std::pair{"0.02", "0.01"}}) {
        std::string text = std::string("set_load ") + first + " [get_ports q]\nset_load " + second + " q\n";
        SCOPED_TRACE(text);
        EXPECT_DOUBLE_EQ(*read(text).port_load("q"), std::stod(second) * 1e-12);
    }
}

TEST(Constraints, LoadErrors)
{
    std::string negative = error_reading(clock_line + "set_load -1e-9 [get_ports q]\n");
    EXPECT_TRUE(mentions(negative, "t.sdc:2: load must not be negative, found -1e-9")) << negative;
    std::string garbled = error_reading(clock_line + "set_load abc [get_ports x]\n");
    EXPECT_TRUE(mentions(garbled, "t.sdc:2: load 'abc' is not a number")) << garbled;
    std::string net = error_reading(clock_line + "set_load 0.01 [get_nets x]\n");
    EXPECT_TRUE(mentions(net, "t.sdc:2: set_load on a net is not supported")) << net;
    std::string wire = error_reading("set_load -wire_load 0.01 [get_ports q]\n");
    EXPECT_TRUE(mentions(wire, "t.sdc:1: set_load -wire_load is not supported")) << wire;
    std::string subtract = error_reading("set_load -subtract_pin_load 0.01 [get_ports q]\n");
    EXPECT_TRUE(mentions(subtract, "t.sdc:1: set_load -subtract_pin_load is not supported")) << subtract;
    std::string min = error_reading("set_load -min 0.01 [get_ports q]\n");
    EXPECT_TRUE(mentions(min, "t.sdc:1: -min is not supported")) << min;
    std::string inputs = error_reading("set_load 0.01 [all_inputs]\n");
    EXPECT_TRUE(mentions(inputs, "t.sdc:1: expected [get_ports ...] or [all_outputs]")) << inputs;
    std::string ports = error_reading("set_load 0.01\n");
    EXPECT_TRUE(mentions(ports, "t.sdc:1: set_load needs ports after the load")) << ports;
}

TEST(Constraints, UnusedCommandsAreChecked)
{
    timing::Constraints constraints = read(
        "current_design gcd\n"
        "set_units -time ns -capacitance pF -resistance kOhm -voltage V -current mA -power nW -distance um\n" +
        clock_line +
        "set_input_delay 0.2 -clock [get_clocks {clk}] -clock_fall -add_delay -rise -max {a b}\n"
        "set_input_delay -min -fall 0.1 -clock clk [all_inputs -no_clocks]\n"
        "set_output_delay -0.1 -clock [get_clocks {clk}] [get_ports {y[0]}]\n"
        "set_false_path -setup -from [get_ports {a}] \\\n"
        "    -through [get_pins {u1/A}] -through [get_nets n1] \\\n"
        "    -to [list [get_ports {y[0]}]\\\n"
        "           [get_clocks {clk}]]\n"
        "set_max_delay -ignore_clock_latency -rise_from [get_clocks clk] -fall_to [get_cells {u2}] 0.8\n"
        "set_min_delay -from [all_inputs] -to [all_outputs] -0.2\n");
    EXPECT_EQ(commands_of(constraints),
              (std::vector<std::string>{"current_design:1", "set_units:2", "set_input_delay:4", "set_input_delay:5",
                                        "set_output_delay:6", "set_false_path:7", "set_max_delay:11",
                                        "set_min_delay:12"}));
    EXPECT_EQ(constraints.unused[2].ports, (std::vector<std::string>{"a", "b"}));
    EXPECT_TRUE(constraints.unused[3].ports.empty());
    EXPECT_EQ(constraints.unused[5].ports, (std::vector<std::string>{"a", "y[0]"}));
    EXPECT_EQ(constraints.unused[5].file, "t.sdc");

    std::vector<timing::PortName> names = constraints.port_names();
    EXPECT_TRUE(std::any_of(names.begin(), names.end(), [](const timing::PortName& entry) {
        return entry.name == "y[0]" && entry.command == "set_false_path" && entry.line == 7;
    }));
}

TEST(Constraints, UnusedCommandErrors)
{
    std::string garbled = error_reading(clock_line + "set_input_delay 0.2x -clock clk d\n");
    EXPECT_TRUE(mentions(garbled, "t.sdc:2: delay '0.2x' is not a number")) << garbled;
    std::string option = error_reading(clock_line + "set_output_delay 0.2 -network_latency_included -clock clk q\n");
    EXPECT_TRUE(mentions(option, "t.sdc:2: unknown option -network_latency_included for set_output_delay"))
        << option;
    std::string clock = error_reading(clock_line + "set_input_delay 0.2 -clock [get_clocks {fast}] d\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:2: clock fast is not created")) << clock;
    std::string fall = error_reading("set_input_delay 0.2 -clock_fall d\n");
    EXPECT_TRUE(mentions(fall, "t.sdc:1: -clock_fall needs -clock")) << fall;
    std::string outputs = error_reading("set_input_delay 0.2 [all_outputs]\n");
    EXPECT_TRUE(mentions(outputs, "t.sdc:1: expected [get_ports ...] or [all_inputs]")) << outputs;

    std::string points = error_reading("set_false_path -setup\n");
    EXPECT_TRUE(mentions(points, "t.sdc:1: set_false_path needs -from, -to or -through")) << points;
    std::string bare = error_reading("set_false_path -from a\n");
    EXPECT_TRUE(mentions(bare, "t.sdc:1: expected [get_ports ...], [get_pins ...]")) << bare;
    std::string value = error_reading("set_max_delay -from [get_ports a]\n");
    EXPECT_TRUE(mentions(value, "t.sdc:1: set_max_delay needs a delay")) << value;
    std::string word = error_reading("set_min_delay -to [get_ports a] abc\n");
    EXPECT_TRUE(mentions(word, "t.sdc:1: delay 'abc' is not a number")) << word;
    std::string max = error_reading("set_false_path -max -to [get_ports a]\n");
    EXPECT_TRUE(mentions(max, "t.sdc:1: unknown option -max for set_false_path")) << max;
    std::string net = error_reading("set_false_path -from [get_nets n1]\n");
    EXPECT_TRUE(mentions(net, "t.sdc:1: expected")) << net;

    std::string design = error_reading("\ncurrent_design gcd top\n");
    EXPECT_TRUE(mentions(design, "t.sdc:2: extra word 'top'")) << design;
    std::string unit = error_reading("set_units -time nanoseconds\n");
    EXPECT_TRUE(mentions(unit, "t.sdc:1: set_units -time 'nanoseconds' is not a unit such as ns")) << unit;
}

TEST(Constraints, UnitsMustMatchTheLibrary)
{
    EXPECT_EQ(read("set_units -time ns -capacitance pF\n").unused.size(), 1u);
    EXPECT_EQ(read("set_units -time 1.0ns -capacitance 1pf\n").unused.size(), 1u);
    EXPECT_EQ(read("set_units -time ps -capacitance fF\n", 1e-12, 1e-15).unused.size(), 1u);
    EXPECT_EQ(read("set_units -time 10ps\n", 1e-11).unused.size(), 1u);
    EXPECT_EQ(read("set_units -resistance ohm -voltage mV -distance m\n").unused.size(), 1u);

    std::string time = error_reading("set_units -time ps\n");
    EXPECT_TRUE(mentions(time, "t.sdc:1: set_units -time ps does not match the library time unit 1ns")) << time;
    std::string slower = error_reading("set_units -time ns\n", 1e-12);
    EXPECT_TRUE(mentions(slower, "t.sdc:1: set_units -time ns does not match the library time unit 1ps")) << slower;
    std::string capacitance = error_reading("\nset_units -capacitance fF\n");
    EXPECT_TRUE(mentions(capacitance,
                         "t.sdc:2: set_units -capacitance fF does not match the library capacitance unit 1pF"))
        << capacitance;
    std::string option = error_reading("set_units -frequency MHz\n");
    EXPECT_TRUE(mentions(option, "t.sdc:1: unknown option -frequency for set_units")) << option;
}

TEST(Constraints, WholeBusNamesItsBits)
{
    EXPECT_TRUE(timing::names_port("req_msg", "req_msg"));
    EXPECT_TRUE(timing::names_port("req_msg", "req_msg[0]"));
    EXPECT_TRUE(timing::names_port("req_msg", "req_msg[31]"));
    EXPECT_TRUE(timing::names_port("req_msg[3]", "req_msg[3]"));
    EXPECT_FALSE(timing::names_port("req_msg", "req_msg_x[0]"));
    EXPECT_FALSE(timing::names_port("req_msg[0]", "req_msg"));
    EXPECT_FALSE(timing::names_port("req_msg[3]", "req_msg[30]"));
    EXPECT_FALSE(timing::names_port("a", "a[]"));
    EXPECT_FALSE(timing::names_port("a", "a[1x]"));

    timing::Constraints constraints = read("create_clock -period 2 [get_ports {clk}]\n"
                                           "set_input_transition 0.2 [get_ports {req_msg}]\n"
                                           "set_input_transition 0.3 [get_ports {resp_msg[3]}]\n" +
                                           driving_line + "req_msg\n"
                                           "set_load 0.01 {req_msg}\n");
    EXPECT_DOUBLE_EQ(*constraints.input_transition("req_msg[5]", true), 0.2e-9);
    EXPECT_FALSE(constraints.input_transition("req_msg_x[0]", true));
    EXPECT_DOUBLE_EQ(*constraints.input_transition("resp_msg[3]", false), 0.3e-9);
    EXPECT_FALSE(constraints.input_transition("resp_msg[30]", false));
    EXPECT_FALSE(constraints.input_transition("resp_msg", false));
    EXPECT_NE(constraints.driving_cell("req_msg[0]"), nullptr);
    EXPECT_EQ(constraints.driving_cell("req_msg_x[0]"), nullptr);
    EXPECT_DOUBLE_EQ(*constraints.port_load("req_msg[31]"), 0.01e-12);
    EXPECT_FALSE(constraints.port_load("req_msg_x[0]"));
    EXPECT_NE(constraints.clock_of_port("clk"), nullptr);
    EXPECT_EQ(constraints.clock_of_port("clk_x[0]"), nullptr);
}

TEST(Constraints, OnlyBusBitsHoldBrackets)
{
    for (const char* name : {"a[b]", "a[1]x", "[1]", "a[]", "a[1][2]", "a]"}) {
        std::string message = error_reading(std::string("set_input_transition 0.1 [get_ports {") + name + "}]\n");
        EXPECT_TRUE(mentions(message, "t.sdc:1: brackets are only for a bus bit")) << message;
    }
    EXPECT_EQ(read("set_input_transition 0.1 [get_ports {a[12]}]\n").input_transitions.front().ports,
              std::vector<std::string>{"a[12]"});
}

TEST(Constraints, VirtualClock)
{
    timing::Constraints constraints = read(clock_line +
                                           "create_clock -name v -period 4 -waveform {1 3}\n"
                                           "set_input_delay 0.2 -clock v [get_ports d]\n"
                                           "set_output_delay 0.3 -clock [get_clocks {v}] [get_ports q]\n"
                                           "set_clock_transition 0.1 v\n"
                                           "set_propagated_clock [get_clocks {v}]\n"
                                           "set_input_transition 0.2 [all_inputs -no_clocks]\n");
    const timing::Clock* clock = constraints.find_clock("v");
    ASSERT_NE(clock, nullptr);
    EXPECT_TRUE(clock->is_virtual);
    EXPECT_TRUE(clock->ports.empty());
    EXPECT_DOUBLE_EQ(clock->period, 4e-9);
    EXPECT_DOUBLE_EQ(clock->rise_edge, 1e-9);
    EXPECT_DOUBLE_EQ(clock->fall_edge, 3e-9);
    EXPECT_DOUBLE_EQ(*clock->rise_transition, 0.1e-9);
    EXPECT_TRUE(clock->propagated);
    EXPECT_FALSE(constraints.find_clock("clk")->is_virtual);

    EXPECT_EQ(constraints.clock_of_port("d"), nullptr);
    EXPECT_EQ(constraints.clocks_of_port("clk"), std::vector<const timing::Clock*>{constraints.find_clock("clk")});
    EXPECT_EQ(commands_of(constraints), (std::vector<std::string>{"set_input_delay:3", "set_output_delay:4"}));
    EXPECT_TRUE(constraints.input_transition("d", true));
    EXPECT_FALSE(constraints.input_transition("clk", true));

    std::vector<timing::PortName> names = constraints.port_names();
    EXPECT_EQ(std::count_if(names.begin(), names.end(),
                            [](const timing::PortName& entry) { return entry.command == "create_clock"; }),
              1);
}

TEST(Constraints, VirtualClockNeedsName)
{
    std::string nameless = error_reading(clock_line + "create_clock -period 2 -waveform {0 1}\n");
    EXPECT_TRUE(mentions(nameless, "t.sdc:2: create_clock needs -name or a source port")) << nameless;
    std::string period = error_reading("\ncreate_clock -name v\n");
    EXPECT_TRUE(mentions(period, "t.sdc:2: create_clock needs -period")) << period;
    std::string unknown = error_reading("create_clock -name v -period 2\nset_input_delay 0.1 -clock w d\n");
    EXPECT_TRUE(mentions(unknown, "t.sdc:2: clock w is not created")) << unknown;
}

TEST(Constraints, AddedClockSharesAPort)
{
    const std::map<std::string, std::string> periods = {{"fast", "1"}, {"slow", "4"}};
    for (auto [first, second] : {std::pair{"fast", "slow"}, std::pair{"slow", "fast"}}) {
        std::string text = std::string("create_clock -name ") + first + " -period " + periods.at(first) +
                           " [get_ports clk]\n" + "create_clock -name " + second + " -period " +
                           periods.at(second) + " -add {clk}\n";
        SCOPED_TRACE(text);
        timing::Constraints constraints = read(text);
        std::vector<const timing::Clock*> clocks = constraints.clocks_of_port("clk");
        ASSERT_EQ(clocks.size(), 2u);
        EXPECT_EQ(clocks[0]->name, first);
        EXPECT_EQ(clocks[1]->name, second);
        EXPECT_DOUBLE_EQ(clocks[0]->period, std::stod(periods.at(first)) * 1e-9);
        EXPECT_DOUBLE_EQ(clocks[1]->period, std::stod(periods.at(second)) * 1e-9);
        EXPECT_EQ(constraints.clock_of_port("clk"), clocks[0]);
    }

    timing::Constraints bus = read("create_clock -name whole -period 2 [get_ports {ck}]\n"
                                   "create_clock -name bit -period 3 -add [get_ports {ck[1]}]\n");
    ASSERT_EQ(bus.clocks_of_port("ck[1]").size(), 2u);
    EXPECT_EQ(bus.clocks_of_port("ck[1]")[1]->name, "bit");
    EXPECT_EQ(bus.clocks_of_port("ck[0]"), std::vector<const timing::Clock*>{bus.find_clock("whole")});
    EXPECT_TRUE(bus.clocks_of_port("d").empty());

    std::string shared = error_reading(clock_line + "create_clock -name other -period 3 [get_ports clk]\n");
    EXPECT_TRUE(mentions(shared, "t.sdc:2: port clk already carries clock clk from line 1")) << shared;
    std::string nameless = error_reading(clock_line + "create_clock -period 3 -add [get_ports clk]\n");
    EXPECT_TRUE(mentions(nameless, "t.sdc:2: create_clock -add needs -name")) << nameless;
    std::string generated = error_reading(clock_line + "create_generated_clock -source [get_ports clk] "
                                                       "-divide_by 2 -add [get_pins {r/Q}]\n");
    EXPECT_TRUE(mentions(generated, "t.sdc:2: create_generated_clock -add needs -name")) << generated;
}

TEST(Constraints, ClockRedefinedInLaterFile)
{
    SdcFolder folder("redefined");
    std::string slow = folder.write("slow.sdc", "create_clock -name core -period 2 [get_ports clk_a]\n"
                                                "set_clock_transition 0.1 core\n"
                                                "set_propagated_clock core\n"
                                                "set_input_delay 0.2 -clock core [get_ports d]\n");
    std::string fast = folder.write("fast.sdc", "# the block's own clock\n"
                                                "create_clock -name core -period 5 -waveform {1 2} [get_ports clk_b]\n"
                                                "set_output_delay 0.3 -clock core [get_ports q]\n");

    // fast.sdc last: its clock, with no transition
    timing::Constraints fast_last = timing::read_constraints(std::vector<std::string>{slow, fast});
    ASSERT_EQ(fast_last.clocks.size(), 1u);
    const timing::Clock& clock = fast_last.clocks.front();
    EXPECT_EQ(clock.ports, std::vector<std::string>{"clk_b"});
    EXPECT_DOUBLE_EQ(clock.period, 5e-9);
    EXPECT_DOUBLE_EQ(clock.rise_edge, 1e-9);
    EXPECT_EQ(clock.file, fast);
    EXPECT_EQ(clock.line, 2);
    EXPECT_FALSE(clock.rise_transition);
    EXPECT_FALSE(clock.fall_transition);
    EXPECT_TRUE(clock.transition_file.empty());
    EXPECT_FALSE(clock.propagated);
    EXPECT_EQ(fast_last.clock_of_port("clk_a"), nullptr);

    EXPECT_EQ(commands_of(fast_last),
              (std::vector<std::string>{"create_clock:1", "set_input_delay:4", "set_output_delay:3"}));
    const timing::UnusedCommand& earlier = fast_last.unused.front();
    EXPECT_EQ(earlier.file, slow);
    EXPECT_EQ(earlier.ports, std::vector<std::string>{"clk_a"});
    std::vector<timing::PortName> names = fast_last.port_names();
    EXPECT_TRUE(std::any_of(names.begin(), names.end(), [&](const timing::PortName& entry) {
        return entry.name == "clk_a" && entry.command == "create_clock" && entry.file == slow && entry.line == 1;
    }));

    // slow.sdc last: its clock, and its transition after it
    timing::Constraints slow_last = timing::read_constraints(std::vector<std::string>{fast, slow});
    ASSERT_EQ(slow_last.clocks.size(), 1u);
    EXPECT_EQ(slow_last.clocks.front().ports, std::vector<std::string>{"clk_a"});
    EXPECT_DOUBLE_EQ(slow_last.clocks.front().period, 2e-9);
    EXPECT_DOUBLE_EQ(slow_last.clocks.front().rise_edge, 0.0);
    EXPECT_DOUBLE_EQ(*slow_last.clocks.front().rise_transition, 0.1e-9);
    EXPECT_TRUE(slow_last.clocks.front().propagated);
    EXPECT_EQ(commands_of(slow_last),
              (std::vector<std::string>{"create_clock:2", "set_output_delay:3", "set_input_delay:4"}));
    EXPECT_EQ(slow_last.unused.front().file, fast);
    EXPECT_EQ(slow_last.unused.front().ports, std::vector<std::string>{"clk_b"});
}

TEST(Constraints, ClockRedefinedInOneFile)
{
    timing::Constraints constraints =
        read(clock_line + "set_clock_transition 0.2 clk\n"
                          "create_clock -name clk -period 3 [get_ports clk]\n"
                          "create_generated_clock -name div -source [get_ports clk] -divide_by 2 [get_pins {r/Q}]\n"
                          "create_generated_clock -name div -source [get_pins {r/CLK}] -divide_by 4 \\\n"
                          "    [get_pins {r/Q}]\n");
    ASSERT_EQ(constraints.clocks.size(), 2u);
    const timing::Clock& clock = constraints.clocks[0];
    EXPECT_EQ(clock.name, "clk");
    EXPECT_EQ(clock.line, 3);
    EXPECT_DOUBLE_EQ(clock.period, 3e-9);
    EXPECT_FALSE(clock.rise_transition);
    EXPECT_EQ(constraints.clocks[1].line, 5);
    EXPECT_EQ(constraints.clocks[1].source, "r/CLK");

    EXPECT_EQ(commands_of(constraints), (std::vector<std::string>{"create_clock:1", "create_generated_clock:4"}));
    EXPECT_EQ(constraints.unused[1].ports, std::vector<std::string>{"clk"});

    // the clock it replaces may hold the port, no other may
    std::string taken = error_reading("create_clock -name a -period 2 clk\n"
                                      "create_clock -name b -period 2 clk2\n"
                                      "create_clock -name b -period 2 clk\n");
    EXPECT_TRUE(mentions(taken, "t.sdc:3: port clk already carries clock a from line 1")) << taken;
}

TEST(Constraints, ClockUncertainty)
{
    timing::Constraints constraints =
        read(clock_line + "create_clock -name v -period 4\n"
                          "set_clock_uncertainty 0.05 [get_clocks {clk}]\n"
                          "set_clock_uncertainty -setup 0.1 clk\n"
                          "set_clock_uncertainty -hold -0.01 [get_ports clk]\n"
                          "set_clock_uncertainty -hold 0.02 [get_pins {r/CLK}]\n"
                          "set_clock_uncertainty -rise_from clk -fall_to [get_clocks {v}] -setup 0.2\n"
                          "set_clock_uncertainty -from [all_clocks] -to {clk v} -rise 0.1\n");
    EXPECT_EQ(commands_of(constraints),
              (std::vector<std::string>{"set_clock_uncertainty:3", "set_clock_uncertainty:4", "set_clock_uncertainty:5",
                                        "set_clock_uncertainty:6", "set_clock_uncertainty:7",
                                        "set_clock_uncertainty:8"}));
    EXPECT_TRUE(constraints.unused[0].ports.empty());
    EXPECT_EQ(constraints.unused[2].ports, std::vector<std::string>{"clk"});

    std::string garbled = error_reading(clock_line + "set_clock_uncertainty 0.1ns clk\n");
    EXPECT_TRUE(mentions(garbled, "t.sdc:2: uncertainty '0.1ns' is not a number")) << garbled;
    std::string between = error_reading(clock_line + "set_clock_uncertainty -from clk -to clk abc\n");
    EXPECT_TRUE(mentions(between, "t.sdc:2: uncertainty 'abc' is not a number")) << between;
    std::string alone = error_reading(clock_line + "set_clock_uncertainty -from clk 0.1\n");
    EXPECT_TRUE(mentions(alone, "t.sdc:2: set_clock_uncertainty between clocks needs both -from and -to")) << alone;
    std::string twice = error_reading(clock_line + "set_clock_uncertainty -from clk -rise_from clk -to clk 0.1\n");
    EXPECT_TRUE(mentions(twice, "t.sdc:2: -from and -rise_from cannot both be given")) << twice;
    std::string edge = error_reading(clock_line + "set_clock_uncertainty -rise 0.1 clk\n");
    EXPECT_TRUE(mentions(edge, "t.sdc:2: -rise is only for uncertainty between clocks")) << edge;
    std::string unknown = error_reading(clock_line + "set_clock_uncertainty 0.1 [get_clocks {fast}]\n");
    EXPECT_TRUE(mentions(unknown, "t.sdc:2: clock fast is not created")) << unknown;
    std::string objects = error_reading(clock_line + "set_clock_uncertainty 0.1\n");
    EXPECT_TRUE(mentions(objects, "t.sdc:2: set_clock_uncertainty needs clocks, ports or pins after the value"))
        << objects;
    std::string extra = error_reading(clock_line + "set_clock_uncertainty -from clk -to clk 0.1 clk\n");
    EXPECT_TRUE(mentions(extra, "t.sdc:2: extra word 'clk'")) << extra;
    std::string net = error_reading(clock_line + "set_clock_uncertainty 0.1 [get_nets n1]\n");
    EXPECT_TRUE(mentions(net, "t.sdc:2: expected [get_clocks ...], [all_clocks], [get_ports ...] or [get_pins ...]"))
        << net;
}

TEST(Constraints, ClockLatency)
{
    timing::Constraints constraints = read(clock_line + "set_clock_latency -source -early -min 0.2 [get_clocks {clk}]\n"
                                                        "set_clock_latency -source -late -max 0.4 clk\n"
                                                        "set_clock_latency -rise -0.1 [get_ports {clk}]\n"
                                                        "set_clock_latency -clock clk -fall 0.3 [get_pins {r/CLK}]\n");
    EXPECT_EQ(commands_of(constraints),
              (std::vector<std::string>{"set_clock_latency:2", "set_clock_latency:3", "set_clock_latency:4",
                                        "set_clock_latency:5"}));
    EXPECT_EQ(constraints.unused[2].ports, std::vector<std::string>{"clk"});
    EXPECT_TRUE(constraints.unused[3].ports.empty());

    std::string garbled = error_reading(clock_line + "set_clock_latency 0.3x clk\n");
    EXPECT_TRUE(mentions(garbled, "t.sdc:2: latency '0.3x' is not a number")) << garbled;
    std::string early = error_reading(clock_line + "set_clock_latency -early 0.3 clk\n");
    EXPECT_TRUE(mentions(early, "t.sdc:2: -early is only for source latency, with -source")) << early;
    std::string clock = error_reading(clock_line + "set_clock_latency -clock {clk v} 0.3 [get_pins {r/CLK}]\n");
    EXPECT_TRUE(mentions(clock, "t.sdc:2: -clock takes one clock")) << clock;
    std::string unknown = error_reading(clock_line + "set_clock_latency 0.3 [get_clocks {fast}]\n");
    EXPECT_TRUE(mentions(unknown, "t.sdc:2: clock fast is not created")) << unknown;
    std::string objects = error_reading(clock_line + "set_clock_latency 0.3\n");
    EXPECT_TRUE(mentions(objects, "t.sdc:2: set_clock_latency needs clocks, ports or pins after the latency"))
        << objects;
}

TEST(Constraints, ClockGroups)
{
    const std::string clocks = clock_line + "create_clock -name v -period 4\n"
                                            "create_clock -name w -period 8\n";
    timing::Constraints constraints =
        read(clocks + "set_clock_groups -name apart -asynchronous -allow_paths -group {clk} -group [get_clocks {v w}]\n"
                      "set_clock_groups -logically_exclusive -group clk -group v\n"
                      "set_clock_groups -physically_exclusive -group [all_clocks]\n");
    EXPECT_EQ(commands_of(constraints),
              (std::vector<std::string>{"set_clock_groups:4", "set_clock_groups:5", "set_clock_groups:6"}));
    EXPECT_TRUE(constraints.unused[0].ports.empty());

    std::string kind = error_reading(clocks + "set_clock_groups -group clk -group v\n");
    EXPECT_TRUE(mentions(kind, "t.sdc:4: set_clock_groups needs exactly one of")) << kind;
    std::string kinds = error_reading(clocks + "set_clock_groups -asynchronous -logically_exclusive -group clk\n");
    EXPECT_TRUE(mentions(kinds, "t.sdc:4: set_clock_groups needs exactly one of")) << kinds;
    std::string group = error_reading(clocks + "set_clock_groups -asynchronous\n");
    EXPECT_TRUE(mentions(group, "t.sdc:4: set_clock_groups needs -group")) << group;
    std::string unknown = error_reading(clocks + "set_clock_groups -asynchronous -group clk -group {v fast}\n");
    EXPECT_TRUE(mentions(unknown, "t.sdc:4: clock fast is not created")) << unknown;
    std::string paths = error_reading(clocks + "set_clock_groups -logically_exclusive -allow_paths -group clk\n");
    EXPECT_TRUE(mentions(paths, "t.sdc:4: -allow_paths is only for -asynchronous groups")) << paths;
    std::string extra = error_reading(clocks + "set_clock_groups -asynchronous -group clk v\n");
    EXPECT_TRUE(mentions(extra, "t.sdc:4: extra word 'v'")) << extra;
    std::string ports = error_reading(clocks + "set_clock_groups -asynchronous -group [get_ports clk]\n");
    EXPECT_TRUE(mentions(ports, "t.sdc:4: expected [get_clocks ...] or [all_clocks]")) << ports;
}

TEST(Constraints, DesignRules)
{
    timing::Constraints constraints = read(clock_line + "set_max_transition 0.5 [current_design]\n"
                                                        "set_max_transition -clock_path -rise 0.2 [get_clocks {clk}]\n"
                                                        "set_max_transition 0.3 [get_pins {r/D}]\n"
                                                        "set_max_fanout 8 [current_design]\n"
                                                        "set_max_fanout 4 [get_ports {d}]\n"
                                                        "set_max_capacitance 0.1 [all_outputs]\n"
                                                        "set_max_capacitance 0 {q}\n");
    EXPECT_EQ(commands_of(constraints),
              (std::vector<std::string>{"set_max_transition:2", "set_max_transition:3", "set_max_transition:4",
                                        "set_max_fanout:5", "set_max_fanout:6", "set_max_capacitance:7",
                                        "set_max_capacitance:8"}));
    EXPECT_EQ(constraints.unused[4].ports, std::vector<std::string>{"d"});
    EXPECT_EQ(constraints.unused[6].ports, std::vector<std::string>{"q"});

    std::string garbled = error_reading(clock_line + "set_max_transition 0.5x [current_design]\n");
    EXPECT_TRUE(mentions(garbled, "t.sdc:2: transition '0.5x' is not a number")) << garbled;
    std::string negative = error_reading(clock_line + "set_max_fanout -2 [current_design]\n");
    EXPECT_TRUE(mentions(negative, "t.sdc:2: fanout must not be negative, found -2")) << negative;
    std::string outputs = error_reading(clock_line + "set_max_fanout 8 [all_outputs]\n");
    EXPECT_TRUE(mentions(outputs, "t.sdc:2: expected [get_ports ...], [all_inputs] or [current_design]")) << outputs;
    std::string clocks = error_reading(clock_line + "set_max_capacitance 0.1 [get_clocks clk]\n");
    EXPECT_TRUE(mentions(clocks, "t.sdc:2: expected [get_ports ...], [get_pins ...], [all_outputs] or "
                                 "[current_design]")) << clocks;
    std::string design = error_reading(clock_line + "set_max_capacitance 0.1 [current_design gcd]\n");
    EXPECT_TRUE(mentions(design, "t.sdc:2: current_design takes no arguments here")) << design;
    std::string option = error_reading(clock_line + "set_max_fanout -clock_path 8 [current_design]\n");
    EXPECT_TRUE(mentions(option, "t.sdc:2: unknown option -clock_path for set_max_fanout")) << option;
    std::string objects = error_reading(clock_line + "set_max_transition 0.5\n");
    EXPECT_TRUE(mentions(objects, "t.sdc:2: set_max_transition needs ports or [current_design] after the transition"))
        << objects;
}

TEST(Constraints, ClockTransitionPlace)
{
    SdcFolder folder("transition");
    std::string clocks = folder.write("clocks.sdc", clock_line);
    std::string light = folder.write("light.sdc", "set_clock_transition 0.1 [get_clocks {clk}]\n");
    std::string heavy = folder.write("heavy.sdc", "# slower edges\n\nset_clock_transition 0.3 clk\n");

    timing::Constraints heavy_last = timing::read_constraints(std::vector<std::string>{clocks, light, heavy});
    const timing::Clock* clock = heavy_last.find_clock("clk");
    EXPECT_DOUBLE_EQ(*clock->rise_transition, 0.3e-9);
    EXPECT_EQ(clock->transition_file, heavy);
    EXPECT_EQ(clock->transition_line, 3);

    timing::Constraints light_last = timing::read_constraints(std::vector<std::string>{clocks, heavy, light});
    clock = light_last.find_clock("clk");
    EXPECT_DOUBLE_EQ(*clock->rise_transition, 0.1e-9);
    EXPECT_EQ(clock->transition_file, light);
    EXPECT_EQ(clock->transition_line, 1);

    // one edge is enough to move it, and [all_clocks] moves every clock
    timing::Constraints one_edge = read(clock_line + "create_clock -name other -period 4 [get_ports clk2]\n"
                                                     "set_clock_transition 0.2 [all_clocks]\n"
                                                     "set_clock_transition -fall 0.4 clk\n");
    EXPECT_EQ(one_edge.find_clock("clk")->transition_line, 4);
    EXPECT_EQ(one_edge.find_clock("clk")->transition_file, "t.sdc");
    EXPECT_DOUBLE_EQ(*one_edge.find_clock("clk")->rise_transition, 0.2e-9);
    EXPECT_EQ(one_edge.find_clock("other")->transition_line, 3);

    timing::Constraints none = read(clock_line);
    EXPECT_TRUE(none.find_clock("clk")->transition_file.empty());
    EXPECT_EQ(none.find_clock("clk")->transition_line, 0);
}
