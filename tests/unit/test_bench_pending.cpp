#include "pending.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;

namespace {

const std::string rows_text =
    "# open items\n"
    "\n"
    "arrivalcalc:liberty:sky130_fd_sc_hd__nand2_1/tt/present   kit median 21.6% at tt\n"
    "arrivalcalc:liberty:sky130_fd_sc_hd__buf_1/ss/present     not characterised at ss yet\n"
    "extract:rc:buf_1            RC extraction failed in Magic\n"
    "bench:corner:ff             not characterised yet: fast corner\n";

std::string temporary_file(const std::string& name, const std::string& text)
{
    std::filesystem::path path = std::filesystem::temp_directory_path() / name;
    std::ofstream(path) << text;
    return path.string();
}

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

TEST(BenchPending, CapacitanceOnlyCellMustBeListed)
{
    std::string report = temporary_file("acbench_extract.txt",
                                        "# cell mode resistors capacitors note\n"
                                        "inv_6 rc 118 110 extresist\n"
                                        "buf_1 c 0 38 RC extraction failed: extresist crashed\n");
    std::map<std::string, std::string> modes = read_extraction_modes(report);
    EXPECT_EQ(modes.at("inv_6"), "rc");
    EXPECT_EQ(modes.at("buf_1"), "c");

    std::vector<PendingRow> listed = parse_pending(rows_text, "pending");
    std::vector<PendingRow> unlisted = parse_pending("bench:corner:ff  not characterised yet\n", "pending");
    std::vector<std::string> cells = {"sky130_fd_sc_hd__inv_6", "sky130_fd_sc_hd__buf_1"};

    EXPECT_EQ(error_of([&] { check_extraction(modes, listed, cells, report); }), "");
    std::string message = error_of([&] { check_extraction(modes, unlisted, cells, report); });
    EXPECT_NE(message.find("buf_1 was extracted with C only"), std::string::npos) << message;

    // a cell with no extraction at all
    message = error_of([&] { check_extraction(modes, listed, {"sky130_fd_sc_hd__nand2_1"}, report); });
    EXPECT_NE(message.find("no extraction of nand2_1"), std::string::npos) << message;
}

TEST(BenchPending, GarbledExtractionReportFails)
{
    std::string report = temporary_file("acbench_extract_bad.txt", "inv_6 rcx 1 2 note\n");
    std::string message = error_of([&] { read_extraction_modes(report); });
    EXPECT_NE(message.find(":1:"), std::string::npos) << message;

    report = temporary_file("acbench_extract_twice.txt", "inv_6 rc 1 2 a\ninv_6 c 0 2 b\n");
    message = error_of([&] { read_extraction_modes(report); });
    EXPECT_NE(message.find("listed twice"), std::string::npos) << message;
}
