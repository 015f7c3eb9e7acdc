// A search or fit that throws fails its own arc edge, not the run
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
#include "write/report.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <sstream>
#include <string>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

// inv and buffer have slopes of 600 ohm in delay and 900 ohm in slew over
// every load interval. inv_zero_slew is inv with a rise_transition of 0 at
// 50 fF and -10 ps at 100 fF, so any rising load past 50 fF reads a slew
// at or below zero.
const std::string cell_tables =
    "        cell_rise (grid) { values (\"0.020, 0.044, 0.074\", \"0.050, 0.074, 0.104\"); }\n"
    "        cell_fall (grid) { values (\"0.020, 0.044, 0.074\", \"0.050, 0.074, 0.104\"); }\n"
    "        fall_transition (grid) { values (\"0.020, 0.056, 0.101\", \"0.040, 0.076, 0.121\"); }\n";

const std::string good_rise =
    "        rise_transition (grid) { values (\"0.020, 0.056, 0.101\", \"0.040, 0.076, 0.121\"); }\n";
const std::string zero_rise =
    "        rise_transition (grid) { values (\"0.020, 0, -0.010\", \"0.040, 0, -0.010\"); }\n";

std::string cell(const std::string& name, const std::string& output, const std::string& sense,
                 const std::string& rise)
{
    return "  cell (" + name + ") {\n"
           "    pin (A) { direction : input; capacitance : 0.002; }\n"
           "    pin (" + output + ") {\n"
           "      direction : output;\n"
           "      timing () {\n"
           "        related_pin : \"A\"; timing_sense : " + sense + ";\n" +
           cell_tables + rise +
           "      }\n"
           "    }\n"
           "  }\n";
}

const std::string library_text =
    "library (failures) {\n"
    "  delay_model : table_lookup;\n"
    "  time_unit : \"1ns\";\n"
    "  capacitive_load_unit (1, pf);\n"
    "  voltage_unit : \"1V\";\n"
    "  pulling_resistance_unit : \"1kohm\";\n"
    "  nom_voltage : 1.8;\n"
    "  lu_table_template (grid) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"0.01, 0.1\");\n"
    "    index_2 (\"0.01, 0.05, 0.1\");\n"
    "  }\n" +
    cell("inv", "Y", "negative_unate", good_rise) + cell("inv_zero_slew", "Y", "negative_unate", zero_rise) +
    cell("buffer", "X", "positive_unate", good_rise) + "}\n";

// 50 fF of wire and 2 fF of buffer's pin behind 200 ohm
const std::string spef_text =
    "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"failures\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
    "*D_NET n0 50\n"
    "*CONN\n"
    "*I d0:Y O\n"
    "*I r0:A I\n"
    "*CAP\n"
    "1 d0:Y 25\n"
    "2 r0:A 25\n"
    "*RES\n"
    "1 d0:Y r0:A 200\n"
    "*END\n";

const std::string constraints_text = "set_input_transition 0.01 [get_ports a]\n";

// d0 drives r0, whose output is left open or drives the port y
std::string netlist_text(const std::string& driver, bool receiver_drives_port)
{
    return std::string("module failures (a") + (receiver_drives_port ? ", y" : "") + ");\n" +
           "input a;\n" + (receiver_drives_port ? "output y;\n" : "") + "wire n0;\n" + driver +
           " d0 (.A(a), .Y(n0));\n" + "buffer r0 (.A(n0), .X(" + (receiver_drives_port ? "y" : "") + "));\n" +
           "endmodule\n";
}

struct FailureCase {
    liberty::Library library;
    netlist::Netlist design;
    spef::Spef parasitics;
    timing::Constraints constraints;

    timing::Analysis analyse() const { return timing::analyse(design, library, &parasitics, constraints); }
};

FailureCase case_of(const std::string& driver, bool receiver_drives_port)
{
    FailureCase result{liberty::read_liberty_text(library_text, "failures.lib"),
                       netlist::read_verilog_text(netlist_text(driver, receiver_drives_port), "failures.v"),
                       spef::read_spef_text(spef_text, "failures.spef"),
                       {}};
    result.constraints =
        timing::read_constraints_text(constraints_text, "failures.sdc", result.library.time_unit);
    return result;
}

