#include "table_check.h"

#include "arc_sequences.h"
#include "cells.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::contains;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::slew_load_table;
using arrivalcalc::testing::source_path;
using nlohmann::json;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

// 3 x 3, every corner of every cell different
liberty::Table grid_table(double scale)
{
    return slew_load_table({0.1 * ns, 0.5 * ns, 1.5 * ns}, {1 * ff, 10 * ff, 50 * ff},
                           {{10 * ps * scale, 30 * ps * scale, 90 * ps * scale},
                            {14 * ps * scale, 37 * ps * scale, 101 * ps * scale},
                            {25 * ps * scale, 52 * ps * scale, 130 * ps * scale}});
}

liberty::TimingArc group(const std::string& related, const std::string& sense, const std::string& type)
{
    liberty::TimingArc arc;
    arc.related_pin = related;
    arc.timing_sense = sense;
    arc.timing_type = type;
    return arc;
}

// simulated [slew][load] over two check slews and one check load
Table column(double first, double second)
{
    return {{first}, {second}};
}

}  // namespace

TEST(TableCheck, WrittenValueIsBilinearOffTheGridInBothAxes)
{
    liberty::TimingArc written = group("A", "negative_unate", "combinational");
    written.cell_fall = grid_table(1.0);
    ArcTables simulated;
    simulated.cell_fall = column(20 * ps, 110 * ps);

    // 0.3 ns and 5.5 fF: halfway in both axes of the first cell;
    // 1.0 ns and 30 fF: halfway in both axes of the last cell
    std::vector<TableRow> rows =
        compare_arc(written, simulated, "cell", "A to Y", {0.3 * ns, 1.0 * ns}, {5.5 * ff}, "lib");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_NEAR(rows[0].written, (10 + 30 + 14 + 37) / 4.0 * ps, 1e-6 * ps);
    EXPECT_EQ(rows[0].table, "cell_fall");
    EXPECT_DOUBLE_EQ(rows[0].simulated, 20 * ps);
    EXPECT_DOUBLE_EQ(rows[1].simulated, 110 * ps);

    rows = compare_arc(written, simulated, "cell", "A to Y", {0.3 * ns, 1.0 * ns}, {30 * ff}, "lib");
    EXPECT_NEAR(rows[1].written, (37 + 101 + 52 + 130) / 4.0 * ps, 1e-6 * ps);

    // a quarter of the way in slew, three quarters in load
    rows = compare_arc(written, simulated, "cell", "A to Y", {0.2 * ns, 0.75 * ns}, {40 * ff}, "lib");
    double low = 30 + 0.75 * (90 - 30);
    double high = 37 + 0.75 * (101 - 37);
    EXPECT_NEAR(rows[0].written, (low + 0.25 * (high - low)) * ps, 1e-6 * ps);
}

TEST(TableCheck, TableOnOneSideOnlyOrPointOffTheGridFails)
{
    liberty::TimingArc written = group("A", "negative_unate", "combinational");
    written.cell_fall = grid_table(1.0);
    ArcTables simulated;
    simulated.cell_fall = column(20 * ps, 110 * ps);
    simulated.cell_rise = column(20 * ps, 110 * ps);
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns, 1.0 * ns}, {5 * ff}, "lib"); }),
                    "cell_rise was simulated but not written"));

    simulated.cell_rise.clear();
    written.rise_transition = grid_table(1.0);
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns, 1.0 * ns}, {5 * ff}, "lib"); }),
                    "rise_transition was written but not simulated"));
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns}, {5 * ff}, "lib"); }),
                    "2 simulated slews for 1 check slews"));

    written.rise_transition.reset();
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns, 1.6 * ns}, {5 * ff}, "lib"); }),
                    "outside the table's grid"));
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns, 1.0 * ns}, {51 * ff}, "lib"); }),
                    "outside the table's grid"));
    EXPECT_TRUE(contains(error_of([&] { compare_arc(written, simulated, "c", "A to Y", {0.3 * ns, 1.0 * ns}, {5 * ff, 6 * ff}, "lib"); }),
                    "simulated loads"));
}

