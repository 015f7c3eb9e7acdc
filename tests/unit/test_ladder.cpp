#include "write/ladder.h"

#include "rc/tree.h"
#include "spef/spef.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

write::Ladder lesson_ladder()
{
    write::Ladder ladder;
    ladder.design = "lwire";
    ladder.net = "w";
    ladder.driver = "drv:X";
    ladder.loads = {{"rcv:A", 0}};
    ladder.resistance = 1205.6;
    ladder.capacitance = 172.4e-15;
    ladder.segments = 10;
    return ladder;
}

}  // namespace

TEST(Ladder, RegeneratesCommittedLessonFile)
{
    std::string committed =
        read_file_text(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    EXPECT_EQ(write::ladder_spef(lesson_ladder()), committed);
}

TEST(Ladder, LessonLayout)
{
    std::string text = write::ladder_spef(lesson_ladder());
    EXPECT_EQ(text.rfind("// Written by acbench ladder\n", 0), 0u);
    for (const char* line : {"*T_UNIT 1 NS\n", "*C_UNIT 1 PF\n", "*R_UNIT 1 KOHM\n", "*D_NET w 0.1724\n",
                             "*I drv:X O\n", "*I rcv:A I\n", "1 drv:X 0.00862000\n", "2 w:1 0.01724000\n",
                             "11 rcv:A 0.00862000\n", "1 drv:X w:1 0.12056000\n",
                             "10 w:9 rcv:A 0.12056000\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;
}

// Read back: totals survive, and the end caps are half a segment
TEST(Ladder, ReadsBackWithSameTotals)
{
    write::Ladder ladder = lesson_ladder();
    ladder.segments = 4;
    spef::Spef parsed = spef::read_spef_text(write::ladder_spef(ladder), "ladder.spef");
    const spef::Net& net = parsed.nets.at(0);

    double resistance = 0.0;
    for (const spef::Resistor& resistor : net.resistors)
        resistance += resistor.value;
    double capacitance = 0.0;
    for (const spef::Capacitor& capacitor : net.capacitors)
        capacitance += capacitor.value;
    EXPECT_NEAR(resistance, 1205.6, 1e-9);
    EXPECT_NEAR(capacitance, 172.4e-15, 1e-24);
    EXPECT_NEAR(net.capacitors.front().value, 172.4e-15 / 8, 1e-24);
    EXPECT_NEAR(net.capacitors.back().value, 172.4e-15 / 8, 1e-24);
    EXPECT_NEAR(net.capacitors[1].value, 172.4e-15 / 4, 1e-24);
}

// Loads on nodes 2 and 4 of four: the node is the pin itself
TEST(Ladder, LoadsAlongTheLine)
{
    write::Ladder ladder = lesson_ladder();
    ladder.segments = 4;
    ladder.loads = {{"far:A", 0}, {"mid:A", 2}};
    spef::Spef parsed = spef::read_spef_text(write::ladder_spef(ladder), "ladder.spef");
    rc::Tree tree = rc::build_tree(parsed, parsed.nets.at(0), {{"far:A", 0.0}, {"mid:A", 0.0}});
    EXPECT_EQ(tree.nodes.size(), 5u);
    EXPECT_GE(tree.find("mid:A"), 0);
    EXPECT_EQ(tree.find("w:2"), -1);
    EXPECT_GE(tree.find("w:3"), 0);
}

TEST(Ladder, OneSegment)
{
    write::Ladder ladder = lesson_ladder();
    ladder.segments = 1;
    std::string text = write::ladder_spef(ladder);
    EXPECT_NE(text.find("1 drv:X 0.08620000\n2 rcv:A 0.08620000\n"), std::string::npos);
    EXPECT_NE(text.find("1 drv:X rcv:A 1.20560000\n"), std::string::npos);
}

TEST(Ladder, Limits)
{
    write::Ladder ladder = lesson_ladder();
    ladder.segments = 0;
    EXPECT_NE(error_of([&] { write::ladder_spef(ladder); }).find("segment"), std::string::npos);

    ladder = lesson_ladder();
    ladder.loads = {{"rcv:A", 11}};
    EXPECT_NE(error_of([&] { write::ladder_spef(ladder); }).find("outside 1 to 10"), std::string::npos);
    ladder.loads = {{"rcv:A", 10}};
    EXPECT_EQ(error_of([&] { write::ladder_spef(ladder); }), "");

    ladder.loads = {{"rcv:A", 0}, {"other:A", 10}};
    EXPECT_NE(error_of([&] { write::ladder_spef(ladder); }).find("two loads on node 10"), std::string::npos);

    ladder = lesson_ladder();
    ladder.resistance = 0.0;
    EXPECT_NE(error_of([&] { write::ladder_spef(ladder); }).find("resistance"), std::string::npos);
}
