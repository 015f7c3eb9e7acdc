#include "spef/spef.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

std::string header(const std::string& time = "1 NS", const std::string& capacitance = "1 PF",
                   const std::string& resistance = "1 KOHM")
{
    return "*SPEF \"IEEE 1481-1998\"\n"
           "*DESIGN \"t\"\n"
           "*DATE \"\"\n"
           "*VENDOR \"v\"\n"
           "*PROGRAM \"p\"\n"
           "*VERSION \"1\"\n"
           "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
           "*DIVIDER /\n"
           "*DELIMITER :\n"
           "*BUS_DELIMITER [ ]\n"
           "*T_UNIT " + time + "\n"
           "*C_UNIT " + capacitance + "\n"
           "*R_UNIT " + resistance + "\n";
}

// header is lines 1 to 13
const std::string small_net =
    "*D_NET w 0.5\n"            // 14
    "*CONN\n"                   // 15
    "*I d:X O\n"                // 16
    "*I r:A I\n"                // 17
    "*CAP\n"                    // 18
    "1 d:X 0.25\n"              // 19
    "2 r:A 0.25\n"              // 20
    "*RES\n"                    // 21
    "1 d:X r:A 2\n"             // 22
    "*END\n";                   // 23

spef::Spef read(const std::string& text)
{
    return spef::read_spef_text(text, "t.spef");
}

}  // namespace

TEST(Spef, UnitScaleEveryAllowedUnit)
{
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*T_UNIT", 1, "NS"), 1e-9);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*T_UNIT", 1, "PS"), 1e-12);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*C_UNIT", 1, "PF"), 1e-12);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*C_UNIT", 1, "FF"), 1e-15);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*R_UNIT", 1, "OHM"), 1.0);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*R_UNIT", 1, "KOHM"), 1e3);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*L_UNIT", 1, "HENRY"), 1.0);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*L_UNIT", 1, "MH"), 1e-3);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*L_UNIT", 1, "UH"), 1e-6);
    EXPECT_DOUBLE_EQ(*spef::unit_scale("*T_UNIT", 10, "PS"), 1e-11);
}

TEST(Spef, UnitScaleRefusesOtherUnits)
{
    EXPECT_FALSE(spef::unit_scale("*T_UNIT", 1, "US"));
    EXPECT_FALSE(spef::unit_scale("*C_UNIT", 1, "NF"));
    EXPECT_FALSE(spef::unit_scale("*R_UNIT", 1, "MOHM"));
    EXPECT_FALSE(spef::unit_scale("*R_UNIT", 1, "kohm"));
    EXPECT_FALSE(spef::unit_scale("*R_UNIT", 1, "PF"));
    EXPECT_FALSE(spef::unit_scale("*L_UNIT", 1, "NH"));
    EXPECT_FALSE(spef::unit_scale("*R_UNIT", 0, "OHM"));
}

// 0.25 capacitance units on each end, a 2-unit resistor, 0.5 total
TEST(Spef, ValuesConvertedByHeaderUnits)
{
    struct Case {
        std::string capacitance_unit;
        std::string resistance_unit;
        double farads;
        double ohms;
    };
    const Case cases[] = {
        {"1 PF", "1 KOHM", 0.25e-12, 2e3},
        {"1 FF", "1 OHM", 0.25e-15, 2.0},
        {"2 FF", "0.5 KOHM", 0.5e-15, 1e3},
    };
    for (const Case& test : cases) {
        spef::Spef parsed = read(header("1 NS", test.capacitance_unit, test.resistance_unit) + small_net);
        const spef::Net& net = parsed.nets.at(0);
        EXPECT_NEAR(net.capacitors[0].value, test.farads, test.farads * 1e-12) << test.capacitance_unit;
        EXPECT_NEAR(net.total_capacitance, 2 * test.farads, test.farads * 1e-12);
        EXPECT_NEAR(net.resistors[0].value, test.ohms, test.ohms * 1e-12) << test.resistance_unit;
    }
}

TEST(Spef, TimeAndInductanceUnits)
{
    EXPECT_DOUBLE_EQ(read(header("1 NS") + small_net).units.time, 1e-9);
    EXPECT_DOUBLE_EQ(read(header("1 PS") + small_net).units.time, 1e-12);
    EXPECT_DOUBLE_EQ(read(header("100 PS") + small_net).units.time, 1e-10);
    EXPECT_DOUBLE_EQ(read(header() + "*L_UNIT 1 HENRY\n" + small_net).units.inductance, 1.0);
    EXPECT_DOUBLE_EQ(read(header() + "*L_UNIT 1 MH\n" + small_net).units.inductance, 1e-3);
    EXPECT_DOUBLE_EQ(read(header() + "*L_UNIT 1 UH\n" + small_net).units.inductance, 1e-6);
}

