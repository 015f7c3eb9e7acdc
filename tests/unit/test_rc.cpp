#include "rc/tree.h"
#include "spef/spef.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

// Lines 1 to 8; values below are in fF and ohms
const std::string header =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"t\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 PS\n"
    "*C_UNIT 1 FF\n"
    "*R_UNIT 1 OHM\n";

// Driver d:X, then n:1 with two branches to the loads b:A and c:A
const std::string branches =
    "*D_NET n 62\n"             // 9
    "*CONN\n"                   // 10
    "*I d:X O\n"                // 11
    "*I b:A I\n"                // 12
    "*I c:A I\n"                // 13
    "*CAP\n"                    // 14
    "1 d:X 2\n"                 // 15
    "2 n:1 10\n"                // 16
    "3 b:A 20\n"                // 17
    "4 c:A 30\n"                // 18
    "*RES\n"                    // 19
    "1 d:X n:1 100\n"           // 20
    "2 n:1 b:A 200\n"           // 21
    "3 n:1 c:A 300\n"           // 22
    "*END\n";                   // 23

struct Built {
    spef::Spef spef;
    rc::Tree tree;
    std::vector<double> delay;
};

Built build(const std::string& net_text, const rc::PinCapacitance& pins)
{
    Built result;
    result.spef = spef::read_spef_text(header + net_text, "t.spef");
    result.tree = rc::build_tree(result.spef, result.spef.nets.at(0), pins);
    result.delay = rc::elmore(result.tree);
    return result;
}