const timing::EdgeResult* port_edge(const timing::Analysis& analysis, bool rising)
{
    const timing::NetResult* net = timing::find_net(analysis, "a");
    return net ? timing::find_edge(*net, "", rising) : nullptr;
}

}  // namespace

TEST(CalculateFailures, HealthyDriverFailsNothing)
{
    timing::Analysis analysis;
    ASSERT_EQ(error_of([&] { analysis = case_of("inv", true).analyse(); }), "");
    EXPECT_EQ(analysis.failed_edges, 0);
    const timing::NetResult* net = timing::find_net(analysis, "n0");
    ASSERT_NE(net, nullptr);
    for (bool rising : {true, false}) {
        const timing::EdgeResult* edge = timing::find_edge(*net, "A", rising);
        ASSERT_NE(edge, nullptr);
        EXPECT_FALSE(edge->failed) << edge->failure;
        EXPECT_TRUE(edge->ceff.converged);
    }
}

// The rise of inv_zero_slew reads a negative table slew at 52 fF, so its
// fit throws. The port's fall edge, which launches that rise, is timed, and
// its load shows that the receiver's arc failed.
TEST(CalculateFailures, ThrowingFitFailsItsEdgeOnly)
{
    FailureCase failing = case_of("inv_zero_slew", false);
    timing::Analysis analysis;
    ASSERT_EQ(error_of([&] { analysis = failing.analyse(); }), "");

    const timing::NetResult* net = timing::find_net(analysis, "n0");
    ASSERT_NE(net, nullptr);
    const timing::EdgeResult* rise = timing::find_edge(*net, "A", true);
    const timing::EdgeResult* fall = timing::find_edge(*net, "A", false);
    ASSERT_NE(rise, nullptr);
    ASSERT_NE(fall, nullptr);
    EXPECT_TRUE(rise->failed);
    EXPECT_EQ(rise->failure, "driver fit: the table slew must be positive and the delay finite");
    EXPECT_FALSE(fall->failed) << fall->failure;
    EXPECT_TRUE(fall->ceff.converged);
    EXPECT_EQ(fall->loads.size(), 1u);

    // the port's edges into d0
    const timing::EdgeResult* port_fall = port_edge(analysis, false);
    const timing::EdgeResult* port_rise = port_edge(analysis, true);
    ASSERT_NE(port_fall, nullptr);
    ASSERT_NE(port_rise, nullptr);
    EXPECT_FALSE(port_fall->failed) << port_fall->failure;
    ASSERT_EQ(port_fall->loads.size(), 1u);
    EXPECT_TRUE(port_fall->loads[0].receiver_failed);
    EXPECT_FALSE(port_rise->failed) << port_rise->failure;
    ASSERT_EQ(port_rise->loads.size(), 1u);
    EXPECT_FALSE(port_rise->loads[0].receiver_failed);

    // d0's rise, and r0's rise into its open output, which no rising slew reaches
    EXPECT_EQ(analysis.failed_edges, 2);

    std::ostringstream report;
    write::arc_report(analysis, report);
    EXPECT_NE(report.str().find("FAILED: driver fit: the table slew must be positive"), std::string::npos)
        << report.str();
    EXPECT_NE(report.str().find("2 arc edges FAILED"), std::string::npos) << report.str();
}

// The failed rise leaves r0/A without a rising slew, and r0's own rise
// arc needs one: that arc fails in turn, and the run goes on
TEST(CalculateFailures, FailedArcDoesNotEndTheRunDownstream)
{
    FailureCase failing = case_of("inv_zero_slew", true);
    timing::Analysis analysis;
    std::string message = error_of([&] { analysis = failing.analyse(); });
    ASSERT_EQ(message, "");

    const timing::NetResult* net = timing::find_net(analysis, "n0");
    ASSERT_NE(net, nullptr);
    const timing::EdgeResult* rise = timing::find_edge(*net, "A", true);
    ASSERT_NE(rise, nullptr);
    EXPECT_TRUE(rise->failed);
    EXPECT_GE(analysis.failed_edges, 2);
    EXPECT_NE(timing::find_net(analysis, "y"), nullptr);
}
