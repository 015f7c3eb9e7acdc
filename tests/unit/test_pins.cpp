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
    return rc::net_pins(parasitics, parasitics.nets.at(0), netlist::flatten(design), library);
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

namespace {

const std::string bus_netlist_text =
    "module t (req_msg, o);\n"
    "input [31:0] req_msg;\n"
    "output o;\n"
    "buf r (.A(req_msg[31]), .X(o));\n"
    "endmodule\n";

// Header on lines 1 to 8
const std::string bus_spef_text =
    "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
    "*D_NET req_msg[31] 1\n"    // 9
    "*CONN\n"                   // 10
    "*P req_msg[31] I\n"        // 11
    "*I r:A I\n"                // 12
    "*CAP\n"                    // 13
    "1 r:A 1\n"                 // 14
    "*RES\n"                    // 15
    "1 req_msg[31] r:A 10\n"    // 16
    "*END\n";

}  // namespace

TEST(NetPins, BusPortBitMatchesThePort)
{
    std::vector<rc::NetPin> pins = pins_of(bus_netlist_text, bus_spef_text, buffer_library());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[0].pin, "req_msg[31]");
    EXPECT_TRUE(pins[0].instance.empty());
    EXPECT_TRUE(pins[0].driver);
    EXPECT_EQ(pins[1].instance, "r");
    EXPECT_FALSE(pins[1].driver);

    std::string escaped = bus_spef_text;
    for (std::size_t at = escaped.find("req_msg[31]"); at != std::string::npos; at = escaped.find("req_msg[31]", at))
        escaped.replace(at, 11, "req_msg\\[31\\]");
    pins = pins_of(bus_netlist_text, escaped, buffer_library());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[0].pin, "req_msg[31]");
}

TEST(NetPins, BusPortBitOutsideTheRangeIsAnError)
{
    std::string past = replaced(bus_spef_text, "*P req_msg[31] I", "*P req_msg[32] I");
    std::string message = error_of([&] { pins_of(bus_netlist_text, past, buffer_library()); });
    EXPECT_NE(message.find("t.spef:11:"), std::string::npos) << message;
    EXPECT_NE(message.find("req_msg[32] is not a port"), std::string::npos) << message;

    std::string whole_bus = replaced(bus_spef_text, "*P req_msg[31] I", "*P req_msg I");
    EXPECT_NE(error_of([&] { pins_of(bus_netlist_text, whole_bus, buffer_library()); }).find("t.spef:11:"),
              std::string::npos);

    std::string other_bit = replaced(bus_spef_text, "*P req_msg[31] I", "*P req_msg[0] I");
    message = error_of([&] { pins_of(bus_netlist_text, other_bit, buffer_library()); });
    EXPECT_NE(message.find("t.spef:11:"), std::string::npos) << message;
    EXPECT_NE(message.find("does not connect port req_msg[0]"), std::string::npos) << message;
}

TEST(NetPins, AngleBusDelimiter)
{
    std::string angle = replaced(bus_spef_text, "*BUS_DELIMITER [ ]", "*BUS_DELIMITER < >");
    for (std::size_t at = angle.find("req_msg[31]"); at != std::string::npos; at = angle.find("req_msg[31]", at))
        angle.replace(at, 11, "req_msg<31>");
    std::vector<rc::NetPin> pins = pins_of(bus_netlist_text, angle, buffer_library());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[0].node, "req_msg<31>");
    EXPECT_EQ(pins[0].pin, "req_msg[31]");

    EXPECT_EQ(spef::netlist_name("req_msg<31>", "<>"), "req_msg[31]");
    EXPECT_EQ(spef::netlist_name("req_msg\\<31\\>", "<>"), "req_msg<31>");
    EXPECT_EQ(spef::netlist_name("req_msg\\[31\\]", "[]"), "req_msg[31]");
    EXPECT_EQ(spef::netlist_name("req_msg<>", "<>"), "req_msg<>");
}

TEST(NetPins, HierarchicalPinThroughNameMap)
{
    const std::string netlist =
        "module inner (A, Y);\n"
        "input A;\n"
        "output Y;\n"
        "buf inner_cell (.A(A), .X(Y));\n"
        "endmodule\n"
        "module t (i, o);\n"
        "input i;\n"
        "output o;\n"
        "wire n;\n"
        "buf d (.A(i), .X(n));\n"
        "inner u1 (.A(n), .Y(o));\n"
        "endmodule\n";
    const std::string spef =
        "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
        "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
        "*NAME_MAP\n"               // 9
        "*5 u1/inner_cell\n"        // 10
        "*6 n\n"                    // 11
        "*D_NET *6 1\n"             // 12
        "*CONN\n"                   // 13
        "*I d:X O\n"                // 14
        "*I *5:A I\n"               // 15
        "*CAP\n"
        "1 *5:A 1\n"
        "*RES\n"
        "1 d:X *5:A 10\n"
        "*END\n";

    std::vector<rc::NetPin> pins = pins_of(netlist, spef, buffer_library());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[1].instance, "u1/inner_cell");
    EXPECT_EQ(pins[1].pin, "A");
    EXPECT_EQ(pins[1].cell, "buf");
    EXPECT_DOUBLE_EQ(pins[1].rise_capacitance, 1e-15);

    std::string wrong_pin = replaced(spef, "*I *5:A I", "*I *5:X I");
    EXPECT_NE(error_of([&] { pins_of(netlist, wrong_pin, buffer_library()); }).find("t.spef:15:"),
              std::string::npos);
}
