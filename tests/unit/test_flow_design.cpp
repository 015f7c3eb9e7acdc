// The calculator on what the flow writes: clocks, drives and loads from the
// SDC, tie-held pins and open outputs
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
#include "write/report.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <memory>
#include <optional>
#include <sstream>
#include <string>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

const liberty::Library& kit()
{
    static std::unique_ptr<liberty::Library> library;
    if (!library) {
        std::string path = arrivalcalc::testing::kit_liberty_path();
        EXPECT_FALSE(path.empty()) << "PDK_ROOT is not set";
        library = std::make_unique<liberty::Library>(liberty::read_liberty(path));
    }
    return *library;
}

timing::Analysis analyse(const std::string& verilog, const std::string& sdc, const std::string& spef = "")
{
    netlist::Netlist netlist = netlist::read_verilog_text(verilog, "t.v");
    timing::Constraints constraints = timing::read_constraints_text(sdc, "t.sdc", 1e-9, 1e-12);
    if (spef.empty())
        return timing::analyse(netlist, kit(), nullptr, constraints);
    spef::Spef parasitics = spef::read_spef_text(spef, "t.spef");
    return timing::analyse(netlist, kit(), &parasitics, constraints);
}

const timing::EdgeResult& edge_of(const timing::Analysis& analysis, const std::string& net,
                                  const std::string& from_pin, bool rising)
{
    const timing::NetResult* result = timing::find_net(analysis, net);
    EXPECT_NE(result, nullptr) << net;
    const timing::EdgeResult* edge = result ? timing::find_edge(*result, from_pin, rising) : nullptr;
    EXPECT_NE(edge, nullptr) << net << " from " << from_pin;
    static const timing::EdgeResult none;
    return edge ? *edge : none;
}

// 300 ohm and 60 fF from the driver node to a buf_1 at r:A, and 10 ohm on
// to the output port y when y_load is given
std::string spef_of(const std::string& net, const std::string& driver, const std::string& driver_node,
                    const std::optional<std::string>& y_load)
{
    return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"top\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
           "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
           "*D_NET " + net + " 60\n"
           "*CONN\n" + driver + "\n"
           "*I r:A I\n" + (y_load ? "*P y O" + *y_load + "\n" : "") +
           "*CAP\n"
           "1 " + net + ":1 30\n"
           "2 r:A 30\n"
           "*RES\n"
           "1 " + driver_node + " " + net + ":1 150\n"
           "2 " + net + ":1 r:A 150\n" + (y_load ? "3 " + net + ":1 y 10\n" : "") +
           "*END\n";
}

}  // namespace

// A port named in the SDC must be in the design, with the SDC's file and line
TEST(FlowDesign, SdcPortOutsideTheDesignFails)
{
    const std::string verilog = "module top (a, y);\ninput a;\noutput y;\n"
                                "sky130_fd_sc_hd__buf_1 u (.A(a), .X(y));\nendmodule\n";
    std::string message =
        error_of([&] { analyse(verilog, "set_input_transition 0.1 [get_ports a]\nset_load 0.01 [get_ports z]\n"); });
    EXPECT_NE(message.find("t.sdc:2: set_load: z is not a port of module top"), std::string::npos) << message;

    // a bit past the bus, and the whole bus itself
    const std::string bus = "module top (a, y);\ninput [1:0] a;\noutput y;\n"
                            "sky130_fd_sc_hd__nand2_1 u (.A(a[0]), .B(a[1]), .Y(y));\nendmodule\n";
    message = error_of([&] { analyse(bus, "set_input_transition 0.1 [get_ports {a[2]}]\n"); });
    EXPECT_NE(message.find("t.sdc:1: set_input_transition: a[2] is not a port"), std::string::npos) << message;
    EXPECT_EQ(error_of([&] { analyse(bus, "set_input_transition 0.1 [get_ports a]\n"); }), "");
}

