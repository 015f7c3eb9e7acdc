#include "cells.h"
#include "liberty/liberty.h"
#include "liberty_writer.h"
#include "tables.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;
using nlohmann::json;

namespace {

json project_cells()
{
    return json::parse(read_file_text(source_path("decks/cells.json")));
}

json& cell_entry(json& root, const std::string& name)
{
    for (json& cell : root["cells"]) {
        if (cell["name"] == name)
            return cell;
    }
    throw std::runtime_error("no cell " + name);
}

}  // namespace

TEST(BenchCells, ProjectGridsReachTheBench)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    ASSERT_EQ(set.cells.size(), 9u);

    for (const CellDescription& cell : set.cells) {
        SCOPED_TRACE(cell.name);
        EXPECT_GE(cell.load_index.back(), 0.5e-12);
        double reach = cell.name == "sky130_fd_sc_hd__buf_1" ? 10e-9 : 1.5e-9;
        EXPECT_GE(cell.slew_index.back(), reach);
    }
}

TEST(BenchCells, GarbledFileFails)
{
    std::string message = error_of([] { read_cells_text("{ \"cells\": [ {\"name\": ", "garbled.json"); });
    EXPECT_NE(message.find("garbled.json"), std::string::npos) << message;

    json root = project_cells();
    root["cells"][0]["timing_sens"] = "negative_unate";
    message = error_of([&] { read_cells_text(root.dump(), "misspelt.json"); });
    EXPECT_NE(message.find("unknown key timing_sens"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__inv_6")["load_pf"] = {0.0005, 0.002, 0.001, 0.5};
    message = error_of([&] { read_cells_text(root.dump(), "unordered.json"); });
    EXPECT_NE(message.find("increase strictly"), std::string::npos) << message;
}

TEST(BenchCells, SettleMarginDefaultsAndMustBePositive)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    EXPECT_DOUBLE_EQ(set.find_cell("sky130_fd_sc_hd__inv_6")->settle_margin, 0.3e-9);
    EXPECT_DOUBLE_EQ(set.find_cell("sky130_fd_sc_hd__mux2_4")->settle_margin, 1.0e-9);

    json root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__inv_6")["settle_margin_ns"] = 0.0;
    std::string message = error_of([&] { read_cells_text(root.dump(), "margin.json"); });
    EXPECT_NE(message.find("settle_margin_ns must be a positive number"), std::string::npos) << message;
}

TEST(BenchCells, GridShortOfItsReachFails)
{
    json root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__buf_1")["slew_ns"] = {0.01, 0.1, 1.0, 5.12};
    std::string message = error_of([&] { read_cells_text(root.dump(), "short.json"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__buf_1"), std::string::npos) << message;
    EXPECT_NE(message.find("short of the 10 ns"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__nand2_1")["load_pf"] = {0.0005, 0.005, 0.05, 0.2};
    message = error_of([&] { read_cells_text(root.dump(), "short.json"); });
    EXPECT_NE(message.find("short of the 0.5 pF"), std::string::npos) << message;
}

TEST(BenchCells, SequentialAndThreeStateCellsRead)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    const CellDescription* dfrtp = set.find_cell("sky130_fd_sc_hd__dfrtp_2");
    ASSERT_TRUE(dfrtp && dfrtp->sequential());
    EXPECT_EQ(dfrtp->flip_flop->clocked_on, "CLK");
    EXPECT_EQ(dfrtp->flip_flop->clear, "RESET_B");
    EXPECT_EQ(dfrtp->arcs[0].timing_type, "rising_edge");
    EXPECT_TRUE(dfrtp->find_pin("CLK")->clock);
    EXPECT_FALSE(dfrtp->find_pin("D")->clock);
    EXPECT_EQ(dfrtp->constraint_slew_index.size(), 12u);
    EXPECT_EQ(dfrtp->constraint_first_index.size(), 4u);

    const CellDescription* dfxtp = set.find_cell("sky130_fd_sc_hd__dfxtp_1");
    ASSERT_TRUE(dfxtp && dfxtp->sequential());
    EXPECT_TRUE(dfxtp->flip_flop->clear.empty());

    const CellDescription* ebufn = set.find_cell("sky130_fd_sc_hd__ebufn_2");
    ASSERT_TRUE(ebufn && ebufn->three_state() && !ebufn->sequential());
    EXPECT_EQ(ebufn->find_pin("Z")->three_state, "TE_B");

    EXPECT_DOUBLE_EQ(set.constraints.load, 0.005e-12);
    EXPECT_EQ(set.constraints.count_limit, 16);
}

TEST(BenchCells, SequentialDescriptionFaultsFail)
{
    json root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__dfrtp_2")["ff"]["clear"] = "RESET_B";
    std::string message = error_of([&] { read_cells_text(root.dump(), "clear.json"); });
    EXPECT_NE(message.find("ff.clear must be ! and an input pin"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__dfrtp_2")["arcs"][0]["timing_sense"] = "positive_unate";
    message = error_of([&] { read_cells_text(root.dump(), "sense.json"); });
    EXPECT_NE(message.find("rising_edge arc CLK to Q must be non_unate"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__dfxtp_1")["arcs"][0]["related_pin"] = "D";
    message = error_of([&] { read_cells_text(root.dump(), "clocked.json"); });
    EXPECT_NE(message.find("must start at the ff's clocked_on pin"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__dfxtp_1").erase("constraint_slew_ns");
    message = error_of([&] { read_cells_text(root.dump(), "index.json"); });
    EXPECT_NE(message.find("needs constraint_slew_ns"), std::string::npos) << message;

    root = project_cells();
    root.erase("constraints");
    message = error_of([&] { read_cells_text(root.dump(), "setup.json"); });
    EXPECT_NE(message.find("needs the constraints setup"), std::string::npos) << message;

    root = project_cells();
    root["constraints"]["count_limit"] = 0;
    message = error_of([&] { read_cells_text(root.dump(), "limit.json"); });
    EXPECT_NE(message.find("count_limit must be a positive whole number"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__dfrtp_2")["capacitance_states"].erase("RESET_B");
    message = error_of([&] { read_cells_text(root.dump(), "states.json"); });
    EXPECT_NE(message.find("input RESET_B starts no combinational arc"), std::string::npos) << message;
}

// Check points lie strictly inside the constraint index, and recovery and
// removal points go with a clear pin
TEST(BenchCells, ConstraintCheckPointsRead)
{
    CellSet set = read_cells(source_path("decks/cells.json"));
    const CellDescription* dfrtp = set.find_cell("sky130_fd_sc_hd__dfrtp_2");
    ASSERT_TRUE(dfrtp);
    ASSERT_FALSE(dfrtp->constraint_checks.setup_hold.empty());
    EXPECT_DOUBLE_EQ(dfrtp->constraint_checks.setup_hold[0].clock, 0.1e-9);
    EXPECT_FALSE(dfrtp->constraint_checks.recovery_removal.empty());
    EXPECT_TRUE(set.find_cell("sky130_fd_sc_hd__dfxtp_1")->constraint_checks.recovery_removal.empty());

    auto message_with = [](const std::string& cell, const json& checks) {
        json root = project_cells();
        cell_entry(root, cell)["constraint_check_ns"] = checks;
        return error_of([&] { read_cells_text(root.dump(), "checks.json"); });
    };
    std::string dfrtp_name = "sky130_fd_sc_hd__dfrtp_2";
    std::string dfxtp_name = "sky130_fd_sc_hd__dfxtp_1";
    json inside = {{"setup_hold", {{0.1, 0.1}}}, {"recovery_removal", {{0.4, 1.0}}}};
    EXPECT_EQ(message_with(dfrtp_name, inside), "");

    // just past each end of the index
    json past = inside;
    past["setup_hold"] = {{0.1, 1.5001}};
    EXPECT_NE(message_with(dfrtp_name, past).find("lies outside the constraint index"), std::string::npos);
    past["setup_hold"] = {{0.0099, 0.1}};
    EXPECT_NE(message_with(dfrtp_name, past).find("lies outside the constraint index"), std::string::npos);

    json missing = {{"setup_hold", {{0.1, 0.1}}}};
    EXPECT_NE(message_with(dfrtp_name, missing).find("needs recovery_removal"), std::string::npos);
    EXPECT_NE(message_with(dfxtp_name, inside).find("has recovery_removal, but the ff group has no clear"),
              std::string::npos);
    EXPECT_NE(message_with(dfxtp_name, json{{"setup_hold", json::array()}}).find("must be a non-empty array"),
              std::string::npos);
    EXPECT_NE(message_with(dfxtp_name, json{{"setup_hold", {{0.1}}}}).find("[CLK, pin] pairs"), std::string::npos);

    json root = project_cells();
    cell_entry(root, dfxtp_name).erase("constraint_check_ns");
    std::string message = error_of([&] { read_cells_text(root.dump(), "checks.json"); });
    EXPECT_NE(message.find("needs constraint_check_ns"), std::string::npos) << message;
}

// The first index is part of the constraint index and holds both its ends
TEST(BenchCells, ConstraintFirstIndexFaultsFail)
{
    auto message_with = [](const json& first) {
        json root = project_cells();
        cell_entry(root, "sky130_fd_sc_hd__dfxtp_1")["constraint_first_ns"] = first;
        return error_of([&] { read_cells_text(root.dump(), "first.json"); });
    };
    EXPECT_EQ(message_with(json{0.01, 0.2, 1.5}), "");
    EXPECT_NE(message_with(json{0.01, 0.25, 1.5}).find("is not a point of constraint_slew_ns"), std::string::npos);
    EXPECT_NE(message_with(json{0.03, 0.2, 1.5}).find("must hold both ends"), std::string::npos);
    EXPECT_NE(message_with(json{0.01, 0.2, 1.25}).find("must hold both ends"), std::string::npos);
}

TEST(BenchCells, ThreeStateDescriptionFaultsFail)
{
    json root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__ebufn_2")["capacitance_states"].erase("Z");
    std::string message = error_of([&] { read_cells_text(root.dump(), "off.json"); });
    EXPECT_NE(message.find("needs capacitance_states with its driver off"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__ebufn_2")["pins"][2]["three_state"] = "Q";
    message = error_of([&] { read_cells_text(root.dump(), "enable.json"); });
    EXPECT_NE(message.find("which is not an input"), std::string::npos) << message;

    root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__ebufn_2")["arcs"][1]["side_states"] = json::array({{{"A", 1}}});
    message = error_of([&] { read_cells_text(root.dump(), "sides.json"); });
    EXPECT_NE(message.find("takes no side_states"), std::string::npos) << message;
}

TEST(BenchCells, SideStateMustSetEveryOtherInput)
{
    json root = project_cells();
    cell_entry(root, "sky130_fd_sc_hd__nand2_1")["arcs"][0]["side_states"] = json::array({json::object()});
    std::string message = error_of([&] { read_cells_text(root.dump(), "open.json"); });
    EXPECT_NE(message.find("leaves input B unset"), std::string::npos) << message;
}

namespace {

ArcTables one_point(double cell_rise, double rise_transition, double cell_fall, double fall_transition)
{
    return {{{cell_rise}}, {{cell_fall}}, {{rise_transition}}, {{fall_transition}}};
}

CellDescription two_input_cell()
{
    CellDescription cell;
    cell.name = "probe";
    cell.pins = {{"A", "input", "", false, ""}, {"B", "input", "", false, ""}, {"Y", "output", "(!A) | (!B)", false, ""}};
    cell.arcs = {{"A", "Y", "negative_unate", {{{"B", 1}}, {{"B", 0}}}}};
    return cell;
}

}  // namespace

TEST(BenchTables, SlowestSideStateInEitherOrder)
{
    // the first state is slower rising, the second slower falling
    ArcTables first = one_point(3e-10, 30e-12, 4e-10, 40e-12);
    ArcTables second = one_point(2e-10, 20e-12, 5e-10, 50e-12);

    for (const std::vector<ArcTables>& states : {std::vector<ArcTables>{first, second},
                                                 std::vector<ArcTables>{second, first}}) {
        ArcTables slowest = slowest_side_state(states);
        EXPECT_EQ(slowest.cell_rise[0][0], 3e-10);
        EXPECT_EQ(slowest.rise_transition[0][0], 30e-12);
        EXPECT_EQ(slowest.cell_fall[0][0], 5e-10);
        EXPECT_EQ(slowest.fall_transition[0][0], 50e-12);
    }
}

TEST(BenchTables, GreatestPinCapacitanceInEitherOrder)
{
    CellDescription cell = two_input_cell();
    Conditions conditions;
    conditions.vdd = 2.0;
    Deck deck;
    deck.name = "probe.capacitance";

    // measurement 0 is A under B=1, measurement 1 A under B=0; B's own arc is absent
    Results results = {{"charge_rise_a_0", -4e-15}, {"charge_fall_a_0", 10e-15},
                       {"charge_rise_a_1", -8e-15}, {"charge_fall_a_1", 6e-15}};
    PinCapacitance forward = pin_capacitances(deck, cell, conditions, results).at("A");
    EXPECT_DOUBLE_EQ(forward.rise, 4e-15);
    EXPECT_DOUBLE_EQ(forward.fall, 5e-15);

    std::swap(cell.arcs[0].side_states[0], cell.arcs[0].side_states[1]);
    Results swapped = {{"charge_rise_a_0", -8e-15}, {"charge_fall_a_0", 6e-15},
                       {"charge_rise_a_1", -4e-15}, {"charge_fall_a_1", 10e-15}};
    PinCapacitance backward = pin_capacitances(deck, cell, conditions, swapped).at("A");
    EXPECT_DOUBLE_EQ(backward.rise, 4e-15);
    EXPECT_DOUBLE_EQ(backward.fall, 5e-15);
}

TEST(BenchTables, UnsettledOutputFails)
{
    CellDescription cell = two_input_cell();
    cell.slew_index = {1e-10};
    cell.load_index = {1e-15};
    Conditions conditions;
    conditions.vdd = 1.8;
    Deck deck;
    deck.name = "probe.A-Y.B1";

    Results results = {{"cell_rise_0_0", 1e-10},      {"cell_fall_0_0", 1e-10},
                       {"rise_transition_0_0", 1e-10}, {"fall_transition_0_0", 1e-10},
                       {"settled_first_0_0", 0.001},   {"settled_second_0_0", 1.799}};
    EXPECT_NO_THROW(delay_tables(deck, cell, cell.arcs[0], conditions, results));

    results["settled_second_0_0"] = 1.5;
    std::string message = error_of([&] { delay_tables(deck, cell, cell.arcs[0], conditions, results); });
    EXPECT_NE(message.find("deck probe.A-Y.B1"), std::string::npos) << message;
    EXPECT_NE(message.find("not at its rails"), std::string::npos) << message;
}

TEST(BenchLiberty, WrittenLibraryReadsBack)
{
    CellSet set = read_cells(source_path("tests/cases/bench/cells.json"));
    const CellDescription& cell = set.cells.at(0);

    liberty::Library kit;
    kit.name = "kit__tt_025C_1v80";
    kit.nominal_voltage = 1.8;
    kit.nominal_temperature = 25.0;
    kit.thresholds.slew_lower_rise = 0.1;
    kit.thresholds.slew_upper_rise = 0.9;
    kit.thresholds.slew_derate = 0.8;

    CellResult result;
    result.cell = &cell;
    result.area = 3.22 * 2.72;
    result.capacitance["A"] = {2e-15, 3e-15};
    Table table = {{1e-11, 2e-11}, {3e-11, 4e-11}};
    result.arcs.push_back({table, table, table, table});
    result.arcs[0].cell_fall[1][0] = 5e-11;

    LibraryHeader header;
    header.name = "arrivalcalc_tt_025C_1v80";
    header.operating_conditions = "tt_025C_1v80";
    header.command = "acbench characterise --corner tt";
    header.kit = &kit;
    std::string text = liberty_text(header, {result});

    liberty::Library library = liberty::read_liberty_text(text, "written.lib");
    EXPECT_EQ(library.name, "arrivalcalc_tt_025C_1v80");
    EXPECT_DOUBLE_EQ(library.thresholds.slew_lower_rise, 0.1);
    EXPECT_DOUBLE_EQ(library.thresholds.slew_derate, 0.8);
    EXPECT_DOUBLE_EQ(library.nominal_voltage, 1.8);

    const liberty::Cell* written = library.find_cell("test_buffer");
    ASSERT_NE(written, nullptr);
    EXPECT_NEAR(*written->area, 8.7584, 1e-9);
    const liberty::Pin* input = written->find_pin("A");
    EXPECT_NEAR(*input->rise_capacitance, 2e-15, 1e-21);
    EXPECT_NEAR(*input->fall_capacitance, 3e-15, 1e-21);
    EXPECT_NEAR(*input->capacitance, 2.5e-15, 1e-21);

    const liberty::TimingArc& arc = written->find_pin("X")->timing.at(0);
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    EXPECT_NEAR(arc.cell_fall->values[1][0], 5e-11, 1e-17);
    EXPECT_NEAR(arc.cell_rise->values[1][0], 3e-11, 1e-17);
    EXPECT_NEAR(arc.cell_rise->index_1[1], 0.5e-9, 1e-17);
    EXPECT_NEAR(arc.cell_rise->index_2[1], 0.1e-12, 1e-20);

    // the header comment names the command and nothing that changes between runs
    EXPECT_EQ(text.rfind("/* Generated by acbench", 0), 0u);
    EXPECT_NE(text.find("acbench characterise --corner tt */"), std::string::npos);
}