TEST(Spef, DisallowedUnitNamesFileAndLine)
{
    EXPECT_NE(error_of([] { read(header("1 US") + small_net); }).find("t.spef:11:"), std::string::npos);
    EXPECT_NE(error_of([] { read(header("1 NS", "1 NF") + small_net); }).find("t.spef:12:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read(header("1 NS", "1 PF", "1 MOHM") + small_net); }).find("t.spef:13:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read(header("1 NS", "1 PF", "0 KOHM") + small_net); }).find("t.spef:13:"),
              std::string::npos);
    EXPECT_EQ(error_of([] { read(header("1 NS", "1 PF", "0.001 KOHM") + small_net); }), "");
}

TEST(Spef, HeaderFieldsAndNet)
{
    spef::Spef parsed = read(header() + small_net);
    EXPECT_EQ(parsed.design, "t");
    EXPECT_EQ(parsed.design_flow, std::vector<std::string>{"PIN_CAP NONE"});
    EXPECT_EQ(parsed.divider, '/');
    EXPECT_EQ(parsed.delimiter, ':');
    EXPECT_EQ(parsed.bus_delimiter, "[]");

    const spef::Net& net = parsed.nets.at(0);
    EXPECT_EQ(net.name, "w");
    EXPECT_EQ(net.line, 14);
    ASSERT_EQ(net.connections.size(), 2u);
    EXPECT_EQ(net.connections[0].name, "d:X");
    EXPECT_EQ(net.connections[0].direction, 'O');
    EXPECT_EQ(net.connections[1].direction, 'I');
    EXPECT_EQ(net.resistors[0].node_1, "d:X");
    EXPECT_EQ(net.resistors[0].node_2, "r:A");
    EXPECT_EQ(net.resistors[0].line, 22);
}

TEST(Spef, NameMapUsedEverywhere)
{
    std::string text = header() +
                       "*NAME_MAP\n"
                       "*1 w\n"
                       "*2 d\n"
                       "*3 r\n"
                       "*4 other\n"
                       "*D_NET *1 0.5\n"
                       "*CONN\n"
                       "*I *2:X O\n"
                       "*I *3:A I\n"
                       "*CAP\n"
                       "1 *2:X 0.25\n"
                       "2 *1:1 0.25\n"
                       "3 *1:1 *4:7 0.125\n"
                       "*RES\n"
                       "1 *2:X *1:1 1\n"
                       "2 *1:1 *3:A 1\n"
                       "*END\n";
    spef::Spef parsed = read(text);
    const spef::Net& net = parsed.nets.at(0);
    EXPECT_EQ(net.name, "w");
    EXPECT_EQ(net.connections[0].name, "d:X");
    EXPECT_EQ(net.capacitors[1].node, "w:1");
    EXPECT_EQ(net.capacitors[2].other_node, "other:7");
    EXPECT_EQ(net.resistors[1].node_2, "r:A");
    EXPECT_EQ(parsed.find_net("w"), &net);
}

TEST(Spef, NameMapMissingEntry)
{
    std::string text = header() + "*NAME_MAP\n*1 w\n*D_NET *2 0.5\n*END\n";
    EXPECT_NE(error_of([&] { read(text); }).find("t.spef:16: name map has no entry *2"),
              std::string::npos);
}

TEST(Spef, ConnectionFields)
{
    std::string text = header() +
                       "*PORTS\n"
                       "in I *C 0 0\n"
                       "*D_NET w 0.5\n"
                       "*CONN\n"
                       "*P in I *C 1.5 -2 *L 0.003\n"
                       "*I r:A I *C 3 4 *L 0.002 *D sky130_fd_sc_hd__buf_1\n"
                       "*N w:1 *C 2 2\n"
                       "*CAP\n"
                       "1 in 0.5\n"
                       "*END\n";
    spef::Spef parsed = read(text);
    const spef::Net& net = parsed.nets.at(0);
    EXPECT_TRUE(net.connections[0].port);
    EXPECT_NEAR(*net.connections[0].load, 3e-15, 1e-24);
    EXPECT_NEAR(*net.connections[1].load, 2e-15, 1e-24);
    EXPECT_EQ(net.connections[1].driving_cell, "sky130_fd_sc_hd__buf_1");
    EXPECT_EQ(parsed.ports.at(0).name, "in");
}

