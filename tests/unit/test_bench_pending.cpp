#include "pending.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;

namespace {

const std::string rows_text =
    "# open items\n"
    "\n"
    "arrivalcalc:liberty:sky130_fd_sc_hd__nand2_1/tt/present   kit median 21.6% at tt\n"
    "arrivalcalc:liberty:sky130_fd_sc_hd__buf_1/ss/present     not characterised at ss yet\n"
    "bench:cell:mux2_4           not characterised yet\n"
    "bench:corner:ff             not characterised yet: fast corner\n";

}  // namespace

TEST(BenchPending, LeavesOutListedCellsOfTheCornerOnly)
{
    std::vector<PendingRow> rows = parse_pending(rows_text, "pending");
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0].line, 3);
    EXPECT_EQ(rows[0].reason, "kit median 21.6% at tt");

    std::map<std::string, std::string> tt = cells_left_out(rows, "tt");
    ASSERT_EQ(tt.size(), 1u);
    EXPECT_EQ(tt.begin()->first, "sky130_fd_sc_hd__nand2_1");

    std::map<std::string, std::string> ss = cells_left_out(rows, "ss");
    ASSERT_EQ(ss.size(), 1u);
    EXPECT_EQ(ss.begin()->first, "sky130_fd_sc_hd__buf_1");
    EXPECT_TRUE(cells_left_out(rows, "ff").empty());
}

TEST(BenchPending, RowWithoutReasonFails)
{
    // two words of reason is one short of the least
    std::string message = error_of([] { parse_pending("# list\nbench:cell:x  not built\n", "pending"); });
    EXPECT_NE(message.find("pending:2:"), std::string::npos) << message;
    EXPECT_EQ(error_of([] { parse_pending("bench:cell:x  not built yet\n", "pending"); }), "");

    message = error_of([] { parse_pending("a:b:c\n", "pending"); });
    EXPECT_NE(message.find("pending:1:"), std::string::npos) << message;

    message = error_of([] { parse_pending("bench:cell:x  not built yet\nno_colon a reason here\n", "pending"); });
    EXPECT_NE(message.find("pending:2:"), std::string::npos) << message;
}

TEST(BenchPending, MissingListFails)
{
    std::string message = error_of([] { read_pending("tests/cases/bench/no_such_pending"); });
    EXPECT_NE(message.find("no_such_pending"), std::string::npos) << message;
}
