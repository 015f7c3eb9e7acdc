#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/pins.h"
#include "rc/tree.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
#include "util/error.h"

#include "test_support.h"

#include <Eigen/Dense>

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

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, *net, netlist::flatten(design), library);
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

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, parasitics.nets.at(0), netlist::flatten(design), library);
    rc::Tree tree = rc::build_tree(parasitics, parasitics.nets.at(0), rc::pin_capacitance(pins, false));
    std::vector<double> delay = rc::elmore(tree);
    EXPECT_NEAR(delay[tree.find("rcv:A")], 1205.6 * (86.2e-15 + 2.015e-15), 1e-18);
    EXPECT_EQ(pins.at(1).cell, "sky130_fd_sc_hd__buf_1");
    EXPECT_TRUE(pins.at(0).driver);
}

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

struct LessonRun {
    liberty::Library library;
    netlist::Netlist design;
    spef::Spef parasitics;
    timing::Constraints constraints;
};

// The kit's Liberty is large, so the suite reads it once
const LessonRun& lesson_run()
{
    static const LessonRun run = [] {
        std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
        if (liberty_path.empty() || !std::filesystem::is_regular_file(liberty_path))
            throw Error("the kit's tt Liberty is missing: '" + liberty_path + "'");
        LessonRun result{liberty::read_liberty(liberty_path),
                         netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v")),
                         spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef")),
                         {}};
        result.constraints = timing::read_constraints(
            arrivalcalc::testing::source_path("tests/cases/lesson/lwire.sdc"), result.library.time_unit);
        return result;
    }();
    return run;
}

timing::Analysis lesson_analysis(const timing::Options& options = {})
{
    const LessonRun& run = lesson_run();
    return timing::analyse(run.design, run.library, &run.parasitics, run.constraints, options);
}

// Bilinear between four quoted table points
double bilinear(double x, double y, double x0, double x1, double y0, double y1, double v00, double v01, double v10,
                double v11)
{
    double t = (x - x0) / (x1 - x0);
    double u = (y - y0) / (y1 - y0);
    return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11;
}

struct HandPi {
    double c2, resistance, c1;
};

// Moments of the 10-segment ladder by a dense nodal solve, from the
// lesson SPEF's values and buf_1's A rise_capacitance of 2.191 fF
HandPi hand_pi()
{
    const int nodes = 11;
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(nodes, nodes);
    Eigen::VectorXd capacitance(nodes);
    for (int i = 0; i < nodes; ++i)
        capacitance[i] = (i == 0 || i == 10 ? 8.62 : 17.24) * femto;
    capacitance[10] += 2.191 * femto;
    for (int i = 1; i < nodes; ++i) {
        double g = 1.0 / 120.56;
        conductance(i, i) += g;
        conductance(i - 1, i - 1) += g;
        conductance(i, i - 1) -= g;
        conductance(i - 1, i) -= g;
    }

    // root held: solve over nodes 1..10
    Eigen::MatrixXd reduced = conductance.bottomRightCorner(nodes - 1, nodes - 1);
    Eigen::VectorXd first = reduced.lu().solve(-capacitance.tail(nodes - 1));
    Eigen::VectorXd second = reduced.lu().solve(-capacitance.tail(nodes - 1).cwiseProduct(first));
    double y1 = capacitance.sum();
    double y2 = capacitance.tail(nodes - 1).dot(first);
    double y3 = capacitance.tail(nodes - 1).dot(second);

    HandPi pi;
    pi.c1 = y2 * y2 / y3;
    pi.c2 = y1 - pi.c1;
    pi.resistance = -y3 * y3 / (y2 * y2 * y2);
    return pi;
}

rc::PiModel pi_model(const HandPi& hand)
{
    rc::PiModel pi;
    pi.c2 = hand.c2;
    pi.resistance = hand.resistance;
    pi.c1 = hand.c1;
    pi.reduced = true;
    return pi;
}

