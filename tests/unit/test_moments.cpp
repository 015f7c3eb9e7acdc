#include "rc/moments.h"
#include "rc/tree.h"
#include "util/error.h"

#include <gtest/gtest.h>

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace arrivalcalc;

namespace {

void add_node(rc::Tree& tree, const std::string& name, int parent, double resistance,
              double ground, double pin = 0.0, double coupling = 0.0)
{
    rc::Node node;
    node.name = name;
    node.parent = parent;
    node.resistance = resistance;
    node.ground_capacitance = ground;
    node.pin_capacitance = pin;
    node.coupling_capacitance = coupling;
    node.load = pin > 0.0;
    if (node.load)
        tree.loads.push_back(static_cast<int>(tree.nodes.size()));
    tree.nodes.push_back(node);
}

// Trunk to a fork: branch a of two nodes, branch b whose first node
// forks again into b2 and the sub-branch s
rc::Tree branched_tree()
{
    rc::Tree tree;
    tree.net = "n";
    add_node(tree, "drv", -1, 0.0, 3e-15);
    add_node(tree, "trunk", 0, 120.0, 7e-15);
    add_node(tree, "a1", 1, 250.0, 11e-15);
    add_node(tree, "b1", 1, 90.0, 13e-15, 0.0, 1.5e-15);
    add_node(tree, "a2", 2, 310.0, 4e-15, 2.5e-15);
    add_node(tree, "b2", 3, 430.0, 6e-15, 1.2e-15);
    add_node(tree, "s1", 3, 175.0, 9e-15);
    add_node(tree, "s2", 6, 520.0, 5e-15, 3.3e-15);
    return tree;
}

// Same net with its nodes in another parents-first order
rc::Tree reordered(const rc::Tree& tree, const std::vector<int>& order)
{
    std::vector<int> position(tree.nodes.size());
    for (std::size_t i = 0; i < order.size(); ++i)
        position[order[i]] = static_cast<int>(i);

    rc::Tree result;
    result.net = tree.net;
    for (int old_index : order) {
        rc::Node node = tree.nodes[old_index];
        if (node.parent >= 0)
            node.parent = position[node.parent];
        result.nodes.push_back(node);
    }
    return result;
}

rc::Tree one_resistor(double root_capacitance, double resistance, double capacitance)
{
    rc::Tree tree;
    tree.net = "w";
    add_node(tree, "drv", -1, 0.0, root_capacitance);
    add_node(tree, "rcv", 0, resistance, capacitance);
    return tree;
}

// Nodal solve with the root held at a unit step
rc::Moments nodal_moments(const rc::Tree& tree)
{
    int unknowns = static_cast<int>(tree.nodes.size()) - 1;

    // reduced conductance matrix
    std::vector<Eigen::Triplet<double>> entries;
    for (int i = 1; i <= unknowns; ++i) {
        const rc::Node& node = tree.nodes[i];
        double conductance = 1.0 / node.resistance;
        int row = i - 1;
        entries.emplace_back(row, row, conductance);
        if (node.parent > 0) {
            int parent = node.parent - 1;
            entries.emplace_back(parent, parent, conductance);
            entries.emplace_back(row, parent, -conductance);
            entries.emplace_back(parent, row, -conductance);
        }
    }
    Eigen::SparseMatrix<double> conductance(unknowns, unknowns);
    conductance.setFromTriplets(entries.begin(), entries.end());
    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(conductance);
    EXPECT_EQ(solver.info(), Eigen::Success);

    Eigen::VectorXd capacitance(unknowns);
    for (int i = 1; i <= unknowns; ++i)
        capacitance[i - 1] = tree.nodes[i].capacitance();

    // m0 is one on every node, and the root's later moments are zero
    Eigen::VectorXd zeroth = Eigen::VectorXd::Ones(unknowns);
    Eigen::VectorXd first = solver.solve(-capacitance.cwiseProduct(zeroth));
    Eigen::VectorXd second = solver.solve(-capacitance.cwiseProduct(first));

    rc::Moments result;
    result.y1 = tree.nodes[0].capacitance() + capacitance.sum();
    result.y2 = capacitance.dot(first);
    result.y3 = capacitance.dot(second);
    return result;
}

void expect_relative(double actual, double expected, double tolerance, const std::string& what)
{
    EXPECT_NEAR(actual, expected, std::abs(expected) * tolerance) << what;
}

void expect_same_moments(const rc::Moments& actual, const rc::Moments& expected)
{
    expect_relative(actual.y1, expected.y1, 1e-9, "y1");
    expect_relative(actual.y2, expected.y2, 1e-9, "y2");
    expect_relative(actual.y3, expected.y3, 1e-9, "y3");
}

}  // namespace

