#include "netlist/verilog.h"
#include "spef/spef.h"

#include "test_support.h"

#include <gtest/gtest.h>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

netlist::Module flat_of(const std::string& text, char divider = '/')
{
    return netlist::flatten(netlist::read_verilog_text(text, "t.v"), divider);
}

std::string net_of(const netlist::Module& flat, const std::string& instance, const std::string& pin)
{
    const netlist::Instance* cell = flat.find_instance(instance);
    if (!cell)
        return "no instance " + instance;
    const netlist::Connection* connection = cell->find_connection(pin);
    if (!connection)
        return "no pin " + pin;
    return connection->net;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

const std::string three_bit_module =
    "module pass3 (A, Y);\n"                            // 1
    "input [2:0] A;\n"                                  // 2
    "output [2:0] Y;\n"                                 // 3
    "buf b2 (.A(A[2]), .X(Y[2]));\n"                    // 4
    "buf b1 (.A(A[1]), .X(Y[1]));\n"                    // 5
    "buf b0 (.A(A[0]), .X(Y[0]));\n"                    // 6
    "endmodule\n"                                       // 7
    "module top (x, y, z);\n"                           // 8
    "input x;\n"                                        // 9
    "input [3:0] y;\n"                                  // 10
    "output [2:0] z;\n"                                 // 11
    "pass3 u1 (.A({x, y[1:0]}), .Y(z));\n"              // 12
    "endmodule\n";

const std::string pair_module =
    "module pair (A, Y);\n"
    "input A;\n"
    "output Y;\n"
    "wire n;\n"
    "inv i1 (.A(A), .Y(n));\n"
    "inv i2 (.A(n), .Y(Y));\n"
    "endmodule\n"
    "module top (a, y);\n"
    "input a;\n"
    "output y;\n"
    "wire m;\n"
    "pair u1 (.A(a), .Y(m));\n"
    "pair u2 (.A(m), .Y(y));\n"
    "endmodule\n";

}  // namespace

TEST(Flatten, ConcatenationOnSubmodulePort)
{
    netlist::Module flat = flat_of(three_bit_module);
    EXPECT_EQ(flat.name, "top");
    ASSERT_EQ(flat.instances.size(), 3u);
    EXPECT_EQ(net_of(flat, "u1/b2", "A"), "x");
    EXPECT_EQ(net_of(flat, "u1/b1", "A"), "y[1]");
    EXPECT_EQ(net_of(flat, "u1/b0", "A"), "y[0]");
    EXPECT_EQ(net_of(flat, "u1/b2", "X"), "z[2]");
    EXPECT_EQ(net_of(flat, "u1/b0", "X"), "z[0]");
    EXPECT_EQ(flat.find_instance("u1/b1")->find_connection("A")->bits, std::vector<std::string>{"y[1]"});
}

TEST(Flatten, ConcatenationOnAssignLeft)
{
    netlist::Module flat = flat_of(
        "module top (c, y, z);\n"
        "input [1:0] c;\n"
        "output y, z;\n"
        "wire a, b;\n"
        "assign {a, b} = c[1:0];\n"
        "buf ua (.A(a), .X(y));\n"
        "buf ub (.A(b), .X(z));\n"
        "endmodule\n");
    EXPECT_EQ(net_of(flat, "ua", "A"), "c[1]");
    EXPECT_EQ(net_of(flat, "ub", "A"), "c[0]");
    EXPECT_EQ(flat.net_name("a"), "c[1]");
    EXPECT_EQ(flat.net_name("b"), "c[0]");
}

