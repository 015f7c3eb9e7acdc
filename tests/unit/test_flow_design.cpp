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

// A copy, so that it outlives an analysis made in the same expression
timing::EdgeResult edge_of(const timing::Analysis& analysis, const std::string& net, const std::string& from_pin,
                           bool rising)
{
    const timing::NetResult* result = timing::find_net(analysis, net);
    EXPECT_NE(result, nullptr) << net;
    const timing::EdgeResult* edge = result ? timing::find_edge(*result, from_pin, rising) : nullptr;
    EXPECT_NE(edge, nullptr) << net << " from " << from_pin;
    return edge ? *edge : timing::EdgeResult{};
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

// An ideal clock's transition is the slew at its registers' clock pins;
// the buffers of its network are timed at their own slews, from the port's
// input transition. A propagated clock's registers take the computed slew.
TEST(FlowDesign, IdealClockTransitionAtTheRegisters)
{
    const std::string verilog = "module top (clk, d, q);\ninput clk;\ninput d;\noutput q;\nwire c1, c2;\n"
                                "sky130_fd_sc_hd__clkbuf_1 b (.A(clk), .X(c1));\n"
                                "sky130_fd_sc_hd__clkinv_1 i (.A(c1), .Y(c2));\n"
                                "sky130_fd_sc_hd__dfxtp_1 f (.CLK(c2), .D(d), .Q(q));\nendmodule\n";
    const std::string clock = "create_clock -name core -period 2 [get_ports clk]\n"
                              "set_clock_transition -rise 0.15 [get_clocks core]\n"
                              "set_clock_transition -fall 0.12 [get_clocks core]\n";

    timing::Analysis ideal = analyse(verilog, clock + "set_input_transition 0.05 [all_inputs]\n");
    EXPECT_NEAR(edge_of(ideal, "clk", "", true).input_slew / pico, 50.0, 1e-9);
    EXPECT_NEAR(edge_of(ideal, "c1", "A", true).input_slew / pico, 50.0, 1e-6);
    const timing::EdgeResult& inverter = edge_of(ideal, "c2", "A", true);
    EXPECT_EQ(inverter.ideal_clock, "");
    EXPECT_NEAR(inverter.input_slew / pico, edge_of(ideal, "c1", "A", false).driver_pin_slew / pico, 1e-6);
    const timing::EdgeResult& flop = edge_of(ideal, "q", "CLK", true);
    EXPECT_NEAR(flop.input_slew / pico, 150.0, 1e-9);
    EXPECT_EQ(flop.ideal_clock, "core");

    // with no input transition the port takes the clock's own
    timing::Analysis port = analyse(verilog, clock + "set_input_transition 0.05 [get_ports d]\n");
    EXPECT_NEAR(edge_of(port, "clk", "", false).input_slew / pico, 120.0, 1e-9);
    EXPECT_EQ(edge_of(port, "clk", "", false).ideal_clock, "core");

    // propagated: the port's input transition, then computed slews
    timing::Analysis propagated =
        analyse(verilog, clock + "set_input_transition 0.05 [all_inputs]\nset_propagated_clock [get_clocks core]\n");
    const timing::EdgeResult& computed = edge_of(propagated, "q", "CLK", true);
    EXPECT_EQ(computed.ideal_clock, "");
    EXPECT_NEAR(computed.input_slew / pico, edge_of(propagated, "c2", "A", true).driver_pin_slew / pico, 1e-6);
    EXPECT_GT(std::abs(computed.input_slew / pico - 150.0), 1.0);

    // an ideal clock with no transition for the edge its registers need
    std::string message = error_of([&] {
        analyse(verilog, "create_clock -name core -period 2 [get_ports clk]\n"
                         "set_clock_transition -fall 0.12 [get_clocks core]\n"
                         "set_input_transition 0.05 [all_inputs]\n");
    });
    EXPECT_NE(message.find("t.sdc:1: clock core is ideal and has no set_clock_transition for its rise"),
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

// A driving cell with two timing groups from its pin (xor2 A to X) gives
// both, and the load keeps the worse slew, whichever transition is larger
TEST(FlowDesign, DrivingCellTimesEveryGroupOfItsPin)
{
    const std::string verilog = "module top (a);\ninput a;\n"
                                "sky130_fd_sc_hd__buf_1 r (.A(a), .X());\nendmodule\n";
    std::string spef = spef_of("a", "*P a I", "a", std::nullopt);
    for (auto [rise, fall] : {std::pair{0.05, 0.6}, std::pair{0.6, 0.05}}) {
        timing::Analysis analysis = analyse(
            verilog,
            "set_driving_cell -lib_cell sky130_fd_sc_hd__xor2_1 -pin X -from_pin A -input_transition_rise " +
                std::to_string(rise) + " -input_transition_fall " + std::to_string(fall) + " [get_ports a]\n",
            spef);
        const timing::NetResult* net = timing::find_net(analysis, "a");
        ASSERT_NE(net, nullptr);
        ASSERT_EQ(net->arcs.size(), 2u);
        EXPECT_EQ(net->arcs[0].timing_sense, "positive_unate");
        EXPECT_EQ(net->arcs[1].timing_sense, "negative_unate");

        // the buffer's rise starts at the worse rising far-end slew of the two groups
        double worst = 0.0;
        for (const timing::ArcResult& arc : net->arcs) {
            for (const timing::EdgeResult& edge : arc.edges) {
                EXPECT_FALSE(edge.failed) << edge.failure;
                if (edge.rising)
                    worst = std::max(worst, edge.loads.at(0).far_end_slew);
            }
        }
        EXPECT_NEAR(edge_of(analysis, "r/X", "A", true).input_slew / pico, worst / pico, 1e-9);

        // the negative group's rise comes from the input's fall
        const timing::EdgeResult& negative = net->arcs[1].edges.at(0);
        EXPECT_TRUE(negative.rising);
        EXPECT_NEAR(negative.input_slew / pico, fall * 1000.0, 1e-9);
    }
}

// set_load on an input port sits at its driver pin, and the report names
// where each output port's load came from
TEST(FlowDesign, PortLoadsOnBothSides)
{
    const std::string verilog = "module top (a);\ninput a;\n"
                                "sky130_fd_sc_hd__buf_1 r (.A(a), .X());\nendmodule\n";
    std::string spef = spef_of("a", "*P a I", "a", std::nullopt);
    const std::string drive = "set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y "
                              "-input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports a]\n";
    const timing::EdgeResult& bare = edge_of(analyse(verilog, drive, spef), "a", "", true);
    const timing::EdgeResult& loaded =
        edge_of(analyse(verilog, drive + "set_load 0.1 [get_ports a]\n", spef), "a", "", true);
    EXPECT_NEAR((loaded.total_capacitance - bare.total_capacitance) / femto, 100.0, 1e-9);
    EXPECT_GT(loaded.loads.at(0).far_end_slew, 1.5 * bare.loads.at(0).far_end_slew);

    // [all_outputs] is not an input's load
    const timing::EdgeResult& outputs_only =
        edge_of(analyse(verilog, drive + "set_load 0.1 [all_outputs]\n", spef), "a", "", true);
    EXPECT_EQ(outputs_only.total_capacitance, bare.total_capacitance);

    const std::string feed = "module top (a, y);\ninput a;\noutput y;\nwire n;\n"
                             "sky130_fd_sc_hd__buf_2 d (.A(a), .X(n));\n"
                             "sky130_fd_sc_hd__buf_1 r (.A(n), .X());\nassign y = n;\nendmodule\n";
    const std::string transition = "set_input_transition 0.1 [get_ports a]\n";
    auto source = [&](const std::string& sdc, const std::string& spef_text) {
        for (const timing::LoadResult& load : edge_of(analyse(feed, sdc, spef_text), "y", "A", true).loads) {
            if (load.pin.port())
                return load.port_load;
        }
        return std::string("no port load");
    };
    EXPECT_EQ(source(transition, spef_of("y", "*I d:X O", "d:X", "")), "none");
    EXPECT_EQ(source(transition, spef_of("y", "*I d:X O", "d:X", " *L 5")), "*L");
    EXPECT_EQ(source(transition + "set_load 0.01 [get_ports y]\n", spef_of("y", "*I d:X O", "d:X", " *L 5")),
              "set_load");

    std::ostringstream report;
    write::arc_report(analyse(feed, transition, spef_of("y", "*I d:X O", "d:X", "")), report);
    EXPECT_NE(report.str().find("port, load NONE GIVEN"), std::string::npos) << report.str();
}

// A generated clock on a load pin reaches that pin, not its neighbours on
// the net
TEST(FlowDesign, GeneratedClockOnALoadPin)
{
    const std::string verilog = "module top (clk, d, q, p);\ninput clk, d;\noutput q, p;\n"
                                "sky130_fd_sc_hd__dfxtp_1 f (.CLK(clk), .D(d), .Q(q));\n"
                                "sky130_fd_sc_hd__dfxtp_1 g (.CLK(clk), .D(d), .Q(p));\nendmodule\n";
    timing::Analysis analysis =
        analyse(verilog, "create_clock -name core -period 2 [get_ports clk]\n"
                         "set_clock_transition 0.1 [get_clocks core]\n"
                         "create_generated_clock -name half -source [get_ports clk] -divide_by 2 [get_pins g/CLK]\n"
                         "set_clock_transition 0.05 [get_clocks half]\n"
                         "set_input_transition 0.1 [get_ports d]\n");
    EXPECT_EQ(edge_of(analysis, "p", "CLK", true).ideal_clock, "core");
    EXPECT_NEAR(edge_of(analysis, "p", "CLK", true).input_slew / pico, 100.0, 1e-9);
    EXPECT_NEAR(edge_of(analysis, "q", "CLK", true).input_slew / pico, 100.0, 1e-9);

    // the larger wins, so a slower generated clock shows at g alone
    timing::Analysis slow =
        analyse(verilog, "create_clock -name core -period 2 [get_ports clk]\n"
                         "set_clock_transition 0.1 [get_clocks core]\n"
                         "create_generated_clock -name half -source [get_ports clk] -divide_by 2 [get_pins g/CLK]\n"
                         "set_clock_transition 0.3 [get_clocks half]\n"
                         "set_input_transition 0.1 [get_ports d]\n");
    EXPECT_EQ(edge_of(slow, "p", "CLK", true).ideal_clock, "half");
    EXPECT_NEAR(edge_of(slow, "q", "CLK", true).input_slew / pico, 100.0, 1e-9);
}

// Commands the design leaves without effect are listed with their reason
TEST(FlowDesign, CommandsWithoutEffectAreListed)
{
    const std::string verilog = "module top (clk, d, y);\ninput clk, d;\noutput y;\n"
                                "sky130_fd_sc_hd__dfxtp_1 f (.CLK(clk), .D(d), .Q(y));\nendmodule\n";
    timing::Analysis analysis = analyse(verilog, "create_clock -name core -period 2 [get_ports clk]\n"
                                                 "set_propagated_clock [get_clocks core]\n"
                                                 "set_clock_transition 0.1 [get_clocks core]\n"
                                                 "set_input_transition 0.1 [get_ports {d y clk}]\n"
                                                 "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 "
                                                 "-input_transition_rise 0.1 -input_transition_fall 0.1 "
                                                 "[get_ports d]\n");
    std::ostringstream report;
    write::unused_constraints(timing::read_constraints_text("", "empty.sdc"), analysis, report);
    const std::string text = report.str();
    EXPECT_NE(text.find("set_clock_transition"), std::string::npos) << text;
    EXPECT_NE(text.find("clock core is propagated"), std::string::npos) << text;
    EXPECT_NE(text.find("t.sdc line 4: names output y"), std::string::npos) << text;
    EXPECT_NE(text.find("t.sdc line 4: set_driving_cell drives 1 of its ports"), std::string::npos) << text;
}

// Netlist faults found while timing name the file and line
TEST(FlowDesign, DesignErrorsNameTheLine)
{
    const std::string transition = "set_input_transition 0.1 [all_inputs]\n";
    std::string message = error_of([&] {
        analyse("module top (a);\ninput a;\nwire n;\nsky130_fd_sc_hd__buf_1 r (.A(n), .X());\nendmodule\n",
                transition);
    });
    EXPECT_NE(message.find("t.v:4: net n has loads and no driver (r/A)"), std::string::npos) << message;

    message = error_of([&] {
        analyse("module top (a);\ninput a;\nwire n;\nsky130_fd_sc_hd__nand2_1 g (.A(a), .Y(n));\n"
                "sky130_fd_sc_hd__buf_1 r (.A(n), .X());\nendmodule\n",
                transition);
    });
    EXPECT_NE(message.find("t.v:4: g.B starts a delay arc of sky130_fd_sc_hd__nand2_1 but is not connected"),
              std::string::npos)
        << message;

    message = error_of([&] {
        analyse("module top (a);\ninput a;\nwire m, n;\nsky130_fd_sc_hd__nand2_1 g (.A(a), .B(n), .Y(m));\n"
                "sky130_fd_sc_hd__buf_1 r (.A(m), .X(n));\nendmodule\n",
                transition);
    });
    EXPECT_NE(message.find("t.v:"), std::string::npos) << message;
    EXPECT_NE(message.find("a loop through delay arcs holds the nets"), std::string::npos) << message;
}

// A constant arc is labelled without an input edge, and the CSV names the tie
TEST(FlowDesign, ConstantRowsNameTheTie)
{
    const std::string verilog = "module top (z);\noutput z;\nwire one;\n"
                                "sky130_fd_sc_hd__conb_1 t (.HI(one));\n"
                                "sky130_fd_sc_hd__buf_1 b (.A(one), .X(z));\nendmodule\n";
    timing::Analysis analysis = analyse(verilog, "");
    std::ostringstream report;
    write::arc_report(analysis, report);
    EXPECT_NE(report.str().find("arc A -> X fall, combinational, positive_unate\n"), std::string::npos)
        << report.str();

    std::ostringstream csv;
    write::arc_csv(analysis, csv);
    const std::string tie = "t/HI (sky130_fd_sc_hd__conb_1, function 1)";
    EXPECT_NE(csv.str().find("one,t/HI,sky130_fd_sc_hd__conb_1,,HI,,,,,constant,"), std::string::npos) << csv.str();
    EXPECT_NE(csv.str().find(",\"" + tie + "\",,\n"), std::string::npos) << csv.str();
}

// A SPEF with its own divider and bus delimiter times the same as one with
// the netlist's own spelling
TEST(FlowDesign, SpefDividerAndBusDelimiter)
{
    const std::string verilog = "module sub (i, o);\ninput i;\noutput o;\n"
                                "sky130_fd_sc_hd__buf_2 c (.A(i), .X(o));\nendmodule\n"
                                "module top (a, y);\ninput [1:0] a;\noutput y;\nwire w;\n"
                                "sub u1 (.i(a[1]), .o(w));\n"
                                "sky130_fd_sc_hd__buf_1 r (.A(w), .X(y));\nendmodule\n";
    auto spef = [](const std::string& divider, const std::string& delimiter, const std::string& cell,
                   const std::string& port) {
        return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"top\"\n*DIVIDER " + divider +
               "\n*DELIMITER :\n*BUS_DELIMITER " + delimiter + "\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
               "*NAME_MAP\n*1 " + cell + "\n"
               "*D_NET w 40\n*CONN\n*I *1:X O\n*I r:A I\n*CAP\n1 *1:X 20\n2 r:A 20\n*RES\n1 *1:X r:A 500\n*END\n"
               "*D_NET " + port + " 5\n*CONN\n*P " + port + " I\n*I u1" + divider + "c:A I\n*CAP\n1 " + port +
               " 5\n*RES\n1 " + port + " u1" + divider + "c:A 10\n*END\n";
    };
    const std::string sdc = "set_input_transition 0.1 [get_ports a]\n";
    timing::Analysis slash = analyse(verilog, sdc, spef("/", "[ ]", "u1/c", "a[1]"));
    timing::Analysis dot = analyse(verilog, sdc, spef(".", "< >", "u1.c", "a<1>"));

    for (bool rising : {true, false}) {
        timing::EdgeResult one = edge_of(slash, "w", "A", rising);
        timing::EdgeResult other = edge_of(dot, "w", "A", rising);
        EXPECT_GT(one.wire_capacitance, 0.0);
        EXPECT_EQ(one.ceff.delay, other.ceff.delay);
        EXPECT_EQ(one.loads.at(0).wire_delay, other.loads.at(0).wire_delay);
        EXPECT_TRUE(timing::find_net(dot, "a[1]")->parasitics);
    }
    EXPECT_EQ(timing::find_net(dot, "w")->driver.name(), "u1.c/X");
}
