#include "spef/spef.h"
#include "write/report.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>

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

// small_net with another total written on *D_NET
std::string with_total(const std::string& total)
{
    std::string text = header() + small_net;
    text.replace(text.find("*D_NET w 0.5"), 12, "*D_NET w " + total);
    return text;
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

TEST(Spef, RepeatedCapacitorIdNamesLine)
{
    std::string text = header() + small_net;
    text.replace(text.find("2 r:A 0.25"), 10, "1 r:A 0.25");
    std::string message = error_of([&] { read(text); });
    EXPECT_NE(message.find("t.spef:20: capacitor id 1 repeated in net w, first at line 19"), std::string::npos)
        << message;

    std::string third = header() + small_net;
    third.replace(third.find("*RES"), 4, "3 d:X 0.1\n3 r:A 0.1\n*RES");
    message = error_of([&] { read(third); });
    EXPECT_NE(message.find("t.spef:22: capacitor id 3 repeated"), std::string::npos) << message;
}

TEST(Spef, RepeatedResistorIdNamesLine)
{
    std::string text = header() + small_net;
    text.replace(text.find("1 d:X r:A 2"), 11, "1 d:X w:1 1\n1 w:1 r:A 1");
    std::string message = error_of([&] { read(text); });
    EXPECT_NE(message.find("t.spef:23: resistor id 1 repeated in net w, first at line 22"), std::string::npos)
        << message;
}

// small_net already has a capacitor and a resistor numbered 1
TEST(Spef, SameIdInTwoNetsIsAccepted)
{
    std::string second = small_net;
    second.replace(second.find("*D_NET w"), 8, "*D_NET v");
    spef::Spef parsed;
    EXPECT_EQ(error_of([&] { parsed = read(header() + small_net + second); }), "");
    ASSERT_EQ(parsed.nets.size(), 2u);
    EXPECT_EQ(parsed.nets[1].capacitors[0].id, 1);
    EXPECT_EQ(parsed.nets[1].resistors[0].id, 1);
}

TEST(Spef, CapacitorSumOfSmallNet)
{
    spef::Net net = read(header() + small_net).nets.at(0);
    EXPECT_NEAR(net.capacitor_sum, 0.5e-12, 1e-24);
    EXPECT_FALSE(spef::total_differs(net));
}

// capacitors sum to 0.5
TEST(Spef, TotalFlaggedJustPastOnePercent)
{
    EXPECT_FALSE(spef::total_differs(read(with_total("0.505")).nets.at(0)));
    EXPECT_FALSE(spef::total_differs(read(with_total("0.495")).nets.at(0)));
    EXPECT_TRUE(spef::total_differs(read(with_total("0.5055")).nets.at(0)));
    EXPECT_TRUE(spef::total_differs(read(with_total("0.4945")).nets.at(0)));
}

TEST(Spef, TotalWithoutCapacitorsFlagged)
{
    std::string capacitors = "*CAP\n1 d:X 0.25\n2 r:A 0.25\n";
    std::string text = header() + small_net;
    text.replace(text.find(capacitors), capacitors.size(), "");
    spef::Net net = read(text).nets.at(0);
    EXPECT_EQ(net.capacitor_sum, 0.0);
    EXPECT_TRUE(spef::total_differs(net));
}

// w and v share one 0.125 coupling capacitor, which both nets list
TEST(Spef, CouplingCapacitorSummedOnce)
{
    std::string text = header() +
                       "*D_NET w 0.625\n"
                       "*CONN\n"
                       "*I d:X O\n"
                       "*I r:A I\n"
                       "*CAP\n"
                       "1 d:X 0.25\n"
                       "2 r:A 0.25\n"
                       "3 r:A v:1 0.125\n"
                       "*RES\n"
                       "1 d:X r:A 2\n"
                       "*END\n"
                       "*D_NET v 0.225\n"
                       "*CONN\n"
                       "*I e:X O\n"
                       "*I s:A I\n"
                       "*CAP\n"
                       "1 v:1 0.1\n"
                       "3 v:1 r:A 0.125\n"
                       "*RES\n"
                       "1 e:X v:1 1\n"
                       "2 v:1 s:A 1\n"
                       "*END\n";
    spef::Spef parsed = read(text);
    EXPECT_NEAR(parsed.nets.at(0).capacitor_sum, 0.625e-12, 1e-24);
    EXPECT_NEAR(parsed.nets.at(1).capacitor_sum, 0.225e-12, 1e-24);
    EXPECT_FALSE(spef::total_differs(parsed.nets.at(0)));
    EXPECT_FALSE(spef::total_differs(parsed.nets.at(1)));

    std::string doubled = text;
    doubled.replace(doubled.find("*D_NET w 0.625"), 14, "*D_NET w 0.750");
    EXPECT_TRUE(spef::total_differs(read(doubled).nets.at(0)));

    std::string ground_only = text;
    ground_only.replace(ground_only.find("*D_NET w 0.625"), 14, "*D_NET w 0.500");
    EXPECT_TRUE(spef::total_differs(read(ground_only).nets.at(0)));
}

TEST(Spef, PinLoadsStayOutOfSum)
{
    std::string text = header() + small_net;
    text.replace(text.find("*I r:A I"), 8, "*I r:A I *L 0.1");
    spef::Net net = read(text).nets.at(0);
    EXPECT_NEAR(net.capacitor_sum, 0.5e-12, 1e-24);
    EXPECT_FALSE(spef::total_differs(net));
}

TEST(Spef, LessonTotalAgreesWithCapacitors)
{
    spef::Spef parsed = spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    const spef::Net& net = parsed.nets.at(0);
    EXPECT_NEAR(net.capacitor_sum, 0.1724e-12, 1e-20);
    EXPECT_FALSE(spef::total_differs(net));
}

namespace {

timing::Analysis one_net_analysis(double total, double sum, bool differs)
{
    timing::NetResult net;
    net.net = "w";
    net.driver = {"d", "X", "buf", nullptr};
    net.parasitics = true;
    net.spef_total = total;
    net.spef_capacitor_sum = sum;
    net.spef_total_differs = differs;
    timing::ArcResult arc;
    arc.from_pin = "A";
    arc.to_pin = "X";
    arc.edges.resize(1);
    net.arcs.push_back(arc);

    timing::Analysis analysis;
    analysis.nets.push_back(net);
    return analysis;
}

std::string text_report(const timing::Analysis& analysis)
{
    std::ostringstream out;
    write::arc_report(analysis, out);
    return out.str();
}

std::vector<std::string> csv_lines(const timing::Analysis& analysis)
{
    std::ostringstream out;
    write::arc_csv(analysis, out);
    std::istringstream in(out.str());
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

}  // namespace

TEST(SpefReport, DifferingTotalPrintedBothWays)
{
    std::string above = text_report(one_net_analysis(0.19e-12, 0.1724e-12, true));
    EXPECT_NE(above.find("\n  SPEF *D_NET total 0.1900 pF differs from its capacitors' sum 0.1724 pF by +10.2%\n"),
              std::string::npos)
        << above;

    std::string below = text_report(one_net_analysis(0.17e-12, 0.1724e-12, true));
    EXPECT_NE(below.find("total 0.1700 pF differs from its capacitors' sum 0.1724 pF by -1.4%\n"),
              std::string::npos)
        << below;

    std::string agreeing = text_report(one_net_analysis(0.1724e-12, 0.1724e-12, false));
    EXPECT_EQ(agreeing.find("SPEF *D_NET"), std::string::npos) << agreeing;
}

TEST(SpefReport, CsvEndsWithSumAndFlag)
{
    std::vector<std::string> flagged = csv_lines(one_net_analysis(0.19e-12, 0.1724e-12, true));
    ASSERT_EQ(flagged.size(), 2u);
    std::string ending = ",spef_capacitor_sum_fF,spef_total_flagged";
    EXPECT_EQ(flagged[0].substr(flagged[0].size() - ending.size()), ending);
    EXPECT_EQ(flagged[0].find("net,driver,driver_cell,"), 0u);
    EXPECT_EQ(flagged[1].substr(flagged[1].size() - 8), ",172.4,1");
    EXPECT_EQ(std::count(flagged[0].begin(), flagged[0].end(), ','),
              std::count(flagged[1].begin(), flagged[1].end(), ','));

    std::vector<std::string> agreeing = csv_lines(one_net_analysis(0.1724e-12, 0.1724e-12, false));
    EXPECT_EQ(agreeing[1].substr(agreeing[1].size() - 8), ",172.4,0");
}