TEST(Flatten, PartSelectsThroughSubmodulePort)
{
    netlist::Module flat = flat_of(
        "module pass2 (A, Y);\n"
        "input [1:0] A;\n"
        "output [1:0] Y;\n"
        "buf b1 (.A(A[1]), .X(Y[1]));\n"
        "buf b0 (.A(A[0]), .X(Y[0]));\n"
        "endmodule\n"
        "module top (w, v, y, z);\n"
        "input [3:0] w;\n"
        "input [0:3] v;\n"
        "output [1:0] y, z;\n"
        "pass2 down (.A(w[2:1]), .Y(y));\n"
        "pass2 up (.A(v[1:2]), .Y(z));\n"
        "endmodule\n");
    EXPECT_EQ(net_of(flat, "down/b1", "A"), "w[2]");
    EXPECT_EQ(net_of(flat, "down/b0", "A"), "w[1]");
    EXPECT_EQ(net_of(flat, "up/b1", "A"), "v[1]");
    EXPECT_EQ(net_of(flat, "up/b0", "A"), "v[2]");
}

TEST(Flatten, AssignedNetsAreOneNetNamedByThePort)
{
    const std::string text =
        "module top (i, o);\n"
        "input i;\n"
        "output o;\n"
        "wire w, s;\n"
        "buf d (.A(i), .X(w));\n"
        "assign o = w;\n"
        "buf r (.A(w), .X(s));\n"
        "endmodule\n";

    // either side of the assign, and the wire declared before the port
    std::string reversed = replaced(text, "assign o = w;", "assign w = o;");
    std::string wire_first = replaced(reversed, "output o;\nwire w, s;\n", "wire w, s;\noutput o;\n");
    for (const std::string& variant : {text, reversed, wire_first}) {
        netlist::Module flat = flat_of(variant);
        EXPECT_EQ(net_of(flat, "d", "X"), "o") << variant;
        EXPECT_EQ(net_of(flat, "r", "A"), "o") << variant;
        EXPECT_EQ(flat.net_name("w"), "o") << variant;
        EXPECT_EQ(flat.net_name("o"), "o") << variant;
        EXPECT_EQ(net_of(flat, "r", "X"), "s") << variant;
        EXPECT_EQ(flat.aliases.count("o"), 0u) << variant;
    }
}

TEST(Flatten, NetTakesTheNameNearestTheTop)
{
    const std::string text =
        "module inner (A, Y);\n"
        "input A;\n"
        "output Y;\n"
        "wire deep;\n"
        "assign deep = A;\n"
        "buf b (.A(deep), .X(Y));\n"
        "endmodule\n"
        "module middle (A, Y);\n"
        "input A;\n"
        "output Y;\n"
        "wire mid;\n"
        "assign mid = A;\n"
        "inner u2 (.A(mid), .Y(Y));\n"
        "endmodule\n"
        "module top (i, o);\n"
        "input i;\n"
        "output o;\n"
        "wire t;\n"
        "buf d (.A(i), .X(t));\n"
        "middle u1 (.A(t), .Y(o));\n"
        "endmodule\n";

    netlist::Module flat = flat_of(text);
    EXPECT_EQ(net_of(flat, "u1/u2/b", "A"), "t");
    EXPECT_EQ(flat.net_name("u1/mid"), "t");
    EXPECT_EQ(flat.net_name("u1/u2/deep"), "t");

    // left open at the top, a name in u1 wins over the one in u1/u2
    std::string open_top = replaced(replaced(text, "buf d (.A(i), .X(t));\n", ""), "u1 (.A(t)", "u1 (.A()");
    netlist::Module partial = flat_of(open_top);
    std::string name = net_of(partial, "u1/u2/b", "A");
    EXPECT_TRUE(name == "u1/A" || name == "u1/mid") << name;
    EXPECT_EQ(partial.net_name("u1/u2/deep"), name);
    EXPECT_EQ(partial.net_name("u1/mid"), name);
}

TEST(Flatten, SubmodulePortNamesAreAliases)
{
    netlist::Module flat = flat_of(three_bit_module);
    EXPECT_EQ(flat.net_name("u1/A[2]"), "x");
    EXPECT_EQ(flat.net_name("u1/A[0]"), "y[0]");
    EXPECT_EQ(flat.net_name("u1/Y[1]"), "z[1]");
}