TEST(TableCheck, TimingGroupMatchesPinTypeAndSense)
{
    liberty::Cell cell;
    cell.name = "mux";
    liberty::Pin pin;
    pin.name = "X";
    pin.timing = {group("S", "positive_unate", "combinational"), group("S", "negative_unate", "combinational")};
    pin.timing[1].line = 42;
    cell.pins.push_back(pin);

    Arc arc;
    arc.related_pin = "S";
    arc.output_pin = "X";
    arc.timing_sense = "negative_unate";
    EXPECT_EQ(timing_group(cell, arc, "lib").line, 42);

    arc.timing_type = "three_state_enable";
    EXPECT_TRUE(contains(error_of([&] { timing_group(cell, arc, "lib"); }), "has no S to X negative_unate three_state_enable group"));

    arc.timing_type = "combinational";
    cell.pins[0].timing.push_back(cell.pins[0].timing[1]);
    EXPECT_TRUE(contains(error_of([&] { timing_group(cell, arc, "lib"); }), "a second"));

    arc.output_pin = "Y";
    EXPECT_TRUE(contains(error_of([&] { timing_group(cell, arc, "lib"); }), "has no pin Y"));
}

TEST(TableCheck, FiguresTakeTheWorstRatioInEitherOrder)
{
    // 100 ps against 104 ps is 4 ps over a 5.2 ps bound; 20 ps against
    // 21.5 ps is 1.5 ps over the 2 ps floor
    TableRow larger{"sky130_fd_sc_hd__inv_6", "A to Y", "cell_fall", 1.4 * ns, 32 * ff, 100 * ps, 104 * ps};
    TableRow smaller{"sky130_fd_sc_hd__inv_6", "A to Y", "cell_rise", 1.4 * ns, 32 * ff, 20 * ps, 21.5 * ps};
    TableRow other{"sky130_fd_sc_hd__buf_1", "A to X", "cell_rise", 4.4 * ns, 1.4 * ff, 24.29 * ps, 26.64 * ps};
    std::vector<std::string> cells = {"sky130_fd_sc_hd__inv_6", "sky130_fd_sc_hd__buf_1"};
    for (const std::vector<TableRow>& rows : {std::vector<TableRow>{larger, smaller, other},
                                              std::vector<TableRow>{other, smaller, larger}}) {
        std::string text = table_figures(rows, cells);
        EXPECT_TRUE(contains(text, "inv_6_ratio = 0.7692\n")) << text;
        EXPECT_TRUE(contains(text, "inv_6_error_ps = -4.000\n")) << text;
        EXPECT_TRUE(contains(text, "inv_6_error_pct = -3.846\n")) << text;
        EXPECT_TRUE(contains(text, "buf_1_ratio = 1.1750\n")) << text;
    }

    // just past the bound: 5.01% of 200 ps, and 2.01 ps under 40 ps
    std::string past = table_figures({{"a__x", "A to X", "cell_rise", ns, ff, 210.02 * ps, 200 * ps},
                                      {"b__y", "A to Y", "cell_fall", ns, ff, 7.99 * ps, 10 * ps}},
                                     {"a__x", "b__y"});
    EXPECT_TRUE(contains(past, "x_ratio = 1.0020\n")) << past;
    EXPECT_TRUE(contains(past, "y_ratio = 1.0050\n")) << past;

    EXPECT_TRUE(contains(error_of([&] { table_figures({larger}, cells); }), "no table rows of sky130_fd_sc_hd__buf_1"));
}

TEST(TableCheck, CheckPointsReadAndLieBetweenGridPoints)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    for (const CellDescription& cell : set.cells) {
        EXPECT_FALSE(cell.check_slew_index.empty()) << cell.name;
        EXPECT_FALSE(cell.check_load_index.empty()) << cell.name;
    }
    const CellDescription* inverter = set.find_cell("sky130_fd_sc_hd__inv_6");
    ASSERT_TRUE(inverter);
    EXPECT_NE(std::find(inverter->check_slew_index.begin(), inverter->check_slew_index.end(), 1.4 * ns),
              inverter->check_slew_index.end());

    auto message_with = [](const json& check) {
        json root = json::parse(read_file_text(source_path("decks/cells.json")));
        for (json& cell : root["cells"]) {
            if (cell["name"] == "sky130_fd_sc_hd__nand2_1") {
                if (check.is_null())
                    cell.erase("table_check");
                else
                    cell["table_check"] = check;
            }
        }
        return error_of([&] { read_cells_text(root.dump(), "cells.json"); });
    };
    // nand2_1: slews 0.01 to 1.6 ns, loads 0.0005 to 0.5 pF
    EXPECT_EQ(message_with({{"slew_ns", {0.011, 1.59}}, {"load_pf", {0.0006, 0.49}}}), "");
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 1.6001}}, {"load_pf", {0.003, 0.004}}}), "lies outside the grid"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 0.4}}, {"load_pf", {0.0004999, 0.003}}}), "lies outside the grid"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 0.32}}, {"load_pf", {0.003, 0.004}}}), "0.32 ns is a grid point"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 0.4}}, {"load_pf", {0.003, 0.05}}}), "0.05 pF is a grid point"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 0.2}}, {"load_pf", {0.003, 0.004}}}), "must increase strictly"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3}}, {"load_pf", {0.003, 0.004}}}), "must hold at least two values"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, "fast"}}, {"load_pf", {0.003, 0.004}}}), "must be a positive number"));
    EXPECT_TRUE(contains(message_with({{"slew_ns", {0.3, 0.4}}}), "missing load_pf"));
    EXPECT_TRUE(contains(message_with(json()), "missing table_check"));
}

