#include "rc/pins.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

liberty::Library buffer_library()
{
    liberty::Pin input;
    input.name = "A";
    input.direction = "input";
    input.rise_capacitance = 1e-15;
    input.fall_capacitance = 2e-15;
    input.line = 7;

    liberty::Pin output;
    output.name = "X";
    output.direction = "output";

    liberty::Cell cell;
    cell.name = "buf";
    cell.pins = {input, output};

    liberty::Library library;
    library.file = "buf.lib";
    library.cells = {cell};
    return library;
}

const std::string netlist_text =
    "module t (i, o);\n"
    "input i; output o;\n"
    "wire n;\n"
    "buf d (.A(i), .X(n));\n"
    "buf r (.A(n), .X(o));\n"
    "endmodule\n";

// Header on lines 1 to 8
const std::string spef_text =
    "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
    "*D_NET n 1\n"              // 9
    "*CONN\n"                   // 10
    "*I d:X O\n"                // 11
    "*I r:A I\n"                // 12
    "*CAP\n"                    // 13
    "1 r:A 1\n"                 // 14
    "*RES\n"                    // 15
    "1 d:X r:A 10\n"            // 16
    "*END\n";

std::vector<rc::NetPin> pins_of(const std::string& netlist, const std::string& spef,
                                const liberty::Library& library)
{
    netlist::Netlist design = netlist::read_verilog_text(netlist, "t.v");
    spef::Spef parasitics = spef::read_spef_text(spef, "t.spef");
    return rc::net_pins(parasitics, parasitics.nets.at(0), design.top(), library);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(NetPins, CellsAndEdgeCapacitance)
{
    std::vector<rc::NetPin> pins = pins_of(netlist_text, spef_text, buffer_library());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_TRUE(pins[0].driver);
    EXPECT_EQ(pins[0].cell, "buf");
    EXPECT_EQ(pins[1].instance, "r");
    EXPECT_EQ(pins[1].pin, "A");

    rc::PinCapacitance rise = rc::pin_capacitance(pins, true);
    rc::PinCapacitance fall = rc::pin_capacitance(pins, false);
    EXPECT_EQ(rise.size(), 1u);
    EXPECT_DOUBLE_EQ(rise.at("r:A"), 1e-15);
    EXPECT_DOUBLE_EQ(fall.at("r:A"), 2e-15);
}

TEST(NetPins, NetlistMustAgreeWithSpef)
{
    std::string rewired = replaced(netlist_text, "buf r (.A(n)", "buf r (.A(i)");
    EXPECT_NE(error_of([&] { pins_of(rewired, spef_text, buffer_library()); })
                  .find("t.spef:12: net n: the netlist does not connect r.A to n"),
              std::string::npos);

    std::string missing = replaced(spef_text, "*I r:A I", "*I s:A I");
    EXPECT_NE(error_of([&] { pins_of(netlist_text, missing, buffer_library()); })
                  .find("t.spef:12: net n: instance s is not in module t"),
              std::string::npos);
}

TEST(NetPins, LibraryMustKnowCellPinAndCapacitance)
{
    liberty::Library renamed = buffer_library();
    renamed.cells[0].name = "buf_other";
    EXPECT_NE(error_of([&] { pins_of(netlist_text, spef_text, renamed); }).find("cell buf of d is not in buf.lib"),
              std::string::npos);

    liberty::Library no_fall = buffer_library();
    no_fall.cells[0].pins[0].fall_capacitance.reset();
    EXPECT_NE(error_of([&] { pins_of(netlist_text, spef_text, no_fall); }).find("buf.lib:7:"),
              std::string::npos);

    liberty::Library plain = buffer_library();
    plain.cells[0].pins[0].fall_capacitance.reset();
    plain.cells[0].pins[0].capacitance = 3e-15;
    std::vector<rc::NetPin> pins = pins_of(netlist_text, spef_text, plain);
    EXPECT_DOUBLE_EQ(pins[1].rise_capacitance, 1e-15);
    EXPECT_DOUBLE_EQ(pins[1].fall_capacitance, 3e-15);

    liberty::Library flipped = buffer_library();
    flipped.cells[0].pins[0].direction = "output";
    EXPECT_NE(error_of([&] { pins_of(netlist_text, spef_text, flipped); }).find("t.spef:12:"),
              std::string::npos);
}