TEST(Flatten, SubmoduleInstantiatedTwice)
{
    netlist::Module flat = flat_of(pair_module);
    ASSERT_EQ(flat.instances.size(), 4u);
    for (const char* name : {"u1/i1", "u1/i2", "u2/i1", "u2/i2"})
        EXPECT_NE(flat.find_instance(name), nullptr) << name;

    EXPECT_EQ(net_of(flat, "u1/i1", "A"), "a");
    EXPECT_EQ(net_of(flat, "u1/i1", "Y"), "u1/n");
    EXPECT_EQ(net_of(flat, "u1/i2", "A"), "u1/n");
    EXPECT_EQ(net_of(flat, "u1/i2", "Y"), "m");
    EXPECT_EQ(net_of(flat, "u2/i1", "A"), "m");
    EXPECT_EQ(net_of(flat, "u2/i1", "Y"), "u2/n");
    EXPECT_EQ(net_of(flat, "u2/i2", "Y"), "y");

    netlist::Module dotted = flat_of(pair_module, '.');
    EXPECT_NE(dotted.find_instance("u2.i1"), nullptr);
    EXPECT_EQ(net_of(dotted, "u2.i1", "Y"), "u2.n");
}

TEST(Flatten, EscapedNamesThroughHierarchy)
{
    netlist::Module flat = flat_of(
        "module \\a.b[0]$x  (\\CO[15] , i);\n"
        "input i;\n"
        "output \\CO[15] ;\n"
        "wire \\a.b[0]$x ;\n"
        "inv \\a.b[0]$x  (.A(i), .Y(\\a.b[0]$x ));\n"
        "buf g (.A(\\a.b[0]$x ), .X(\\CO[15] ));\n"
        "endmodule\n"
        "module top (i, o);\n"
        "input i;\n"
        "output o;\n"
        "wire \\a.b[0]$x ;\n"
        "\\a.b[0]$x  \\a.b[0]$x  (.i(i), .\\CO[15] (\\a.b[0]$x ));\n"
        "inv u2 (.A(\\a.b[0]$x ), .Y(o));\n"
        "endmodule\n");
    ASSERT_EQ(flat.instances.size(), 3u);
    EXPECT_EQ(net_of(flat, "a.b[0]$x/a.b[0]$x", "A"), "i");
    EXPECT_EQ(net_of(flat, "a.b[0]$x/a.b[0]$x", "Y"), "a.b[0]$x/a.b[0]$x");
    EXPECT_EQ(net_of(flat, "a.b[0]$x/g", "X"), "a.b[0]$x");
    EXPECT_EQ(net_of(flat, "u2", "A"), "a.b[0]$x");
}