// set_load is the port's capacitance in place of the SPEF's *L, and the
// whole load without a SPEF
TEST(FlowDesign, SetLoadReplacesThePortLoad)
{
    const std::string verilog = "module top (a, y);\ninput a;\noutput y;\nwire n;\n"
                                "sky130_fd_sc_hd__buf_2 d (.A(a), .X(n));\n"
                                "sky130_fd_sc_hd__buf_1 r (.A(n), .X());\n"
                                "assign y = n;\nendmodule\n";
    const std::string transition = "set_input_transition 0.1 [get_ports a]\n";
    std::string spef = spef_of("y", "*I d:X O", "d:X", " *L 5");

    double buffer = kit().find_cell("sky130_fd_sc_hd__buf_1")->find_pin("A")->capacitance_for(true);
    const timing::EdgeResult& from_spef = edge_of(analyse(verilog, transition, spef), "y", "A", true);
    EXPECT_NEAR(from_spef.pin_capacitance / femto, 5.0 + buffer / femto, 1e-9);

    const timing::EdgeResult& from_sdc =
        edge_of(analyse(verilog, transition + "set_load 0.02 [get_ports y]\n", spef), "y", "A", true);
    EXPECT_NEAR(from_sdc.pin_capacitance / femto, 20.0 + buffer / femto, 1e-9);

    const timing::EdgeResult& lumped =
        edge_of(analyse(verilog, transition + "set_load 0.02 [all_outputs]\n"), "y", "A", true);
    EXPECT_NEAR(lumped.total_capacitance / femto, 20.0 + buffer / femto, 1e-9);
}

// A port behind set_driving_cell is timed as the same cell placed in the
// design with that input slew
TEST(FlowDesign, DrivingCellMatchesTheCellPlaced)
{
    const std::string driven = "module top (a);\ninput a;\n"
                               "sky130_fd_sc_hd__buf_1 r (.A(a), .X());\nendmodule\n";
    const std::string placed = "module top (i);\ninput i;\nwire a;\n"
                               "sky130_fd_sc_hd__buf_2 d (.A(i), .X(a));\n"
                               "sky130_fd_sc_hd__buf_1 r (.A(a), .X());\nendmodule\n";
    std::string port_spef = spef_of("a", "*P a I", "a", std::nullopt);
    std::string cell_spef = spef_of("a", "*I d:X O", "d:X", std::nullopt);

    timing::Analysis by_port = analyse(driven,
                                       "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X "
                                       "-input_transition_rise 0.2 -input_transition_fall 0.15 [get_ports a]\n",
                                       port_spef);
    timing::Analysis by_cell = analyse(placed, "set_input_transition -rise 0.2 [get_ports i]\n"
                                               "set_input_transition -fall 0.15 [get_ports i]\n",
                                       cell_spef);
    for (bool rising : {true, false}) {
        const timing::EdgeResult& port = edge_of(by_port, "a", "", rising);
        const timing::EdgeResult& cell = edge_of(by_cell, "a", "A", rising);
        EXPECT_FALSE(port.failed) << port.failure;
        EXPECT_NEAR(port.input_slew / pico, (rising ? 200.0 : 150.0), 1e-9);
        EXPECT_NEAR(port.input_slew / pico, cell.input_slew / pico, 1e-3);
        EXPECT_NEAR(port.ceff.ceff / femto, cell.ceff.ceff / femto, 1e-3);
        EXPECT_NEAR(port.ceff.delay / pico, cell.ceff.delay / pico, 1e-3);
        EXPECT_NEAR(port.driver_pin_slew / pico, cell.driver_pin_slew / pico, 1e-3);
        ASSERT_EQ(port.loads.size(), 1u);
        EXPECT_NEAR(port.loads[0].wire_delay / pico, cell.loads[0].wire_delay / pico, 1e-3);
        EXPECT_GT(port.ceff.delay, 10 * pico);
    }

    std::ostringstream report;
    write::arc_report(by_port, report);
    EXPECT_NE(report.str().find("(input port, driving cell sky130_fd_sc_hd__buf_2 A -> X) rise"), std::string::npos)
        << report.str();
}

// Errors of a driving cell name the SDC's file and line
TEST(FlowDesign, DrivingCellErrors)
{
    const std::string verilog = "module top (a, y);\ninput a;\noutput y;\n"
                                "sky130_fd_sc_hd__buf_1 r (.A(a), .X(y));\nendmodule\n";
    auto drive = [&](const std::string& options) {
        return error_of([&] {
            analyse(verilog, "set_driving_cell " + options +
                                 " -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports a]\n");
        });
    };
    EXPECT_NE(drive("-lib_cell nokit_buf").find("t.sdc:1: driving cell nokit_buf is not in"), std::string::npos);
    EXPECT_NE(drive("-lib_cell sky130_fd_sc_hd__nand2_1").find("t.sdc:1: sky130_fd_sc_hd__nand2_1/Y has arcs from "
                                                               "more than one pin; give -from_pin"),
              std::string::npos);
    EXPECT_EQ(drive("-lib_cell sky130_fd_sc_hd__nand2_1 -from_pin B"), "");
    EXPECT_NE(drive("-lib_cell sky130_fd_sc_hd__buf_1 -pin A").find("t.sdc:1: sky130_fd_sc_hd__buf_1 has no output "
                                                                    "pin A"),
              std::string::npos);
}