TEST(TableCheck, CellTablesNeedOneResultPerSession)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    const CellDescription& nand = *set.find_cell("sky130_fd_sc_hd__nand2_1");
    DeckSetup setup;
    setup.header = ".include \"header.spice\"\n.include \"nand2_1.spice\"";
    setup.conditions.vdd = 1.8;
    std::vector<DelaySession> sessions =
        delay_sessions(nand, setup, read_file_text(source_path("decks/delay_arc.spice")),
                       read_file_text(source_path("decks/arc_sequence.spice")));
    ASSERT_EQ(sessions.size(), 2u);
    EXPECT_TRUE(contains(sessions[0].deck.text, "\n.include \"header.spice\"\n.include \"nand2_1.spice\"\n"));
    EXPECT_FALSE(contains(sessions[0].deck.text, ".lib "));

    Results empty;
    EXPECT_TRUE(contains(error_of([&] { cell_tables(sessions, {&empty}, nand, setup.conditions); }),
                    "1 results for 2 delay sessions"));
}

namespace {

// The stand-in of tests/cases/bench pulls up through 10 kohm and down
// through 20 kohm; thresholds as below, every edge's unequal
struct StandInTables {
    double cell_rise, cell_fall, rise_transition, fall_transition;
};

StandInTables stand_in(double slew, double load)
{
    using arrivalcalc::testing::ramp_crossing;
    double rise_tau = 10e3 * load;
    double fall_tau = 20e3 * load;
    double rise_ramp = slew * 0.8 / (0.9 - 0.1);
    double fall_ramp = slew * 0.8 / (0.7 - 0.3);
    return {ramp_crossing(0.5, rise_ramp, rise_tau) - 0.4 * rise_ramp,
            ramp_crossing(0.5, fall_ramp, fall_tau) - 0.4 * fall_ramp,
            (ramp_crossing(0.9, rise_ramp, rise_tau) - ramp_crossing(0.1, rise_ramp, rise_tau)) / 0.8,
            (ramp_crossing(0.7, fall_ramp, fall_tau) - ramp_crossing(0.3, fall_ramp, fall_tau)) / 0.8};
}

std::string liberty_values(const std::vector<double>& slews, const std::vector<double>& loads,
                           double StandInTables::*member)
{
    std::string text = "values (";
    for (std::size_t i = 0; i < slews.size(); ++i) {
        text += i ? ", \"" : "\"";
        for (std::size_t j = 0; j < loads.size(); ++j)
            text += (j ? ", " : "") + std::to_string(stand_in(slews[i], loads[j]).*member * 1e9);
        text += "\"";
    }
    return text + ");";
}

}  // namespace