// dfxtp_1 CLK to Q rise_transition at 0.1 ns and buf_2's 1.807 fF
double hand_input_slew()
{
    return bilinear(0.1 * 1e-9, 1.807 * femto, 53.1329 * pico, 122.474 * pico, 1.31045 * femto, 3.43455 * femto,
                    29.9402 * pico, 47.4791 * pico, 29.9111 * pico, 47.4168 * pico);
}

// The kit's buf_2 A to X rise tables, whole
dcalc::DriverTables buf_two_rise()
{
    const liberty::Cell* cell = lesson_run().library.find_cell("sky130_fd_sc_hd__buf_2");
    const liberty::Pin* output = cell ? cell->find_pin("X") : nullptr;
    if (output) {
        for (const liberty::TimingArc& arc : output->timing) {
            if (arc.related_pin == "A" && arc.cell_rise && arc.rise_transition)
                return {&*arc.cell_rise, &*arc.rise_transition};
        }
    }
    return {};
}

struct HandDriver {
    double ceff = 0.0;
    double delay = 0.0;
};

// The DMP equations worked independently: the quoted buf_2 rise tables,
// the one-capacitor ramp in closed form, and the pi behind the driver by
// fine RK4 steps instead of the library's matrix exponential.
HandDriver hand_ceff(const HandPi& pi, double input_slew)
{
    auto delay_at = [&](double load) {
        return bilinear(input_slew, load, 23.0506 * pico, 53.1329 * pico, 107.832 * femto, 315.867 * femto,
                        431.1861 * pico, 1115.297 * pico, 443.3682 * pico, 1128.172 * pico);
    };
    auto slew_at = [&](double load) {
        return bilinear(input_slew, load, 23.0506 * pico, 53.1329 * pico, 107.832 * femto, 315.867 * femto,
                        521.8083 * pico, 1505.53 * pico, 520.9821 * pico, 1507.352 * pico);
    };

    auto capacitor = [](double ramp, double tau, double time) {
        if (time <= ramp)
            return (time - tau * (1 - std::exp(-time / tau))) / ramp;
        return 1 - (tau / ramp) * (std::exp(ramp / tau) - 1) * std::exp(-time / tau);
    };
    auto crossing = [&](double ramp, double tau, double level) {
        double low = 0, high = ramp + 60 * tau;
        for (int i = 0; i < 200; ++i) {
            double middle = 0.5 * (low + high);
            (capacitor(ramp, tau, middle) < level ? low : high) = middle;
        }
        return 0.5 * (low + high);
    };

    double ceff = pi.c1 + pi.c2;
    for (int iteration = 0; iteration < 100; ++iteration) {
        double slew = slew_at(ceff);
        double rd = (slew_at(1.01 * ceff) - slew_at(0.99 * ceff)) / (0.02 * ceff) / std::log(4.0);
        double tau = rd * ceff;

        // 20 to 50% of the table edge is half its 20 to 80% slew
        double low = 0, high = 10 * slew;
        for (int i = 0; i < 200; ++i) {
            double ramp = 0.5 * (low + high);
            (crossing(ramp, tau, 0.5) - crossing(ramp, tau, 0.2) < 0.5 * slew ? low : high) = ramp;
        }
        double ramp = 0.5 * (low + high);

        // RK4 on the pi until its near node passes 50%
        double near = 0, far = 0, time = 0, step = ramp / 20000;
        auto slope = [&](double t, double v2, double v1, double& d2, double& d1) {
            double source = std::min(t / ramp, 1.0);
            double wire = (v2 - v1) / pi.resistance;
            d2 = ((source - v2) / rd - wire) / pi.c2;
            d1 = wire / pi.c1;
        };
        double previous_near = 0, previous_charge = 0, charge = 0;
        while (near < 0.5) {
            double a2, a1, b2, b1, c2, c1, e2, e1;
            slope(time, near, far, a2, a1);
            slope(time + step / 2, near + step / 2 * a2, far + step / 2 * a1, b2, b1);
            slope(time + step / 2, near + step / 2 * b2, far + step / 2 * b1, c2, c1);
            slope(time + step, near + step * c2, far + step * c1, e2, e1);
            previous_near = near;
            previous_charge = charge;
            near += step / 6 * (a2 + 2 * b2 + 2 * c2 + e2);
            far += step / 6 * (a1 + 2 * b1 + 2 * c1 + e1);
            charge = pi.c2 * near + pi.c1 * far;
            time += step;
        }
        double share = (0.5 - previous_near) / (near - previous_near);
        double next = (previous_charge + share * (charge - previous_charge)) / 0.5;
        bool done = std::abs(next - ceff) < 1e-6 * ceff;
        ceff = next;
        if (done)
            break;
    }
    return {ceff, delay_at(ceff)};
}

}  // namespace

