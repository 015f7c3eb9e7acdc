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
    EXPECT_EQ(top.find_signal("q", "")->kind, "output");
    EXPECT_EQ(top.find_signal("w", "")->kind, "wire");

    netlist::Module flat = netlist::flatten(design);
    EXPECT_EQ(flat.find_instance("drv")->find_connection("X")->net, "w");
    EXPECT_EQ(flat.find_instance("rcv")->find_connection("A")->net, "w");
}

TEST(Verilog, BusesAndOpenPins)
{
    netlist::Netlist design = read(small_module);
    const netlist::Module& top = design.top();
    EXPECT_EQ(top.find_instance("u1")->find_connection("Y")->bits, std::vector<std::string>{"b[2]"});
    EXPECT_TRUE(top.find_instance("u2")->find_connection("Z")->bits.empty());
    EXPECT_EQ(top.find_instance("u2")->line, 6);
    EXPECT_TRUE(top.find_signal("b", "wire")->bus);
}

TEST(Verilog, BehaviouralCodeIsAnError)
{
    std::string initial = small_module;
    initial.replace(initial.find("inv u2"), 0, "initial y = a;\n");
    EXPECT_NE(error_of([&] { read(initial); }).find("t.v:6: initial is not supported"), std::string::npos);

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

TEST(Verilog, PartSelectsFollowTheirDeclaration)
{
    netlist::Netlist design = read(
        "module top (o);\n"
        "output o;\n"
        "wire [3:0] w;\n"
        "wire [0:3] v;\n"
        "cell u1 (.A(w[2:1]), .B(v[1:2]), .C(w), .D(v), .E(w[0:0]), .Y(o));\n"
        "endmodule\n");
    const netlist::Instance& cell = *design.top().find_instance("u1");
    EXPECT_EQ(cell.find_connection("A")->bits, (std::vector<std::string>{"w[2]", "w[1]"}));
    EXPECT_EQ(cell.find_connection("B")->bits, (std::vector<std::string>{"v[1]", "v[2]"}));
    EXPECT_EQ(cell.find_connection("C")->bits, (std::vector<std::string>{"w[3]", "w[2]", "w[1]", "w[0]"}));
    EXPECT_EQ(cell.find_connection("D")->bits, (std::vector<std::string>{"v[0]", "v[1]", "v[2]", "v[3]"}));
    EXPECT_EQ(cell.find_connection("E")->bits, (std::vector<std::string>{"w[0]"}));
}

TEST(Verilog, PartSelectAgainstItsDeclarationIsAnError)
{
    const std::string text =
        "module top (o);\n"                                 // 1
        "output o;\n"                                       // 2
        "wire [3:0] w;\n"                                   // 3
        "wire [0:3] v;\n"                                   // 4
        "cell u1 (.A(w[2:1]), .Y(o));\n"                    // 5
        "endmodule\n";

    std::string against_descending = text;
    against_descending.replace(against_descending.find("w[2:1]"), 6, "w[1:2]");
    std::string message = error_of([&] { read(against_descending); });
    EXPECT_NE(message.find("t.v:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("runs against w"), std::string::npos) << message;

    std::string against_ascending = text;
    against_ascending.replace(against_ascending.find("w[2:1]"), 6, "v[2:1]");
    message = error_of([&] { read(against_ascending); });
    EXPECT_NE(message.find("t.v:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("runs against v"), std::string::npos) << message;

    // one bit past either end
    std::string past_top = text;
    past_top.replace(past_top.find("w[2:1]"), 6, "w[4:1]");
    EXPECT_NE(error_of([&] { read(past_top); }).find("t.v:5:"), std::string::npos);
    std::string at_top = text;
    at_top.replace(at_top.find("w[2:1]"), 6, "w[3:1]");
    EXPECT_EQ(error_of([&] { read(at_top); }), "");
    std::string past_end = text;
    past_end.replace(past_end.find("w[2:1]"), 6, "v[1:4]");
    EXPECT_NE(error_of([&] { read(past_end); }).find("t.v:5:"), std::string::npos);
}

TEST(Verilog, ConcatenationsKeepMsbFirst)
{
    netlist::Netlist design = read(
        "module top (x, y, z);\n"
        "input x;\n"
        "input [3:0] y;\n"
        "output [1:0] z;\n"
        "wire a, b;\n"
        "assign {a, b} = y[1:0];\n"
        "cell u1 (.A({x, y[1:0], {a, b}}), .Y(z));\n"
        "endmodule\n");
    const netlist::Module& top = design.top();
    ASSERT_EQ(top.assigns.size(), 1u);
    EXPECT_EQ(top.assigns[0].left, (std::vector<std::string>{"a", "b"}));
    EXPECT_EQ(top.assigns[0].right, (std::vector<std::string>{"y[1]", "y[0]"}));
    EXPECT_EQ(top.assigns[0].line, 6);
    EXPECT_EQ(top.find_instance("u1")->find_connection("A")->bits,
              (std::vector<std::string>{"x", "y[1]", "y[0]", "a", "b"}));
    EXPECT_EQ(top.find_instance("u1")->find_connection("Y")->bits, (std::vector<std::string>{"z[1]", "z[0]"}));
}

TEST(Verilog, EscapedIdentifiers)
{
    netlist::Netlist design = read(
        "module \\a.b[0]$x  (\\CO[15] , i);\n"
        "input i;\n"
        "output \\CO[15] ;\n"
        "inv g (.A(i), .Y(\\CO[15] ));\n"
        "endmodule\n"
        "module top (i, o);\n"
        "input i;\n"
        "output o;\n"
        "wire \\a.b[0]$x ;\n"
        "\\a.b[0]$x  \\a.b[0]$x  (.i(i), .\\CO[15] (\\a.b[0]$x ));\n"
        "inv u2 (.A(\\a.b[0]$x ), .Y(o));\n"
        "endmodule\n");
    const netlist::Module* inner = design.find_module("a.b[0]$x");
    ASSERT_NE(inner, nullptr);
    EXPECT_EQ(inner->ports, (std::vector<std::string>{"CO[15]", "i"}));
    ASSERT_NE(inner->find_port("CO[15]"), nullptr);
    EXPECT_FALSE(inner->find_port("CO[15]")->bus);
    EXPECT_EQ(inner->find_port("CO[14]"), nullptr);

    const netlist::Module& top = design.top();
    EXPECT_EQ(top.name, "top");
    const netlist::Instance* instance = top.find_instance("a.b[0]$x");
    ASSERT_NE(instance, nullptr);
    EXPECT_EQ(instance->cell, "a.b[0]$x");
    EXPECT_EQ(instance->find_connection("CO[15]")->bits, std::vector<std::string>{"a.b[0]$x"});
    EXPECT_EQ(top.find_signal("a.b[0]$x", "wire")->bits(), std::vector<std::string>{"a.b[0]$x"});
}

TEST(Verilog, AssignAndExpressionErrorsNameFileAndLine)
{
    const std::string text =
        "module top (a, y);\n"                          // 1
        "input a;\n"                                    // 2
        "output [1:0] y;\n"                             // 3
        "wire [1:0] w;\n"                               // 4
        "assign y = w;\n"                               // 5
        "endmodule\n";

    EXPECT_EQ(error_of([&] { read(text); }), "");

    std::string narrow = text;
    narrow.replace(narrow.find("y = w"), 5, "y = a");
    std::string message = error_of([&] { read(narrow); });
    EXPECT_NE(message.find("t.v:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("2 bits to 1"), std::string::npos) << message;

    std::string wide = text;
    wide.replace(wide.find("y = w"), 5, "y = {w, a}");
    EXPECT_NE(error_of([&] { read(wide); }).find("t.v:5:"), std::string::npos);

    std::string replication = text;
    replication.replace(replication.find("y = w"), 5, "y = {2{a}}");
    EXPECT_NE(error_of([&] { read(replication); }).find("t.v:5:"), std::string::npos);

    std::string constant = text;
    constant.replace(constant.find("y = w"), 5, "y = {a, 1'b0}");
    EXPECT_NE(error_of([&] { read(constant); }).find("t.v:5:"), std::string::npos);

    std::string undeclared = text;
    undeclared.replace(undeclared.find("y = w"), 5, "y = {a, n}");
    EXPECT_NE(error_of([&] { read(undeclared); }).find("t.v:5: net n is not declared"), std::string::npos);
}