// An ideal clock's transition is the slew at every pin of its network, up to
// the registers; a propagated clock is timed from its port's own slew
TEST(FlowDesign, IdealClockTransitionThroughItsNetwork)
{
    const std::string verilog = "module top (clk, d, q);\ninput clk;\ninput d;\noutput q;\nwire c1, c2;\n"
                                "sky130_fd_sc_hd__clkbuf_1 b (.A(clk), .X(c1));\n"
                                "sky130_fd_sc_hd__clkinv_1 i (.A(c1), .Y(c2));\n"
                                "sky130_fd_sc_hd__dfxtp_1 f (.CLK(c2), .D(d), .Q(q));\nendmodule\n";
    const std::string clock = "create_clock -name core -period 2 [get_ports clk]\n"
                              "set_clock_transition -rise 0.15 [get_clocks core]\n"
                              "set_clock_transition -fall 0.12 [get_clocks core]\n"
                              "set_input_transition 0.05 [all_inputs]\n";

    timing::Analysis ideal = analyse(verilog, clock);
    EXPECT_NEAR(edge_of(ideal, "clk", "", true).input_slew / pico, 150.0, 1e-9);
    EXPECT_NEAR(edge_of(ideal, "c1", "A", true).input_slew / pico, 150.0, 1e-9);
    // the inverter's rise comes from the clock's fall
    const timing::EdgeResult& inverter = edge_of(ideal, "c2", "A", true);
    EXPECT_NEAR(inverter.input_slew / pico, 120.0, 1e-9);
    EXPECT_EQ(inverter.ideal_clock, "core");
    EXPECT_NEAR(edge_of(ideal, "q", "CLK", true).input_slew / pico, 150.0, 1e-9);

    // propagated: the port's input transition, then computed slews
    timing::Analysis propagated = analyse(verilog, clock + "set_propagated_clock [get_clocks core]\n");
    EXPECT_NEAR(edge_of(propagated, "clk", "", true).input_slew / pico, 50.0, 1e-9);
    EXPECT_NEAR(edge_of(propagated, "c1", "A", true).input_slew / pico, 50.0, 1e-6);
    const timing::EdgeResult& flop = edge_of(propagated, "q", "CLK", true);
    EXPECT_EQ(flop.ideal_clock, "");
    EXPECT_NEAR(flop.input_slew / pico, edge_of(propagated, "c2", "A", true).driver_pin_slew / pico, 1e-6);
    EXPECT_GT(std::abs(flop.input_slew / pico - 150.0), 1.0);

    // an ideal clock with no transition for an edge the network needs
    std::string message = error_of([&] {
        analyse(verilog, "create_clock -name core -period 2 [get_ports clk]\n"
                         "set_clock_transition -rise 0.15 [get_clocks core]\n"
                         "set_input_transition 0.05 [all_inputs]\n");
    });
    EXPECT_NE(message.find("t.sdc:1: clock core is ideal and has no set_clock_transition for its fall"),
              std::string::npos)
        << message;
}