double delay_at(const Built& built, const std::string& node)
{
    int index = built.tree.find(node);
    EXPECT_GE(index, 0) << node;
    return index < 0 ? -1.0 : built.delay[index];
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

// R = 1205.6 ohm, C = 172.4 fF in ten segments with half a segment at each
// end, and a 2.2 fF pin: R * (C / 2 + Cpin) = 1205.6 * 88.4e-15 = 106.57504 ps
TEST(RcTree, LessonLadderMatchesClosedForm)
{
    spef::Spef parsed = spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    rc::Tree tree = rc::build_tree(parsed, parsed.nets.at(0), {{"rcv:A", 2.2e-15}});
    std::vector<double> delay = rc::elmore(tree);

    double closed_form = 1205.6 * (172.4e-15 / 2 + 2.2e-15);
    EXPECT_NEAR(closed_form, 106.57504e-12, 1e-18);
    EXPECT_NEAR(delay[tree.find("rcv:A")], closed_form, closed_form * 1e-9);
    EXPECT_EQ(tree.nodes.size(), 11u);
    EXPECT_EQ(tree.nodes[0].name, "drv:X");
    EXPECT_DOUBLE_EQ(delay[0], 0.0);
    EXPECT_NEAR(tree.wire_capacitance(), 172.4e-15, 1e-21);
    EXPECT_NEAR(tree.pin_capacitance(), 2.2e-15, 1e-24);
}

// Capacitance beyond each resistor, with pins b:A 5 fF and c:A 1 fF:
//   d:X-n:1  100 ohm carries 10 + 20 + 5 + 30 + 1 = 66 fF  ->  6.6 ps at n:1
//   n:1-b:A  200 ohm carries 25 fF  ->  6.6 + 5.0 = 11.6 ps at b:A
//   n:1-c:A  300 ohm carries 31 fF  ->  6.6 + 9.3 = 15.9 ps at c:A
// With the pins swapped (b:A 1 fF, c:A 5 fF):
//   n:1 still 6.6 ps, b:A 6.6 + 200 * 21 fF = 10.8 ps, c:A 6.6 + 300 * 35 fF = 17.1 ps
TEST(RcTree, TwoBranchTreeByHand)
{
    Built first = build(branches, {{"b:A", 5e-15}, {"c:A", 1e-15}});
    EXPECT_NEAR(delay_at(first, "n:1"), 6.6e-12, 1e-20);
    EXPECT_NEAR(delay_at(first, "b:A"), 11.6e-12, 1e-20);
    EXPECT_NEAR(delay_at(first, "c:A"), 15.9e-12, 1e-20);
    EXPECT_DOUBLE_EQ(delay_at(first, "d:X"), 0.0);

    Built swapped = build(branches, {{"b:A", 1e-15}, {"c:A", 5e-15}});
    EXPECT_NEAR(delay_at(swapped, "n:1"), 6.6e-12, 1e-20);
    EXPECT_NEAR(delay_at(swapped, "b:A"), 10.8e-12, 1e-20);
    EXPECT_NEAR(delay_at(swapped, "c:A"), 17.1e-12, 1e-20);
}

TEST(RcTree, ParentsComeBeforeChildren)
{
    std::string reversed = replaced(replaced(branches, "1 d:X n:1 100", "1 n:1 c:A 300"),
                                    "3 n:1 c:A 300", "3 n:1 d:X 100");
    Built built = build(reversed, {{"b:A", 5e-15}, {"c:A", 1e-15}});
    EXPECT_EQ(built.tree.nodes[0].name, "d:X");
    for (std::size_t i = 1; i < built.tree.nodes.size(); ++i)
        EXPECT_LT(built.tree.nodes[i].parent, static_cast<int>(i));
    EXPECT_NEAR(delay_at(built, "c:A"), 15.9e-12, 1e-20);
}

TEST(RcTree, ResistorLoop)
{
    std::string loop = replaced(branches, "*END", "4 b:A c:A 50\n*END");
    std::string message = error_of([&] { build(loop, {{"b:A", 5e-15}, {"c:A", 1e-15}}); });
    EXPECT_NE(message.find("t.spef:"), std::string::npos) << message;
    EXPECT_NE(message.find("net n: resistor loop at node"), std::string::npos) << message;

    std::string parallel = replaced(branches, "*END", "4 d:X n:1 100\n*END");
    EXPECT_NE(error_of([&] { build(parallel, {{"b:A", 5e-15}, {"c:A", 1e-15}}); }).find("resistor loop"),
              std::string::npos);
}

// A short between two nodes is refused with its line; a resistance just
// above zero is a resistor
TEST(RcTree, ZeroResistorNamesItsLine)
{
    std::string shorted = replaced(branches, "2 n:1 b:A 200", "2 n:1 b:A 0");
    std::string message = error_of([&] { build(shorted, {{"b:A", 5e-15}, {"c:A", 1e-15}}); });
    EXPECT_NE(message.find("t.spef:21: net n: resistor to node b:A is not positive"), std::string::npos) << message;

    std::string small = replaced(branches, "2 n:1 b:A 200", "2 n:1 b:A 1e-6");
    EXPECT_EQ(error_of([&] { build(small, {{"b:A", 5e-15}, {"c:A", 1e-15}}); }), "");
}

TEST(RcTree, FloatingNode)
{
    std::string floating = replaced(branches, "4 c:A 30", "4 c:A 30\n5 n:9 1");
    std::string message = error_of([&] { build(floating, {{"b:A", 5e-15}, {"c:A", 1e-15}}); });
    EXPECT_NE(message.find("t.spef:19: net n: floating node n:9"), std::string::npos) << message;

    std::string island = replaced(branches, "*END", "4 n:7 n:8 10\n*END");
    message = error_of([&] { build(island, {{"b:A", 5e-15}, {"c:A", 1e-15}}); });
    EXPECT_NE(message.find("floating node n:7"), std::string::npos) << message;
}

TEST(RcTree, UnreachedLoadPin)
{
    std::string cut = replaced(branches, "3 n:1 c:A 300\n", "");
    std::string message = error_of([&] { build(cut, {{"b:A", 5e-15}, {"c:A", 1e-15}}); });
    EXPECT_NE(message.find("t.spef:13: net n: load pin c:A is reached by no resistor"),
              std::string::npos)
        << message;
}

TEST(RcTree, LumpedNetHasZeroDelays)
{
    std::string lumped = replaced(branches, "*RES\n1 d:X n:1 100\n2 n:1 b:A 200\n3 n:1 c:A 300\n", "");
    Built built = build(lumped, {{"b:A", 5e-15}, {"c:A", 1e-15}});
    EXPECT_TRUE(built.tree.lumped);
    for (double value : built.delay)
        EXPECT_EQ(value, 0.0);
    EXPECT_NEAR(built.tree.total_capacitance(), 68e-15, 1e-24);
}

TEST(RcTree, OneResistorIsNotLumped)
{
    std::string single = "*D_NET n 3\n*CONN\n*I d:X O\n*I b:A I\n*CAP\n1 b:A 3\n*RES\n1 d:X b:A 1000\n*END\n";
    Built built = build(single, {{"b:A", 1e-15}});
    EXPECT_FALSE(built.tree.lumped);
    EXPECT_NEAR(delay_at(built, "b:A"), 4e-12, 1e-22);
}

// Coupling capacitors of 3 fF and 4 fF, the local node first in one and
// second in the other, land whole on n:1 and b:A
TEST(RcTree, CouplingCapacitorsGrounded)
{
    std::string coupled = replaced(branches, "4 c:A 30", "4 c:A 30\n5 n:1 m:2 3\n6 m:5 b:A 4");
    Built built = build(coupled, {{"b:A", 5e-15}, {"c:A", 1e-15}});
    EXPECT_EQ(built.tree.coupling_count, 2);
    EXPECT_NEAR(built.tree.coupling_total, 7e-15, 1e-24);
    EXPECT_NEAR(built.tree.nodes[built.tree.find("n:1")].coupling_capacitance, 3e-15, 1e-24);
    EXPECT_NEAR(built.tree.nodes[built.tree.find("b:A")].coupling_capacitance, 4e-15, 1e-24);
    EXPECT_EQ(built.tree.find("m:2"), -1);

    // n:1 now carries 73 fF: 7.3 ps; b:A adds 200 * 29 fF
    EXPECT_NEAR(delay_at(built, "n:1"), 7.3e-12, 1e-20);
    EXPECT_NEAR(delay_at(built, "b:A"), 7.3e-12 + 5.8e-12, 1e-20);
}

TEST(RcTree, CouplingBetweenOwnNodesIsAnError)
{
    std::string coupled = replaced(branches, "4 c:A 30", "4 c:A 30\n5 n:1 b:A 3");
    EXPECT_NE(error_of([&] { build(coupled, {{"b:A", 5e-15}, {"c:A", 1e-15}}); }).find("t.spef:19:"),
              std::string::npos);
}

TEST(RcTree, PortDriverIsRoot)
{
    std::string port = "*D_NET in 1\n*CONN\n*P in I\n*I b:A I\n*CAP\n1 b:A 1\n*RES\n1 in b:A 1000\n*END\n";
    Built built = build(port, {{"b:A", 1e-15}});
    EXPECT_EQ(built.tree.nodes[0].name, "in");
    EXPECT_NEAR(delay_at(built, "b:A"), 2e-12, 1e-22);
}

TEST(RcTree, DriverAndPinErrors)
{
    std::string no_driver = replaced(branches, "*I d:X O", "*I d:X I");
    EXPECT_NE(error_of([&] { build(no_driver, {{"b:A", 5e-15}, {"c:A", 1e-15}}); }).find("no driver"),
              std::string::npos);

    std::string two_drivers = replaced(branches, "*I c:A I", "*I c:A O");
    EXPECT_NE(error_of([&] { build(two_drivers, {{"b:A", 5e-15}}); }).find("t.spef:13: net n: second driver"),
              std::string::npos);

    EXPECT_NE(error_of([&] { build(branches, {{"b:A", 5e-15}}); }).find("no pin capacitance given for load c:A"),
              std::string::npos);
    EXPECT_NE(error_of([&] { build(branches, {{"b:A", 5e-15}, {"c:A", 1e-15}, {"d:X", 1e-15}}); })
                  .find("not a load"),
              std::string::npos);
}
