#include "liberty/nldm.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc::liberty;

namespace {

// No two corners equal and not bilinear overall, so a wrong interval gives a
// wrong value:
//            y=1  y=2  y=4
//   x=0.1     1    2    4
//   x=0.2     3    5    9
//   x=0.4     4    7   15
Table grid()
{
    Table table;
    table.variables = {"input_net_transition", "total_output_net_capacitance"};
    table.index_1 = {0.1, 0.2, 0.4};
    table.index_2 = {1.0, 2.0, 4.0};
    table.values = {{1, 2, 4}, {3, 5, 9}, {4, 7, 15}};
    return table;
}

Table line()
{
    Table table;
    table.variables = {"input_net_transition"};
    table.index_1 = {0.1, 0.2, 0.4};
    table.values = {{1}, {3}, {4}};
    return table;
}

}  // namespace

TEST(Nldm, OnGridPoints)
{
    EXPECT_DOUBLE_EQ(lookup(grid(), 0.1, 1.0).value, 1.0);
    EXPECT_DOUBLE_EQ(lookup(grid(), 0.2, 4.0).value, 9.0);
    EXPECT_DOUBLE_EQ(lookup(grid(), 0.4, 2.0).value, 7.0);
    EXPECT_FALSE(lookup(grid(), 0.4, 4.0).outside);
    EXPECT_FALSE(lookup(grid(), 0.1, 1.0).outside);
}

// First interval, x at a quarter and y at three quarters:
//   0.75*0.25*1 + 0.25*0.25*3 + 0.75*0.75*2 + 0.25*0.75*5 = 2.4375
TEST(Nldm, BilinearInFirstCell)
{
    Lookup result = lookup(grid(), 0.125, 1.75);
    EXPECT_NEAR(result.value, 2.4375, 1e-12);
    EXPECT_FALSE(result.outside);
}

// Last interval in both axes, t = u = 0.75:
//   0.0625*5 + 0.1875*7 + 0.1875*9 + 0.5625*15 = 11.75
TEST(Nldm, BilinearInLastCell)
{
    Lookup result = lookup(grid(), 0.35, 3.5);
    EXPECT_NEAR(result.value, 11.75, 1e-12);
    EXPECT_FALSE(result.outside);
}

// Off the grid in one axis only: x on a grid line, y between 2 and 4 (u = 0.25)
//   row x=0.2: 5 + 0.25 * (9 - 5) = 6
TEST(Nldm, OnGridLineBetweenColumns)
{
    EXPECT_NEAR(lookup(grid(), 0.2, 2.5).value, 6.0, 1e-12);
    EXPECT_NEAR(lookup(grid(), 0.3, 1.0).value, 3.5, 1e-12);
}

// Past the last x, t = 1.5 in the last interval, u = 0.5:
//   -0.25*5 + 0.75*7 - 0.25*9 + 0.75*15 = 13
TEST(Nldm, ExtrapolatesPastLastIndex1)
{
    Lookup result = lookup(grid(), 0.5, 3.0);
    EXPECT_NEAR(result.value, 13.0, 1e-12);
    EXPECT_TRUE(result.outside);
}

// Below the first x, t = -0.5 in the first interval, y = 1.5 (u = 0.5):
//   0.75*1 - 0.25*3 + 0.75*2 - 0.25*5 = 0.25
TEST(Nldm, ExtrapolatesBelowFirstIndex1)
{
    Lookup result = lookup(grid(), 0.05, 1.5);
    EXPECT_NEAR(result.value, 0.25, 1e-12);
    EXPECT_TRUE(result.outside);
}

// Past both last indices, t = u = 1.5:
//   0.25*5 - 0.75*7 - 0.75*9 + 2.25*15 = 23
TEST(Nldm, ExtrapolatesInBothAxes)
{
    Lookup result = lookup(grid(), 0.5, 5.0);
    EXPECT_NEAR(result.value, 23.0, 1e-12);
    EXPECT_TRUE(result.outside);
}

// y past 4 on the x = 0.1 row: 4 + (6 - 4) / 2 * (4 - 2) = 6
TEST(Nldm, ExtrapolatesIndex2Only)
{
    Lookup result = lookup(grid(), 0.1, 6.0);
    EXPECT_NEAR(result.value, 6.0, 1e-12);
    EXPECT_TRUE(result.outside);
}

TEST(Nldm, OutsideFlagJustPastEachEdge)
{
    EXPECT_FALSE(lookup(grid(), 0.4, 4.0).outside);
    EXPECT_TRUE(lookup(grid(), 0.4 * (1 + 1e-12), 4.0).outside);
    EXPECT_TRUE(lookup(grid(), 0.4, 4.0 * (1 + 1e-12)).outside);
    EXPECT_TRUE(lookup(grid(), 0.1 * (1 - 1e-12), 1.0).outside);
    EXPECT_TRUE(lookup(grid(), 0.1, 1.0 * (1 - 1e-12)).outside);
}

// 1-D: 3.5 halfway in the last interval, 4.5 past it, -1 below the first
TEST(Nldm, OneDimensionalTable)
{
    EXPECT_NEAR(lookup(line(), 0.3).value, 3.5, 1e-12);
    EXPECT_FALSE(lookup(line(), 0.3).outside);
    EXPECT_NEAR(lookup(line(), 0.5).value, 4.5, 1e-12);
    EXPECT_TRUE(lookup(line(), 0.5).outside);
    EXPECT_NEAR(lookup(line(), 0.0).value, -1.0, 1e-12);
    EXPECT_TRUE(lookup(line(), 0.0).outside);
}

TEST(Nldm, ScalarTable)
{
    Table table;
    table.values = {{7.5}};
    EXPECT_EQ(lookup(table, 3.0, 4.0).value, 7.5);
    EXPECT_FALSE(lookup(table, 3.0, 4.0).outside);
}

// The same figures whichever variable the template puts first
TEST(Nldm, SlewLoadOrderFollowsTemplate)
{
    Table normal = grid();
    Table transposed = grid();
    transposed.variables = {"total_output_net_capacitance", "input_net_transition"};
    transposed.index_1 = normal.index_2;
    transposed.index_2 = normal.index_1;
    transposed.values = {{1, 3, 4}, {2, 5, 7}, {4, 9, 15}};

    EXPECT_NEAR(lookup_slew_load(normal, 0.35, 3.5).value, 11.75, 1e-12);
    EXPECT_NEAR(lookup_slew_load(transposed, 0.35, 3.5).value, 11.75, 1e-12);
    EXPECT_NEAR(lookup_slew_load(normal, 0.125, 1.75).value, 2.4375, 1e-12);
    EXPECT_NEAR(lookup_slew_load(transposed, 0.125, 1.75).value, 2.4375, 1e-12);
}

TEST(Nldm, ValuesMustMatchIndex)
{
    Table table = grid();
    table.values[2].pop_back();
    EXPECT_THROW(lookup(table, 0.2, 2.0), std::exception);
    table = grid();
    table.values.pop_back();
    EXPECT_THROW(lookup(table, 0.2, 2.0), std::exception);
}