// The lesson's pi: C2 29.8 fF, R 590.4 ohm, C1 144.8 fF
TEST(Lesson, PiValuesToTheirRounding)
{
    timing::Analysis analysis = lesson_analysis();
    const timing::NetResult* net = timing::find_net(analysis, "w");
    ASSERT_NE(net, nullptr);
    const timing::EdgeResult* rise = timing::find_edge(*net, "A", true);
    ASSERT_NE(rise, nullptr);

    HandPi hand = hand_pi();
    EXPECT_NEAR(rise->pi.c2 / hand.c2, 1.0, 1e-6);
    EXPECT_NEAR(rise->pi.resistance / hand.resistance, 1.0, 1e-6);
    EXPECT_NEAR(rise->pi.c1 / hand.c1, 1.0, 1e-6);

    EXPECT_NEAR(rise->pi.c2 / femto, 29.8, 0.05);
    EXPECT_NEAR(rise->pi.resistance, 590.4, 0.05);
    EXPECT_NEAR(rise->pi.c1 / femto, 144.8, 0.05);
}

// The hand figures work the linear-Rd equations, so they are held against
// the linear search (no characteristic) on the same buf_2 rise tables,
// input slew and pi. The RK4 steps and the interpolated crossing keep the
// hand figure within 0.02 fF of the library's; 0.1 fF still tells a
// swapped edge (131 fF) or a factor of two.
TEST(Lesson, BufTwoRisingLinearCeffMatchesHandComputation)
{
    dcalc::DriverTables tables = buf_two_rise();
    ASSERT_NE(tables.delay, nullptr);
    double input_slew = hand_input_slew();
    HandPi hand_model = hand_pi();
    dcalc::EdgeLevels edge = dcalc::edge_levels(lesson_run().library.thresholds, true);

    dcalc::CeffResult linear = dcalc::effective_capacitance(tables, input_slew, pi_model(hand_model), edge);
    HandDriver hand = hand_ceff(hand_model, input_slew);
    ASSERT_TRUE(linear.converged);
    EXPECT_NEAR(linear.ceff / femto, hand.ceff / femto, 0.1);
    EXPECT_NEAR(linear.delay / pico, hand.delay / pico, 0.05);
    EXPECT_FALSE(linear.outside);
    EXPECT_GT(linear.iterations, 0);
    EXPECT_LE(linear.iterations, 30);

    // the calculator's input slew, the far-end slew of the lumped q1
    timing::Analysis analysis = lesson_analysis();
    const timing::EdgeResult* rise = timing::find_edge(*timing::find_net(analysis, "w"), "A", true);
    ASSERT_NE(rise, nullptr);
    EXPECT_NEAR(rise->input_slew / pico, input_slew / pico, 1e-3);
}

