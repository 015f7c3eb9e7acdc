#include "netlist/verilog.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

netlist::Netlist read(const std::string& text)
{
    return netlist::read_verilog_text(text, "t.v");
}

const std::string small_module =
    "module top (a, y);\n"                          // 1
    "input a;\n"                                    // 2
    "output y;\n"                                   // 3
    "wire [3:0] b;\n"                               // 4
    "inv u1 (.A(a), .Y(b[2]));\n"                   // 5
    "inv u2 (.A(b[2]), .Y(y), .Z());\n"             // 6
    "endmodule\n";                                  // 7

}  // namespace

TEST(Verilog, LessonNetlist)
{
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v"));
    const netlist::Module& top = design.top();
    EXPECT_EQ(top.name, "lwire");
    EXPECT_EQ(top.ports, (std::vector<std::string>{"clk", "d", "q"}));
    ASSERT_EQ(top.instances.size(), 4u);

    EXPECT_EQ(top.find_instance("drv")->cell, "sky130_fd_sc_hd__buf_2");
    EXPECT_EQ(top.find_instance("rcv")->cell, "sky130_fd_sc_hd__buf_1");
    EXPECT_EQ(top.find_instance("ff1")->cell, "sky130_fd_sc_hd__dfxtp_1");
    EXPECT_EQ(top.find_instance("ff2")->cell, "sky130_fd_sc_hd__dfxtp_1");
    EXPECT_EQ(top.find_instance("drv")->find_connection("X")->net, "w");
    EXPECT_EQ(top.find_instance("rcv")->find_connection("A")->net, "w");
    EXPECT_EQ(top.find_signal("q", "")->kind, "output");
    EXPECT_EQ(top.find_signal("w", "")->kind, "wire");
}

TEST(Verilog, BusesAndOpenPins)
{
    netlist::Netlist design = read(small_module);
    const netlist::Module& top = design.top();
    EXPECT_EQ(top.find_instance("u1")->find_connection("Y")->net, "b[2]");
    EXPECT_EQ(top.find_instance("u2")->find_connection("Z")->net, "");
    EXPECT_EQ(top.find_instance("u2")->line, 6);
    EXPECT_TRUE(top.find_signal("b", "wire")->bus);
}

TEST(Verilog, BehaviouralCodeIsAnError)
{
    std::string assign = small_module;
    assign.replace(assign.find("inv u2"), 0, "assign y = a;\n");
    EXPECT_NE(error_of([&] { read(assign); }).find("t.v:6: assign is not supported"), std::string::npos);

    std::string always = small_module;
    always.replace(always.find("inv u2"), 0, "always @(a) y = a;\n");
    EXPECT_NE(error_of([&] { read(always); }).find("t.v:6: always is not supported"), std::string::npos);
}

TEST(Verilog, PositionalConnectionIsAnError)
{
    std::string positional = small_module;
    positional.replace(positional.find("inv u1 (.A(a), .Y(b[2]))"), 24, "inv u1 (a, b[2])");
    std::string message = error_of([&] { read(positional); });
    EXPECT_NE(message.find("t.v:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("positional"), std::string::npos) << message;
}

TEST(Verilog, OtherErrorsNameFileAndLine)
{
    std::string undeclared = small_module;
    undeclared.replace(undeclared.find(".Y(y)"), 5, ".Y(x)");
    EXPECT_NE(error_of([&] { read(undeclared); }).find("t.v:6: net x is not declared"), std::string::npos);

    std::string out_of_range = small_module;
    out_of_range.replace(out_of_range.find("b[2]));"), 4, "b[4]");
    EXPECT_NE(error_of([&] { read(out_of_range); }).find("t.v:5:"), std::string::npos);

    std::string in_range = small_module;
    in_range.replace(in_range.find("b[2]));"), 4, "b[3]");
    EXPECT_EQ(error_of([&] { read(in_range); }), "");

    std::string truncated = small_module.substr(0, small_module.find("endmodule"));
    EXPECT_NE(error_of([&] { read(truncated); }).find("file ends inside module top"), std::string::npos);

    std::string constant = small_module;
    constant.replace(constant.find(".Y(y)"), 5, ".Y(1'b0)");
    EXPECT_NE(error_of([&] { read(constant); }).find("t.v:6:"), std::string::npos);

    std::string twice = small_module;
    twice.replace(twice.find("inv u2"), 6, "inv u1");
    EXPECT_NE(error_of([&] { read(twice); }).find("t.v:6: instance u1 is defined twice"), std::string::npos);
}

TEST(Verilog, TopModuleIsTheOneNotInstantiated)
{
    std::string two = "module leaf (a);\ninput a;\nendmodule\n" + small_module;
    two.replace(two.find("inv u2"), 3, "leaf");
    netlist::Netlist design = read(two);
    EXPECT_EQ(design.top().name, "top");

    std::string unrelated = "module other (a);\ninput a;\nendmodule\n" + small_module;
    EXPECT_NE(error_of([&] { read(unrelated).top(); }).find("second top module"), std::string::npos);
}
