#include "liberty/liberty.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>

using namespace arrivalcalc;
using arrivalcalc::testing::error_of;

namespace {

const std::string small_library =
    "library (small) {\n"                                              // 1
    "  delay_model : table_lookup;\n"                                  // 2
    "  time_unit : \"1ps\";\n"                                         // 3
    "  capacitive_load_unit (1, ff);\n"                                // 4
    "  voltage_unit : \"1mV\";\n"                                      // 5
    "  pulling_resistance_unit : \"1ohm\";\n"                          // 6
    "  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;\n"    // 7
    "  input_threshold_pct_rise : 40; input_threshold_pct_fall : 60;\n"            // 8
    "  output_threshold_pct_rise : 45; output_threshold_pct_fall : 55;\n"          // 9
    "  slew_lower_threshold_pct_rise : 10; slew_lower_threshold_pct_fall : 30;\n"  // 10
    "  slew_upper_threshold_pct_rise : 90; slew_upper_threshold_pct_fall : 70;\n"  // 11
    "  slew_derate_from_library : 0.6;\n"                              // 12
    "  wire_load (\"small\") { resistance : 1; }\n"                    // 13
    "  /* a comment\n"                                                 // 14
    "     over two lines */\n"                                         // 15
    "  lu_table_template (delay_2x3) {\n"                              // 16
    "    variable_1 : input_net_transition;\n"                         // 17
    "    variable_2 : total_output_net_capacitance;\n"                 // 18
    "    index_1 (\"10, 20\");\n"                                      // 19
    "    index_2 (\"1, 2, 4\");\n"                                     // 20
    "  }\n"                                                            // 21
    "  cell (inv) {\n"                                                 // 22
    "    area : 2.5;\n"                                                // 23
    "    leakage_power () { value : 1; when : \"A\"; }\n"              // 24
    "    pin (A) { direction : input; capacitance : 2; rise_capacitance : 2.5; }\n"  // 25
    "    pin (B, C) { direction : input; capacitance : 3; }\n"         // 26
    "    pin (D) { direction : input; rise_capacitance : 1; fall_capacitance : 1.5; }\n"  // 27
    "    pin (Y) {\n"                                                  // 28
    "      direction : output;\n"                                      // 29
    "      function : \"!A\";\n"                                       // 30
    "      timing () {\n"                                              // 31
    "        related_pin : \"A\";\n"                                   // 32
    "        timing_sense : negative_unate;\n"                         // 33
    "        cell_rise (delay_2x3) {\n"                                // 34
    "          values (\"1, 2, 3\", \\\n"                              // 35
    "                  \"4, 5, 6\");\n"                                // 36
    "        }\n"                                                      // 37
    "        cell_fall (delay_2x3) {\n"                                // 38
    "          index_1 (\"5, 50\");\n"                                 // 39
    "          values (\"7, 8, 9\", \"10, 11, 12\");\n"                // 40
    "        }\n"                                                      // 41
    "      }\n"                                                        // 42
    "    }\n"                                                          // 43
    "  }\n"                                                            // 44
    "}\n";                                                             // 45

liberty::Library read(const std::string& text)
{
    return liberty::read_liberty_text(text, "small.lib");
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(Liberty, HeaderUnitsAndThresholds)
{
    liberty::Library library = read(small_library);
    EXPECT_EQ(library.name, "small");
    EXPECT_DOUBLE_EQ(library.time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(library.capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(library.voltage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(library.resistance_unit, 1.0);
    EXPECT_DOUBLE_EQ(library.nominal_voltage, 1.8);
    EXPECT_DOUBLE_EQ(library.nominal_temperature, 25.0);

    const liberty::Thresholds& thresholds = library.thresholds;
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.40);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.60);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.45);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.55);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.10);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.30);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.90);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.70);
    EXPECT_DOUBLE_EQ(thresholds.slew_derate, 0.6);
}