// A tie's output never switches, nor an output driven only from it; their
// arcs are listed and not timed, and the other inputs still are
TEST(FlowDesign, TieHeldArcsAreConstant)
{
    const std::string verilog = "module top (a, y, z);\ninput a;\noutput y, z;\nwire one, zero, held;\n"
                                "sky130_fd_sc_hd__conb_1 t (.HI(one), .LO(zero));\n"
                                "sky130_fd_sc_hd__nand2_1 g (.A(a), .B(one), .Y(y));\n"
                                "sky130_fd_sc_hd__inv_1 i (.A(zero), .Y(held));\n"
                                "sky130_fd_sc_hd__buf_1 b (.A(held), .X(z));\nendmodule\n";
    timing::Analysis analysis = analyse(verilog, "set_input_transition 0.1 [get_ports a]\n");
    EXPECT_EQ(analysis.failed_edges, 0);

    EXPECT_EQ(timing::find_net(analysis, "one")->constant, "t/HI (sky130_fd_sc_hd__conb_1, function 1)");
    const timing::EdgeResult& held = edge_of(analysis, "y", "B", true);
    EXPECT_EQ(held.constant, "t/HI (sky130_fd_sc_hd__conb_1, function 1)");
    const timing::EdgeResult& timed = edge_of(analysis, "y", "A", true);
    EXPECT_EQ(timed.constant, "");
    EXPECT_GT(timed.ceff.delay, 0.0);

    // through the inverter to the buffer
    EXPECT_EQ(timing::find_net(analysis, "held")->constant, "t/LO (sky130_fd_sc_hd__conb_1, function 0)");
    EXPECT_EQ(edge_of(analysis, "z", "A", false).constant, "t/LO (sky130_fd_sc_hd__conb_1, function 0)");

    std::ostringstream csv;
    write::arc_csv(analysis, csv);
    EXPECT_NE(csv.str().find("z,b/X,sky130_fd_sc_hd__buf_1,A,X,combinational,positive_unate,rise,,constant"),
              std::string::npos)
        << csv.str();
}

// An output connected to nothing is timed into its pin alone
TEST(FlowDesign, OpenOutputIsTimedIntoItsPin)
{
    const std::string verilog = "module top (a);\ninput a;\n"
                                "sky130_fd_sc_hd__buf_1 named (.A(a), .X());\n"
                                "sky130_fd_sc_hd__buf_1 unnamed (.A(a));\nendmodule\n";
    timing::Analysis analysis = analyse(verilog, "set_input_transition 0.1 [get_ports a]\n");
    for (const char* net : {"named/X", "unnamed/X"}) {
        const timing::NetResult* result = timing::find_net(analysis, net);
        ASSERT_NE(result, nullptr) << net;
        EXPECT_TRUE(result->open);
        const timing::EdgeResult& edge = edge_of(analysis, net, "A", true);
        EXPECT_FALSE(edge.failed) << edge.failure;
        EXPECT_EQ(edge.total_capacitance, 0.0);
        EXPECT_GT(edge.ceff.delay, 0.0);
    }

    // a net of the design may not take an open output's name
    const std::string clash = "module top (a);\ninput a;\nwire \\named/X ;\n"
                              "sky130_fd_sc_hd__buf_1 named (.A(a), .X());\n"
                              "sky130_fd_sc_hd__buf_1 other (.A(a), .X(\\named/X ));\nendmodule\n";
    std::string message = error_of([&] { analyse(clash, "set_input_transition 0.1 [get_ports a]\n"); });
    EXPECT_NE(message.find("t.v:4: open output named/X has the name of a net"), std::string::npos) << message;
}

// A pin on two ideal clocks' networks takes the larger transition, whichever
// clock has it
TEST(FlowDesign, TwoIdealClocksTakeTheLargerTransition)
{
    const std::string verilog = "module top (ca, cb, s, d, q);\ninput ca, cb, s, d;\noutput q;\nwire c;\n"
                                "sky130_fd_sc_hd__mux2_1 m (.A0(ca), .A1(cb), .S(s), .X(c));\n"
                                "sky130_fd_sc_hd__dfxtp_1 f (.CLK(c), .D(d), .Q(q));\nendmodule\n";
    for (auto [a, b] : {std::pair{0.1, 0.2}, std::pair{0.2, 0.1}}) {
        std::string sdc = "create_clock -name a -period 2 [get_ports ca]\n"
                          "create_clock -name b -period 3 [get_ports cb]\n"
                          "set_clock_transition " + std::to_string(a) + " [get_clocks a]\n"
                          "set_clock_transition " + std::to_string(b) + " [get_clocks b]\n"
                          "set_input_transition 0.05 [all_inputs -no_clocks]\n";
        timing::Analysis analysis = analyse(verilog, sdc);
        const timing::EdgeResult& flop = edge_of(analysis, "q", "CLK", true);
        EXPECT_NEAR(flop.input_slew / pico, 200.0, 1e-9) << a << " " << b;
        EXPECT_EQ(flop.ideal_clock, a > b ? "a" : "b");
    }
}