TEST(Moments, BranchedTreeMatchesNodalSolve)
{
    rc::Tree tree = branched_tree();
    rc::Moments moments = rc::admittance_moments(tree);
    rc::Moments expected = nodal_moments(tree);

    // y1 by hand: 3 + 7 + 11 + 14.5 + 6.5 + 7.2 + 9 + 8.3 fF
    EXPECT_NEAR(expected.y1, 66.5e-15, 1e-24);
    EXPECT_LT(expected.y2, 0.0);
    EXPECT_GT(expected.y3, 0.0);
    expect_same_moments(moments, expected);
}

TEST(Moments, NodeOrderDoesNotMatter)
{
    rc::Tree depth_first = reordered(branched_tree(), {0, 1, 3, 6, 7, 5, 2, 4});
    ASSERT_EQ(depth_first.nodes[2].name, "b1");
    ASSERT_EQ(depth_first.nodes[4].parent, 3);

    expect_same_moments(rc::admittance_moments(depth_first), nodal_moments(branched_tree()));
    expect_same_moments(rc::admittance_moments(depth_first), nodal_moments(depth_first));
}

// 850 ohm to 12 fF: y2 = -R C^2 = -1.224e-25, y3 = R^2 C^3 = 1.24848e-36
TEST(Moments, OneResistorByHand)
{
    double resistance = 850.0;
    double capacitance = 12e-15;
    rc::Tree tree = one_resistor(0.0, resistance, capacitance);

    rc::Moments hand;
    hand.y1 = capacitance;
    hand.y2 = -resistance * capacitance * capacitance;
    hand.y3 = resistance * resistance * capacitance * capacitance * capacitance;
    EXPECT_NEAR(hand.y2, -1.224e-25, 1e-34);
    EXPECT_NEAR(hand.y3, 1.24848e-36, 1e-45);

    expect_same_moments(rc::admittance_moments(tree), hand);
    expect_same_moments(nodal_moments(tree), hand);
}

TEST(Moments, LumpedNetHasOnlyCapacitance)
{
    rc::Tree tree;
    tree.net = "l";
    tree.lumped = true;
    add_node(tree, "drv", -1, 0.0, 4e-15);
    add_node(tree, "rcv", -1, 0.0, 6e-15, 3e-15);

    rc::Moments moments = rc::admittance_moments(tree);
    EXPECT_NEAR(moments.y1, 13e-15, 1e-24);
    EXPECT_EQ(moments.y2, 0.0);
    EXPECT_EQ(moments.y3, 0.0);

    rc::PiModel pi = rc::reduce_to_pi(moments);
    EXPECT_FALSE(pi.reduced);
    EXPECT_EQ(pi.c2, moments.y1);
    EXPECT_EQ(pi.c1, 0.0);
    EXPECT_EQ(pi.resistance, 0.0);
}

TEST(PiModel, OneResistorGivesItselfBack)
{
    double resistance = 850.0;
    double capacitance = 12e-15;
    rc::PiModel pi = rc::reduce_to_pi(rc::admittance_moments(one_resistor(0.0, resistance, capacitance)));

    EXPECT_TRUE(pi.reduced);
    expect_relative(pi.c1, capacitance, 1e-9, "c1");
    EXPECT_NEAR(pi.c2, 0.0, capacitance * 1e-9);
    EXPECT_DOUBLE_EQ(pi.resistance, resistance);
    expect_relative(pi.time_constant, resistance * capacitance, 1e-12, "time constant");
    expect_relative(pi.total(), capacitance, 1e-12, "total");
}