TEST(Liberty, OtherUnits)
{
    liberty::Library library = read(replaced(replaced(replaced(small_library, "\"1ps\"", "\"1ns\""),
                                                      "(1, ff)", "(1, pf)"),
                                             "\"1ohm\"", "\"1kohm\""));
    EXPECT_DOUBLE_EQ(library.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(library.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(library.resistance_unit, 1e3);
    EXPECT_DOUBLE_EQ(read(replaced(small_library, "\"1ps\"", "\"10ps\"")).time_unit, 1e-11);
}

// A: rise split only, B and C: plain only, D: both splits and no plain value
TEST(Liberty, CapacitanceFallback)
{
    liberty::Library library = read(small_library);
    const liberty::Cell* cell = library.find_cell("inv");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(*cell->area, 2.5);

    const liberty::Pin* a = cell->find_pin("A");
    EXPECT_DOUBLE_EQ(a->capacitance_for(true), 2.5e-15);
    EXPECT_DOUBLE_EQ(a->capacitance_for(false), 2e-15);

    for (const char* name : {"B", "C"}) {
        const liberty::Pin* pin = cell->find_pin(name);
        ASSERT_NE(pin, nullptr) << name;
        EXPECT_DOUBLE_EQ(pin->capacitance_for(true), 3e-15);
        EXPECT_DOUBLE_EQ(pin->capacitance_for(false), 3e-15);
    }

    const liberty::Pin* d = cell->find_pin("D");
    EXPECT_DOUBLE_EQ(d->capacitance_for(true), 1e-15);
    EXPECT_DOUBLE_EQ(d->capacitance_for(false), 1.5e-15);

    liberty::Library rise_only = read(replaced(small_library, "fall_capacitance : 1.5; ", ""));
    const liberty::Pin* rise_only_pin = rise_only.find_cell("inv")->find_pin("D");
    EXPECT_DOUBLE_EQ(rise_only_pin->capacitance_for(true), 1e-15);
    EXPECT_NE(error_of([&] { rise_only_pin->capacitance_for(false); }).find("no capacitance"),
              std::string::npos);
}

TEST(Liberty, TableIndexFromTemplateOrOwn)
{
    liberty::Library library = read(small_library);
    const liberty::Pin* y = library.find_cell("inv")->find_pin("Y");
    ASSERT_EQ(y->timing.size(), 1u);
    const liberty::TimingArc& arc = y->timing[0];
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    EXPECT_EQ(arc.timing_type, "combinational");
    EXPECT_FALSE(arc.rise_transition);

    const liberty::Table& rise = *arc.cell_rise;
    EXPECT_EQ(rise.template_name, "delay_2x3");
    EXPECT_EQ(rise.line, 34);
    ASSERT_EQ(rise.index_1.size(), 2u);
    EXPECT_DOUBLE_EQ(rise.index_1[1], 20e-12);
    ASSERT_EQ(rise.index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(rise.index_2[2], 4e-15);
    EXPECT_DOUBLE_EQ(rise.values[0][2], 3e-12);
    EXPECT_DOUBLE_EQ(rise.values[1][0], 4e-12);

    const liberty::Table& fall = *arc.cell_fall;
    EXPECT_DOUBLE_EQ(fall.index_1[0], 5e-12);
    EXPECT_DOUBLE_EQ(fall.index_1[1], 50e-12);
    EXPECT_DOUBLE_EQ(fall.index_2[1], 2e-15);
    EXPECT_DOUBLE_EQ(fall.values[1][2], 12e-12);
}

TEST(Liberty, GarbledFileNamesFileAndLine)
{
    std::string missing_semicolon = replaced(small_library, "area : 2.5;", "area : 2.5");
    EXPECT_NE(error_of([&] { read(missing_semicolon); }).find("small.lib:24:"), std::string::npos);

    std::string stray = replaced(small_library, "function : \"!A\";", "function : \"!A\" B;");
    EXPECT_NE(error_of([&] { read(stray); }).find("small.lib:30:"), std::string::npos);

    std::string bad_number = replaced(small_library, "\"4, 5, 6\"", "\"4, 5x, 6\"");
    EXPECT_NE(error_of([&] { read(bad_number); }).find("small.lib:35:"), std::string::npos);

    std::string unclosed = replaced(small_library, "over two lines */", "over two lines");
    EXPECT_NE(error_of([&] { read(unclosed); }).find("small.lib:14: comment is never closed"),
              std::string::npos);
}

TEST(Liberty, TruncatedFileNamesFileAndLine)
{
    std::string cut = small_library.substr(0, small_library.find("        cell_fall"));
    std::string message = error_of([&] { read(cut); });
    EXPECT_NE(message.find("small.lib:37: file ends inside group"), std::string::npos) << message;

    EXPECT_NE(error_of([] { read(""); }).find("small.lib:1:"), std::string::npos);
}

TEST(Liberty, UnknownNamesWhereTheModelReads)
{
    std::string attribute = replaced(small_library, "direction : output;", "direction : output; drive : 3;");
    EXPECT_NE(error_of([&] { read(attribute); }).find("small.lib:29: unknown attribute 'drive'"),
              std::string::npos);

    std::string group = replaced(small_library, "    area : 2.5;", "    bus (Q) { }");
    EXPECT_NE(error_of([&] { read(group); }).find("small.lib:23: unknown group 'bus'"), std::string::npos);

    std::string table = replaced(small_library, "index_1 (\"5, 50\");", "index_1 (\"5, 50\"); scale : 2;");
    EXPECT_NE(error_of([&] { read(table); }).find("small.lib:39:"), std::string::npos);

    std::string header = replaced(small_library, "slew_derate_from_library : 0.6;", "slew_derate : 0.6;");
    EXPECT_NE(error_of([&] { read(header); }).find("small.lib:12:"), std::string::npos);
}

TEST(Liberty, TableChecks)
{
    std::string short_row = replaced(small_library, "\"10, 11, 12\"", "\"10, 11\"");
    EXPECT_NE(error_of([&] { read(short_row); }).find("small.lib:40:"), std::string::npos);

    std::string falling_index = replaced(small_library, "\"5, 50\"", "\"50, 5\"");
    EXPECT_NE(error_of([&] { read(falling_index); }).find("small.lib:39: index_1 is not strictly increasing"),
              std::string::npos);

    std::string unknown_template = replaced(small_library, "cell_rise (delay_2x3)", "cell_rise (delay_9)");
    EXPECT_NE(error_of([&] { read(unknown_template); }).find("small.lib:34:"), std::string::npos);

    std::string three = replaced(small_library, "index_2 (\"1, 2, 4\");",
                                 "index_2 (\"1, 2, 4\"); variable_3 : related_pin_transition; index_3 (\"1\");");
    EXPECT_NE(error_of([&] { read(three); }).find("small.lib:34: cell_rise uses three-dimensional template"),
              std::string::npos);

    std::string unused_three = replaced(small_library, "  cell (inv) {",
                                        "  lu_table_template (cube) { variable_1 : input_net_transition;"
                                        " variable_2 : total_output_net_capacitance;"
                                        " variable_3 : related_pin_transition; }\n  cell (inv) {");
    EXPECT_EQ(error_of([&] { read(unused_three); }), "");

    std::string variable = replaced(small_library, "variable_1 : input_net_transition;",
                                    "variable_1 : input_noise_width;");
    EXPECT_NE(error_of([&] { read(variable); }).find("small.lib:34:"), std::string::npos);
}

TEST(Liberty, UnitAndDelayModelChecks)
{
    EXPECT_NE(error_of([] { read(replaced(small_library, "\"1ps\"", "\"1fortnight\"")); }).find("small.lib:3:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read(replaced(small_library, "(1, ff)", "(1, nf)")); }).find("small.lib:4:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read(replaced(small_library, "table_lookup", "generic_cmos")); }).find("small.lib:2:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read(replaced(small_library, ": 90;", ": 100.5;")); }).find("small.lib:11:"),
              std::string::npos);
    EXPECT_EQ(error_of([] { read(replaced(small_library, ": 90;", ": 100;")); }), "");
}

// The kit's tt library, read whole. A missing file or unset PDK_ROOT fails.
TEST(Liberty, KitTypicalLibrary)
{
    std::string path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::is_regular_file(path)) << path << " is missing";

    auto start = std::chrono::steady_clock::now();
    liberty::Library library = liberty::read_liberty(path);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "read " << library.cells.size() << " cells in " << seconds << " s\n";

    EXPECT_DOUBLE_EQ(library.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(library.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(library.nominal_voltage, 1.8);
    EXPECT_DOUBLE_EQ(library.thresholds.slew_lower_rise, 0.2);

    const liberty::Cell* buffer = library.find_cell("sky130_fd_sc_hd__buf_1");
    ASSERT_NE(buffer, nullptr);
    const liberty::Pin* a = buffer->find_pin("A");
    ASSERT_NE(a, nullptr);
    EXPECT_NEAR(*a->rise_capacitance, 0.002191e-12, 1e-21);
    EXPECT_NEAR(*a->fall_capacitance, 0.002015e-12, 1e-21);
    EXPECT_NEAR(*a->capacitance, 0.002103e-12, 1e-21);

    const liberty::TimingArc& arc = buffer->find_pin("X")->timing.at(0);
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    EXPECT_NEAR(arc.cell_rise->values[0][0], 0.0490569e-9, 1e-18);
    EXPECT_NEAR(arc.cell_rise->index_2[6], 0.130015e-12, 1e-21);
}

namespace {

const std::string flop_library =
    "library (flops) {\n"                                                       // 1
    "  delay_model : table_lookup;\n"                                           // 2
    "  time_unit : \"1ns\";\n"                                                  // 3
    "  capacitive_load_unit (1, pf);\n"                                         // 4
    "  lu_table_template (vio_2x3) {\n"                                         // 5
    "    variable_1 : related_pin_transition;\n"                                // 6
    "    variable_2 : constrained_pin_transition;\n"                            // 7
    "    index_1 (\"0.01, 0.5\");\n"                                            // 8
    "    index_2 (\"0.01, 0.5, 1.5\");\n"                                       // 9
    "  }\n"                                                                     // 10
    "  lu_table_template (pulse_2) {\n"                                         // 11
    "    variable_1 : related_pin_transition;\n"                                // 12
    "    index_1 (\"0.01, 1.5\");\n"                                            // 13
    "  }\n"                                                                     // 14
    "  cell (dff) {\n"                                                          // 15
    "    ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"D\"; }\n"          // 16
    "    pin (CLK) {\n"                                                         // 17
    "      direction : input; clock : true; capacitance : 0.002;\n"            // 18
    "      timing () {\n"                                                       // 19
    "        related_pin : \"CLK\"; timing_type : min_pulse_width;\n"          // 20
    "        rise_constraint (pulse_2) { values (\"0.2, 0.4\"); }\n"            // 21
    "        fall_constraint (pulse_2) { values (\"0.25, 0.45\"); }\n"          // 22
    "      }\n"                                                                 // 23
    "    }\n"                                                                   // 24
    "    pin (D) {\n"                                                           // 25
    "      direction : input; capacitance : 0.002;\n"                           // 26
    "      timing () {\n"                                                       // 27
    "        related_pin : \"CLK\"; timing_type : setup_rising;\n"             // 28
    "        violation_delay_degrade_pct : 10;\n"                               // 29
    "        rise_constraint (vio_2x3) {\n"                                     // 30
    "          values (\"0.05, 0.15, 0.25\", \\\n"                              // 31
    "                  \"-0.01, 0.09, 0.15\");\n"                               // 32
    "        }\n"                                                               // 33
    "        fall_constraint (vio_2x3) {\n"                                     // 34
    "          index_1 (\"0.02, 0.6\");\n"                                      // 35
    "          values (\"0.1, 0.3, 0.6\", \"0.0, 0.2, 0.5\");\n"                // 36
    "        }\n"                                                               // 37
    "      }\n"                                                                 // 38
    "      timing () {\n"                                                       // 39
    "        related_pin : \"CLK\"; timing_type : hold_rising;\n"              // 40
    "        rise_constraint (vio_2x3) {\n"                                     // 41
    "          values (\"-0.03, -0.1, -0.2\", \"0.02, -0.05, -0.15\");\n"       // 42
    "        }\n"                                                               // 43
    "      }\n"                                                                 // 44
    "    }\n"                                                                   // 45
    "    pin (Q) { direction : output; function : \"IQ\"; }\n"                  // 46
    "  }\n"                                                                     // 47
    "}\n";                                                                      // 48

liberty::Library read_flops(const std::string& text)
{
    return liberty::read_liberty_text(text, "flops.lib");
}

}  // namespace

TEST(Liberty, ConstraintTablesInBothShapes)
{
    liberty::Library library = read_flops(flop_library);
    const liberty::Cell* cell = library.find_cell("dff");
    ASSERT_NE(cell, nullptr);

    const liberty::Pin* d = cell->find_pin("D");
    ASSERT_EQ(d->timing.size(), 2u);
    const liberty::TimingArc& setup = d->timing[0];
    EXPECT_EQ(setup.timing_type, "setup_rising");
    EXPECT_EQ(setup.related_pin, "CLK");
    EXPECT_FALSE(setup.cell_rise);

    const liberty::Table& rise = *setup.rise_constraint;
    EXPECT_EQ(rise.line, 30);
    ASSERT_EQ(rise.variables.size(), 2u);
    EXPECT_EQ(rise.variables[0], "related_pin_transition");
    EXPECT_EQ(rise.variables[1], "constrained_pin_transition");
    EXPECT_DOUBLE_EQ(rise.index_1[1], 0.5e-9);
    EXPECT_DOUBLE_EQ(rise.index_2[2], 1.5e-9);
    EXPECT_DOUBLE_EQ(rise.values[0][2], 0.25e-9);
    EXPECT_DOUBLE_EQ(rise.values[1][0], -0.01e-9);

    const liberty::Table& fall = *setup.fall_constraint;
    EXPECT_DOUBLE_EQ(fall.index_1[0], 0.02e-9);
    EXPECT_DOUBLE_EQ(fall.values[1][1], 0.2e-9);

    const liberty::TimingArc& hold = d->timing[1];
    EXPECT_EQ(hold.timing_type, "hold_rising");
    EXPECT_DOUBLE_EQ(hold.rise_constraint->values[0][1], -0.1e-9);
    EXPECT_FALSE(hold.fall_constraint);

    const liberty::TimingArc& pulse = cell->find_pin("CLK")->timing.at(0);
    EXPECT_EQ(pulse.timing_type, "min_pulse_width");
    ASSERT_TRUE(pulse.fall_constraint);
    EXPECT_TRUE(pulse.fall_constraint->index_2.empty());
    ASSERT_EQ(pulse.fall_constraint->values.size(), 2u);
    EXPECT_DOUBLE_EQ(pulse.fall_constraint->values[1][0], 0.45e-9);
    EXPECT_DOUBLE_EQ(pulse.rise_constraint->index_1[1], 1.5e-9);
}

TEST(Liberty, GarbledConstraintTableNamesFileAndLine)
{
    std::string bad_number = replaced(flop_library, "\"-0.01, 0.09, 0.15\"", "\"-0.01, 0.09x, 0.15\"");
    std::string message = error_of([&] { read_flops(bad_number); });
    EXPECT_NE(message.find("flops.lib:31:"), std::string::npos) << message;

    std::string short_row = replaced(flop_library, "\"0.0, 0.2, 0.5\"", "\"0.0, 0.2\"");
    message = error_of([&] { read_flops(short_row); });
    EXPECT_NE(message.find("flops.lib:36:"), std::string::npos) << message;

    std::string twice = replaced(flop_library, "        fall_constraint (vio_2x3) {",
                                 "        rise_constraint (vio_2x3) {");
    message = error_of([&] { read_flops(twice); });
    EXPECT_NE(message.find("flops.lib:34: second rise_constraint"), std::string::npos) << message;

    std::string unknown_template = replaced(flop_library, "fall_constraint (pulse_2)", "fall_constraint (pulse_9)");
    message = error_of([&] { read_flops(unknown_template); });
    EXPECT_NE(message.find("flops.lib:22:"), std::string::npos) << message;

    std::string stray = replaced(flop_library, "index_1 (\"0.02, 0.6\");", "index_1 (\"0.02, 0.6\"); scale : 2;");
    message = error_of([&] { read_flops(stray); });
    EXPECT_NE(message.find("flops.lib:35:"), std::string::npos) << message;
}