TEST(TableCheck, StandInAgainstAHandCalculation)
{
    namespace fs = std::filesystem;
    arrivalcalc::testing::TemporaryFolder folder("table-check");
    fs::create_directories(folder / "decks");
    for (const char* name : {"delay_arc.spice", "arc_sequence.spice"})
        fs::copy_file(source_path(std::string("decks/") + name), folder / (std::string("decks/") + name));
    fs::copy_file(source_path("tests/cases/bench/cells.json"), folder / "decks/cells.json");
    std::ofstream(folder / "header.spice") << ".lib \"" << source_path("tests/cases/bench/models.lib")
                                           << "\" typical\n.temp 25\n";

    // the grid of the stand-in's description, written from the hand calculation
    std::vector<double> slews = {0.001 * ns, 0.5 * ns};
    std::vector<double> loads = {0.01e-12, 0.1e-12};
    std::string tables;
    for (auto [name, member] : {std::pair{"cell_rise", &StandInTables::cell_rise},
                                std::pair{"cell_fall", &StandInTables::cell_fall},
                                std::pair{"rise_transition", &StandInTables::rise_transition},
                                std::pair{"fall_transition", &StandInTables::fall_transition}})
        tables += std::string("        ") + name + " (delay_2x2) { " + liberty_values(slews, loads, member) + " }\n";
    std::ofstream(folder / "stand_in.lib")
        << "library (stand_in) {\n"
           "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1, pf);\n"
           "  nom_voltage : 1.8;\n  nom_temperature : 25;\n"
           "  input_threshold_pct_rise : 40;\n  input_threshold_pct_fall : 60;\n"
           "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
           "  slew_lower_threshold_pct_rise : 10;\n  slew_upper_threshold_pct_rise : 90;\n"
           "  slew_lower_threshold_pct_fall : 30;\n  slew_upper_threshold_pct_fall : 70;\n"
           "  slew_derate_from_library : 0.8;\n"
           "  lu_table_template (delay_2x2) {\n    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"0.001, 0.5\");\n    index_2 (\"0.01, 0.1\");\n  }\n"
           "  cell (test_buffer) {\n    pin (A) { direction : input; capacitance : 0.012; }\n"
           "    pin (X) {\n      direction : output;\n      function : \"A\";\n"
           "      timing () {\n        related_pin : \"A\";\n        timing_sense : positive_unate;\n"
        << tables << "      }\n    }\n  }\n}\n";

    TableCheckOptions options;
    options.cells = {"test_buffer"};
    options.decks = folder / "decks";
    options.header = folder / "header.spice";
    options.netlists = {source_path("tests/cases/bench/cells.spice")};
    options.liberty = folder / "stand_in.lib";
    options.cache = folder / "cache";
    options.runs = folder / "runs";
    options.output = folder / "tables.txt";
    options.jobs = 1;
    std::ostringstream out, progress;
    std::vector<TableRow> rows = check_tables(options, out, progress);

    // every check slew with every check load, each table against the hand
    // calculation there and the bilinear value of the hand-calculated grid
    ASSERT_EQ(rows.size(), 16u);
    double StandInTables::*members[] = {&StandInTables::cell_rise, &StandInTables::cell_fall,
                                        &StandInTables::rise_transition, &StandInTables::fall_transition};
    const char* names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    double worst = 0.0;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const TableRow& row = rows[k];
        std::size_t table = k / 4;
        SCOPED_TRACE(row.table + " at " + std::to_string(row.slew) + " s, " + std::to_string(row.load) + " F");
        EXPECT_EQ(row.table, names[table]);
        EXPECT_DOUBLE_EQ(row.slew, (k % 4 < 2 ? 0.25 : 0.4) * ns);
        EXPECT_DOUBLE_EQ(row.load, (k % 2 ? 0.08 : 0.05) * 1e-12);
        double a = (row.slew - slews[0]) / (slews[1] - slews[0]);
        double b = (row.load - loads[0]) / (loads[1] - loads[0]);
        auto grid = [&](int i, int j) { return stand_in(slews[i], loads[j]).*members[table]; };
        double bilinear = (1 - a) * (1 - b) * grid(0, 0) + a * (1 - b) * grid(1, 0) + (1 - a) * b * grid(0, 1) +
                          a * b * grid(1, 1);
        double hand = stand_in(row.slew, row.load).*members[table];
        EXPECT_NEAR(row.written, bilinear, 1e-5 * bilinear);
        EXPECT_NEAR(row.simulated, hand, 0.005 * hand);
        worst = std::max(worst, std::abs(row.written - row.simulated) / std::max(0.05 * row.simulated, 2 * ps));
    }
    char figure[64];
    std::snprintf(figure, sizeof figure, "test_buffer_ratio = %.4f\n", worst);
    EXPECT_TRUE(contains(out.str(), figure)) << out.str();
    EXPECT_TRUE(contains(read_file_text(folder / "tables.txt"), "test_buffer "));
}

TEST(TableCheck, ScoreNeedsTwoIncreasingValuesOnBothAxes)
{
    TableCheckOptions options;
    options.decks = source_path("decks");
    options.cells = {"inv_6"};
    options.liberty = "nokit.lib";
    std::ostringstream out, progress;
    auto message_with = [&](std::vector<double> slews, std::vector<double> loads) {
        options.slews = slews;
        options.loads = loads;
        return error_of([&] { check_tables(options, out, progress); });
    };
    EXPECT_TRUE(contains(message_with({1.4}, {0.03, 0.04}), "--slews needs two values at least"));
    EXPECT_TRUE(contains(message_with({1.3, 1.4}, {0.04}), "--loads needs two values at least"));
    EXPECT_TRUE(contains(message_with({1.4, 1.3}, {0.03, 0.04}), "--slews must increase strictly"));
    EXPECT_TRUE(contains(message_with({1.3, 1.4}, {0.03, -0.04}), "is not a positive number"));
    EXPECT_TRUE(contains(message_with({1.3, 1.4}, {}), "--slews and --loads go together"));
    EXPECT_TRUE(contains(message_with({1.3, 1.4}, {0.03, 0.04}), "nokit.lib"));
}
