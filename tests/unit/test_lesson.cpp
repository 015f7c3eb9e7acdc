#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/pins.h"
#include "rc/tree.h"
#include "spef/spef.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace arrivalcalc;

// The lesson's 1 mm example with the kit's tt Liberty. Hand Elmore:
//   R * (C / 2 + Cpin) = 1205.6 ohm * (86.2 fF + 2.191 fF) = 106.564 ps
// which the lesson rounds to 106.6 ps.
TEST(Lesson, ElmoreAtReceiverMatchesHandFigure)
{
    std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(liberty_path.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::is_regular_file(liberty_path)) << liberty_path << " is missing";

    liberty::Library library = liberty::read_liberty(liberty_path);
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v"));
    spef::Spef parasitics =
        spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    const spef::Net* net = parasitics.find_net("w");
    ASSERT_NE(net, nullptr);

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, *net, design.top(), library);
    rc::Tree tree = rc::build_tree(parasitics, *net, rc::pin_capacitance(pins, true));
    std::vector<double> delay = rc::elmore(tree);

    double pin_capacitance =
        *library.find_cell("sky130_fd_sc_hd__buf_1")->find_pin("A")->rise_capacitance;
    EXPECT_NEAR(pin_capacitance, 2.191e-15, 1e-21);

    double resistance = 1205.6;
    double capacitance = 172.4e-15;
    double hand = resistance * (capacitance / 2 + pin_capacitance);
    EXPECT_LT(std::abs(hand - 106.6e-12), 0.05e-12) << hand;

    int receiver = tree.find("rcv:A");
    ASSERT_GE(receiver, 0);
    EXPECT_LT(std::abs(delay[receiver] - hand) / hand, 1e-6)
        << "tree " << delay[receiver] << " s, closed form " << hand << " s";
}

// Falling edge takes fall_capacitance: 1205.6 * (86.2 + 2.015) fF = 106.352 ps
TEST(Lesson, FallingEdgeUsesFallCapacitance)
{
    std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(liberty_path.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::is_regular_file(liberty_path)) << liberty_path << " is missing";

    liberty::Library library = liberty::read_liberty(liberty_path);
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v"));
    spef::Spef parasitics =
        spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, parasitics.nets.at(0), design.top(), library);
    rc::Tree tree = rc::build_tree(parasitics, parasitics.nets.at(0), rc::pin_capacitance(pins, false));
    std::vector<double> delay = rc::elmore(tree);
    EXPECT_NEAR(delay[tree.find("rcv:A")], 1205.6 * (86.2e-15 + 2.015e-15), 1e-18);
    EXPECT_EQ(pins.at(1).cell, "sky130_fd_sc_hd__buf_1");
    EXPECT_TRUE(pins.at(0).driver);
}