TEST(Flatten, SubmoduleConnectionErrorsNameFileAndLine)
{
    std::string narrow = replaced(three_bit_module, "{x, y[1:0]}", "y[1:0]");
    std::string message = error_of([&] { flat_of(narrow); });
    EXPECT_NE(message.find("t.v:12:"), std::string::npos) << message;
    EXPECT_NE(message.find("port A of pass3 has 3 bits but u1 connects 2"), std::string::npos) << message;

    std::string wide = replaced(three_bit_module, "{x, y[1:0]}", "y");
    message = error_of([&] { flat_of(wide); });
    EXPECT_NE(message.find("t.v:12:"), std::string::npos) << message;
    EXPECT_NE(message.find("connects 4"), std::string::npos) << message;

    std::string exact = replaced(three_bit_module, "{x, y[1:0]}", "y[2:0]");
    EXPECT_EQ(error_of([&] { flat_of(exact); }), "");

    std::string missing_port = replaced(three_bit_module, ".Y(z)", ".Q(z)");
    message = error_of([&] { flat_of(missing_port); });
    EXPECT_NE(message.find("t.v:12:"), std::string::npos) << message;
    EXPECT_NE(message.find("module pass3 has no port Q"), std::string::npos) << message;

    std::string wide_pin = replaced(three_bit_module, "buf b1 (.A(A[1])", "buf b1 (.A(A[1:0])");
    message = error_of([&] { flat_of(wide_pin); });
    EXPECT_NE(message.find("t.v:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("pin A of cell buf connects 2 bits"), std::string::npos) << message;

    std::string concatenated_pin = replaced(three_bit_module, "buf b1 (.A(A[1])", "buf b1 (.A({A[1], A[0]})");
    EXPECT_NE(error_of([&] { flat_of(concatenated_pin); }).find("t.v:5:"), std::string::npos);
}

TEST(Flatten, ModuleThatInstantiatesItselfIsAnError)
{
    const std::string text =
        "module loop (a);\n"                            // 1
        "input a;\n"                                    // 2
        "inv g (.A(a));\n"                              // 3
        "loop again (.a(a));\n"                         // 4
        "endmodule\n"                                   // 5
        "module top (a);\n"                             // 6
        "input a;\n"                                    // 7
        "loop u1 (.a(a));\n"                            // 8
        "endmodule\n";
    std::string message = error_of([&] { flat_of(text); });
    EXPECT_NE(message.find("t.v:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("module loop instantiates itself"), std::string::npos) << message;

    std::string through_another = replaced(text, "loop again", "ring again") +
                                  "module ring (a);\ninput a;\nloop back (.a(a));\nendmodule\n";
    message = error_of([&] { flat_of(through_another); });
    EXPECT_NE(message.find("instantiates itself"), std::string::npos) << message;
}

TEST(Flatten, LoneModuleThatInstantiatesItselfNamesLine)
{
    std::string message = error_of([&] {
        flat_of("module loop (a);\n"
                "input a;\n"
                "loop again (.a(a));\n"
                "endmodule\n");
    });
    EXPECT_NE(message.find("t.v:1:"), std::string::npos) << message;
}

// An escaped top-level name holding the divider gives two nets one flat
// name; it is refused, not merged
TEST(Flatten, EscapedNameWithTheDividerIsRefused)
{
    const std::string text = "module sub (a);\ninput a;\nwire n5;\ncell c (.A(a), .Y(n5));\nendmodule\n"
                             "module top (a);\ninput a;\nwire \\u1/n5 ;\n"
                             "sub u1 (.a(a));\ncell d (.A(a), .Y(\\u1/n5 ));\nendmodule\n";
    netlist::Netlist design = netlist::read_verilog_text(text, "t.v");
    std::string message = error_of([&] { netlist::flatten(design); });
    EXPECT_NE(message.find("t.v:"), std::string::npos) << message;
    EXPECT_NE(message.find("net u1/n5 of the flat netlist is named twice"), std::string::npos) << message;
}

TEST(Flatten, TwoTopModulesIsAnError)
{
    std::string text =
        "module other (a);\n"                           // 1
        "input a;\n"                                    // 2
        "endmodule\n"                                   // 3
        "module top (a);\n"                             // 4
        "input a;\n"                                    // 5
        "inv g (.A(a));\n"                              // 6
        "endmodule\n";
    std::string message = error_of([&] { flat_of(text); });
    EXPECT_NE(message.find("t.v:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("second top module top beside other"), std::string::npos) << message;

    EXPECT_EQ(error_of([&] { flat_of(replaced(text, "inv g (.A(a))", "other g (.a(a))")); }), "");
}

// Counts from tests/fixtures/gcd/6_final.v: module gcd holds 259 cell
// instances beside _119_, and the ALU module holds 212 (each counted as the
// lines starting " sky130_fd_sc_hd__" on either side of line 1071)
TEST(Flatten, GcdRoutedNetlist)
{
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/fixtures/gcd/6_final.v"));
    ASSERT_EQ(design.modules.size(), 2u);
    EXPECT_EQ(design.top().name, "gcd");
    const netlist::Module* alu = design.find_module("ALU_16_0_16_0_16_unused_CO[14:0]_X_KOGGE_STONE");
    ASSERT_NE(alu, nullptr);
    EXPECT_EQ(alu->instances.size(), 212u);
    EXPECT_EQ(design.top().instances.size(), 260u);
    EXPECT_NE(alu->find_port("CO[15]"), nullptr);

    netlist::Module flat = netlist::flatten(design);
    EXPECT_EQ(flat.instances.size(), 471u);
    EXPECT_EQ(flat.find_instance("_119_"), nullptr);

    // ports
    EXPECT_NE(flat.find_port("req_msg[31]"), nullptr);
    EXPECT_NE(flat.find_port("req_msg[0]"), nullptr);
    EXPECT_EQ(flat.find_port("req_msg[32]"), nullptr);
    EXPECT_NE(flat.find_port("resp_msg[15]"), nullptr);
    EXPECT_EQ(flat.find_port("resp_msg[16]"), nullptr);
    EXPECT_EQ(flat.net_name("req_msg[31]"), "req_msg[31]");

    // _119_/_048_ is a wire of the ALU driven by _119_/_177_ (line 1478)
    EXPECT_EQ(net_of(flat, "_119_/_177_", "X"), "_119_/_048_");
    EXPECT_EQ(flat.net_name("_119_/_048_"), "_119_/_048_");

    // .A({_001_, _019_, ..., _034_}) puts _001_ on A[15] and _024_ on A[9]
    EXPECT_EQ(net_of(flat, "_119_/_184_", "A"), "_001_");
    EXPECT_EQ(net_of(flat, "_119_/_177_", "B"), "_024_");
    EXPECT_EQ(net_of(flat, "_119_/_177_", "A"), "net_1");
    EXPECT_EQ(net_of(flat, "_119_/_131_", "Y"), "net45");

    // the scalar port \CO[15] reaches the top wire _032_
    EXPECT_EQ(net_of(flat, "_119_/_205_", "X"), "_032_");
    EXPECT_EQ(net_of(flat, "place139", "A"), "_032_");

    // escaped top-level flop names
    EXPECT_EQ(net_of(flat, "dpath.a_reg.out[0]$_DFFE_PP_", "D"), "_044_");
}

// Every *CONN pin of the routed SPEF names a flat instance or port on the
// net the SPEF says. The 1430 pins are the lines starting "*I " or "*P " in
// 6_final.spef.
TEST(Flatten, GcdSpefAgreesWithFlatNetlist)
{
    netlist::Module flat = netlist::flatten(
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/fixtures/gcd/6_final.v")));
    spef::Spef parasitics =
        spef::read_spef(arrivalcalc::testing::source_path("tests/fixtures/gcd/6_final.spef"));
    ASSERT_EQ(parasitics.nets.size(), 504u);
    EXPECT_NE(parasitics.find_net("_119_/_048_"), nullptr);

    int checked = 0;
    for (const spef::Net& net : parasitics.nets) {
        std::string net_name = flat.net_name(spef::netlist_name(net.name, parasitics.bus_delimiter));
        for (const spef::Connection& connection : net.connections) {
            std::string where = parasitics.file + ":" + std::to_string(connection.line) + " " + connection.name;
            if (connection.port) {
                std::string port = spef::netlist_name(connection.name, parasitics.bus_delimiter);
                EXPECT_NE(flat.find_port(port), nullptr) << where;
                EXPECT_EQ(flat.net_name(port), net_name) << where;
            } else {
                spef::PinName pin = spef::split_pin(connection.name, parasitics.delimiter);
                EXPECT_EQ(net_of(flat, pin.instance, pin.pin), net_name) << where;
            }
            ++checked;
        }
    }
    EXPECT_EQ(checked, 1430);
}