TEST(Spef, CouplingCapacitorKeepsBothNodes)
{
    std::string text = header() + "*D_NET w 0.5\n*CONN\n*I d:X O\n*CAP\n1 d:X v:3 0.5\n*END\n";
    spef::Spef parsed = read(text);
    const spef::Capacitor& capacitor = parsed.nets.at(0).capacitors.at(0);
    EXPECT_EQ(capacitor.node, "d:X");
    EXPECT_EQ(capacitor.other_node, "v:3");
    EXPECT_NEAR(capacitor.value, 0.5e-12, 1e-24);
}

TEST(Spef, GarbledLineNamesFileAndLine)
{
    std::string text = header() + small_net;
    text.replace(text.find("1 d:X r:A 2"), 11, "1 d:X r:A 2x");
    EXPECT_NE(error_of([&] { read(text); }).find("t.spef:22:"), std::string::npos);

    std::string missing_value = header() + small_net;
    missing_value.replace(missing_value.find("2 r:A 0.25"), 10, "2 r:A");
    EXPECT_NE(error_of([&] { read(missing_value); }).find("t.spef:20:"), std::string::npos);

    std::string bad_direction = header() + small_net;
    bad_direction.replace(bad_direction.find("*I r:A I"), 8, "*I r:A X");
    EXPECT_NE(error_of([&] { read(bad_direction); }).find("t.spef:17:"), std::string::npos);
}

TEST(Spef, TruncatedFileNamesFileAndLine)
{
    std::string text = header() + small_net;
    std::string cut = text.substr(0, text.find("*END"));
    std::string message = error_of([&] { read(cut); });
    EXPECT_NE(message.find("t.spef:22:"), std::string::npos) << message;
    EXPECT_NE(message.find("opened at line 14"), std::string::npos) << message;

    std::string header_only = header().substr(0, header().find("*R_UNIT"));
    EXPECT_NE(error_of([&] { read(header_only); }).find("t.spef:12: header has no *R_UNIT"),
              std::string::npos);

    EXPECT_NE(error_of([] { read(""); }).find("t.spef:1:"), std::string::npos);
}

TEST(Spef, UnknownConstructNamesFileAndLine)
{
    std::string keyword = header() + small_net;
    keyword.replace(keyword.find("*CAP"), 4, "*CAPS");
    EXPECT_NE(error_of([&] { read(keyword); }).find("t.spef:18: unknown keyword *CAPS"),
              std::string::npos);

    std::string field = header() + small_net;
    field.replace(field.find("*I r:A I"), 8, "*I r:A I *X 1");
    EXPECT_NE(error_of([&] { read(field); }).find("t.spef:17:"), std::string::npos);

    std::string induction = header() + small_net;
    induction.replace(induction.find("*END"), 4, "*INDUC\n1 d:X r:A 1\n*END");
    EXPECT_NE(error_of([&] { read(induction); }).find("t.spef:23: *INDUC is not supported"),
              std::string::npos);

    std::string triplet = header() + small_net;
    triplet.replace(triplet.find("1 d:X 0.25"), 10, "1 d:X 0.2:0.25:0.3");
    EXPECT_NE(error_of([&] { read(triplet); }).find("t.spef:19:"), std::string::npos);

    std::string stray = header() + small_net + "1 d:X 0.1\n";
    EXPECT_NE(error_of([&] { read(stray); }).find("t.spef:24:"), std::string::npos);
}

TEST(Spef, SectionsOutOfOrder)
{
    std::string text = header() + small_net;
    text.replace(text.find("*CONN"), 5, "*RES\n1 d:X r:A 1\n*CONN");
    EXPECT_NE(error_of([&] { read(text); }).find("t.spef:17: *CONN out of order"), std::string::npos);
}

TEST(Spef, CommentsAreIgnored)
{
    std::string text = "// first\n" + header() + "/* two\nlines */\n" + small_net;
    spef::Spef parsed = read(text);
    EXPECT_EQ(parsed.nets.at(0).line, 17);
}

TEST(Spef, SplitPin)
{
    spef::PinName name = spef::split_pin("u1/u2:A", ':');
    EXPECT_EQ(name.instance, "u1/u2");
    EXPECT_EQ(name.pin, "A");
    spef::PinName escaped = spef::split_pin("a\\[3\\]:Y", ':');
    EXPECT_EQ(escaped.instance, "a[3]");
    EXPECT_EQ(escaped.pin, "Y");
    EXPECT_EQ(spef::split_pin("clk", ':').instance, "");
}