// C2 = 80 fF, R = 1000 ohm, C1 = 20 fF: y1 = 100 fF, y2 = -R C1^2 = -4e-25,
// y3 = R^2 C1^3 = 8e-36; then the same R with C1 and C2 traded
TEST(PiModel, FormulasByHand)
{
    rc::Moments near_heavy{100e-15, -4e-25, 8e-36};
    rc::PiModel pi = rc::reduce_to_pi(near_heavy);
    EXPECT_TRUE(pi.reduced);
    expect_relative(pi.c1, 20e-15, 1e-12, "c1");
    expect_relative(pi.c2, 80e-15, 1e-12, "c2");
    expect_relative(pi.resistance, 1000.0, 1e-12, "resistance");
    expect_relative(pi.time_constant, 4e-12, 1e-12, "time constant");

    // y2 = -1000 * (80 fF)^2 = -6.4e-24, y3 = 1e6 * (80 fF)^3 = 5.12e-34
    rc::Moments far_heavy{100e-15, -6.4e-24, 5.12e-34};
    pi = rc::reduce_to_pi(far_heavy);
    EXPECT_TRUE(pi.reduced);
    expect_relative(pi.c1, 80e-15, 1e-12, "c1");
    expect_relative(pi.c2, 20e-15, 1e-12, "c2");
    expect_relative(pi.resistance, 1000.0, 1e-12, "resistance");
    expect_relative(pi.time_constant, 64e-12, 1e-12, "time constant");
}

// 2 fF at the driver and 1 fF behind R, so -y2/y1 = R C^2 / 3 fF and a
// reduced net splits into c2 = 2 fF and c1 = 1 fF
TEST(PiModel, GuardAtTimeConstantLimit)
{
    double root_capacitance = 2e-15;
    double capacitance = 1e-15;
    double scale = capacitance * capacitance / (root_capacitance + capacitance);

    rc::Moments below = rc::admittance_moments(one_resistor(root_capacitance, 0.9e-16 / scale, capacitance));
    rc::PiModel pi = rc::reduce_to_pi(below);
    expect_relative(pi.time_constant, 0.9e-16, 1e-9, "time constant below");
    EXPECT_FALSE(pi.reduced);
    EXPECT_EQ(pi.c2, below.y1);
    EXPECT_NEAR(pi.c2, 3e-15, 1e-24);
    EXPECT_EQ(pi.c1, 0.0);
    EXPECT_EQ(pi.resistance, 0.0);

    rc::Moments above = rc::admittance_moments(one_resistor(root_capacitance, 1.1e-16 / scale, capacitance));
    pi = rc::reduce_to_pi(above);
    expect_relative(pi.time_constant, 1.1e-16, 1e-9, "time constant above");
    EXPECT_TRUE(pi.reduced);
    expect_relative(pi.c1, capacitance, 1e-9, "c1");
    expect_relative(pi.c2, root_capacitance, 1e-9, "c2");
    expect_relative(pi.resistance, 1.1e-16 / scale, 1e-9, "resistance");
}

TEST(PiModel, ZeroCapacitanceIsZeroLoad)
{
    rc::Moments moments = rc::admittance_moments(one_resistor(0.0, 100.0, 0.0));
    EXPECT_EQ(moments.y1, 0.0);

    rc::PiModel pi = rc::reduce_to_pi(moments);
    EXPECT_FALSE(pi.reduced);
    EXPECT_EQ(pi.c2, 0.0);
    EXPECT_EQ(pi.c1, 0.0);
    EXPECT_EQ(pi.time_constant, 0.0);
}

TEST(PiModel, InvalidCapacitanceThrows)
{
    EXPECT_THROW(rc::reduce_to_pi({-1e-15, 0.0, 0.0}), Error);
    EXPECT_THROW(rc::reduce_to_pi({-1e-15, -1e-27, 1e-39}), Error);
    EXPECT_THROW(rc::reduce_to_pi({std::numeric_limits<double>::quiet_NaN(), -1e-27, 1e-39}), Error);
    EXPECT_THROW(rc::reduce_to_pi({std::numeric_limits<double>::infinity(), 0.0, 0.0}), Error);

    // a negative capacitor in the tree arrives as a negative y1
    EXPECT_THROW(rc::reduce_to_pi(rc::admittance_moments(one_resistor(1e-15, 100.0, -3e-15))), Error);
}

TEST(PiModel, NonPositiveThirdMomentThrows)
{
    EXPECT_THROW(rc::reduce_to_pi({100e-15, -4e-25, 0.0}), Error);
    EXPECT_THROW(rc::reduce_to_pi({100e-15, -4e-25, -8e-36}), Error);
    EXPECT_THROW(rc::reduce_to_pi({100e-15, -4e-25, std::numeric_limits<double>::quiet_NaN()}), Error);
}