// The calculator's search with buf_2's characteristic from its whole
// tables, on the same input slew and pi
TEST(Lesson, BufTwoRisingDriveCeffConverges)
{
    dcalc::DriverTables tables = buf_two_rise();
    ASSERT_NE(tables.delay, nullptr);
    rc::PiModel pi = pi_model(hand_pi());
    dcalc::EdgeLevels edge = dcalc::edge_levels(lesson_run().library.thresholds, true);
    dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(tables, edge);
    ASSERT_TRUE(characteristic.saturating());

    dcalc::CeffResult drive = dcalc::effective_capacitance(tables, hand_input_slew(), pi, edge, {}, &characteristic);
    ASSERT_TRUE(drive.converged);
    EXPECT_GE(drive.iterations, 1);
    EXPECT_LT(drive.iterations, 30);
    EXPECT_GT(drive.ceff, pi.c2);
    EXPECT_LT(drive.ceff, pi.total());
    EXPECT_FALSE(drive.outside);
    EXPECT_EQ(drive.driver.source.knee, characteristic.knee);

    // the analysis runs the same search
    timing::Analysis analysis = lesson_analysis();
    const timing::EdgeResult* rise = timing::find_edge(*timing::find_net(analysis, "w"), "A", true);
    ASSERT_NE(rise, nullptr);
    ASSERT_TRUE(rise->ceff.converged);
    EXPECT_EQ(rise->ceff.driver.source.knee, characteristic.knee);
    EXPECT_NEAR(rise->ceff.ceff / drive.ceff, 1.0, 1e-3);
}

// buf_1 A to X rise at the far-end slew into ff2's D pin, 1.674 fF
TEST(Lesson, ReceiverDelayByHand)
{
    timing::Analysis analysis = lesson_analysis();
    const timing::EdgeResult* rise = timing::find_edge(*timing::find_net(analysis, "w"), "A", true);
    ASSERT_NE(rise, nullptr);
    ASSERT_EQ(rise->loads.size(), 1u);
    const timing::LoadResult& load = rise->loads[0];

    EXPECT_EQ(load.receiver_arc, "A -> X rise");
    EXPECT_NEAR(load.receiver_load / femto, 1.674, 1e-9);
    double hand = bilinear(load.far_end_slew, 1.674 * femto, 650.743 * pico, 1500 * pico, 1.26321 * femto,
                           3.19137 * femto, 134.9041 * pico, 152.4062 * pico, 141.3072 * pico, 163.8067 * pico);
    ASSERT_TRUE(load.receiver_delay.has_value());
    EXPECT_NEAR(*load.receiver_delay / pico, hand / pico, 1e-3);
}

// One iteration cannot settle the lesson's Ceff: the arc fails with its
// last values and no default
TEST(Lesson, UnconvergedCeffFailsTheArc)
{
    timing::Options options;
    options.ceff.iteration_limit = 1;
    timing::Analysis analysis = lesson_analysis(options);
    const timing::EdgeResult* rise = timing::find_edge(*timing::find_net(analysis, "w"), "A", true);
    ASSERT_NE(rise, nullptr);

    EXPECT_TRUE(rise->failed);
    EXPECT_FALSE(rise->ceff.converged);
    EXPECT_EQ(rise->ceff.iterations, 1);
    EXPECT_DOUBLE_EQ(rise->ceff.ceff, rise->ceff.history.back());
    EXPECT_GE(analysis.failed_edges, 2);
}

// At a 1.5 ns input into 144.7 fF, 3 kohm and 336 fF, the drive's fit
// switches between a ramp and a step near 283 fF. Behind the square-law
// characteristic the search alternated there between 282.28 and 284.54 fF
// until its limit; behind the fourth power it settles.
TEST(Lesson, BufTwoDriveSearchSettlesWhereItsFitTurnsToAStep)
{
    dcalc::DriverTables tables = buf_two_rise();
    ASSERT_NE(tables.delay, nullptr);
    rc::PiModel pi;
    pi.reduced = true;
    pi.c2 = 144.7 * femto;
    pi.resistance = 3000.0;
    pi.c1 = 336.0 * femto;
    dcalc::EdgeLevels edge = dcalc::edge_levels(lesson_run().library.thresholds, true);
    dcalc::OutputCharacteristic characteristic = dcalc::output_characteristic(tables, edge);
    ASSERT_TRUE(characteristic.saturating());

    dcalc::CeffResult result = dcalc::effective_capacitance(tables, 1.5e-9, pi, edge, {}, &characteristic);
    ASSERT_TRUE(result.converged) << result.iterations << " iterations, last " << result.ceff / femto << " fF";
    EXPECT_GT(result.ceff, 270 * femto);
    EXPECT_LT(result.ceff, 300 * femto);
}
