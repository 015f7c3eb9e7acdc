#include "characteristics.h"
#include "liberty/liberty.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <sstream>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;
using dcalc::CharacteristicKind;

namespace {

// Slope ratios at the 10 ps row are 1.5 from A, 1.1 from B and 2.0 from D,
// and C has one load. B's 100 ps row alone would saturate.
const std::string tiny_header =
    "library (tiny) {\n"
    "  delay_model : table_lookup;\n"
    "  time_unit : \"1ps\";\n"
    "  capacitive_load_unit (1, ff);\n"
    "  voltage_unit : \"1V\";\n"
    "  pulling_resistance_unit : \"1kohm\";\n"
    "  nom_voltage : 1.8;\n"
    "  lu_table_template (two_loads) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"10, 100\");\n"
    "    index_2 (\"1, 2\");\n"
    "  }\n"
    "  lu_table_template (one_load) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"10, 100\");\n"
    "    index_2 (\"1\");\n"
    "  }\n";

const std::string tiny_library = tiny_header +
    "  cell (probe) {\n"
    "    pin (A, B, C, D, CLK) { direction : input; capacitance : 1; }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    "      timing () {\n"
    "        related_pin : \"A\"; timing_sense : non_unate;\n"
    "        cell_rise (two_loads) { values (\"10, 20\", \"30, 40\"); }\n"
    "        rise_transition (two_loads) { values (\"15, 30\", \"40, 55\"); }\n"
    "        cell_fall (two_loads) { values (\"10, 20\", \"30, 40\"); }\n"
    "        fall_transition (two_loads) { values (\"15, 30\", \"40, 55\"); }\n"
    "      }\n"
    "      timing () {\n"
    "        related_pin : \"B\"; timing_sense : negative_unate;\n"
    "        cell_rise (two_loads) { values (\"10, 20\", \"30, 40\"); }\n"
    "        rise_transition (two_loads) { values (\"11, 22\", \"40, 55\"); }\n"
    "      }\n"
    "      timing () {\n"
    "        related_pin : \"C\"; timing_sense : positive_unate;\n"
    "        cell_rise (one_load) { values (\"10\", \"30\"); }\n"
    "        rise_transition (one_load) { values (\"15\", \"40\"); }\n"
    "      }\n"
    "      timing () {\n"
    "        related_pin : \"D\"; timing_sense : negative_unate;\n"
    "        cell_rise (two_loads) { values (\"10, 20\", \"30, 40\"); }\n"
    "        rise_transition (two_loads) { values (\"20, 40\", \"50, 70\"); }\n"
    "      }\n"
    "    }\n"
    "    pin (Q) {\n"
    "      direction : output;\n"
    "      timing () { related_pin : \"CLK\"; timing_type : min_pulse_width; }\n"
    "    }\n"
    "  }\n"
    "}\n";

LibraryCharacteristics tiny()
{
    return library_characteristics(liberty::read_liberty_text(tiny_library, "tiny.lib"));
}

// The text with each run of spaces as one
std::string squeezed(const std::string& text)
{
    std::string result;
    for (char c : text) {
        if (c != ' ' || result.empty() || result.back() != ' ')
            result += c;
    }
    return result;
}

}  // namespace

TEST(Characteristics, CountsEachArcEdgeOnce)
{
    LibraryCharacteristics result = tiny();
    EXPECT_EQ(result.cells, 1);
    EXPECT_EQ(result.arcs, 4);
    ASSERT_EQ(result.edges.size(), 5u);

    EXPECT_EQ(result.count(CharacteristicKind::saturating), 2);
    EXPECT_EQ(result.count(CharacteristicKind::resistor), 1);
    EXPECT_EQ(result.count(CharacteristicKind::fallback_current_source), 1);
    EXPECT_EQ(result.count(CharacteristicKind::fallback_few_loads), 1);
    EXPECT_EQ(result.count(CharacteristicKind::fallback_slopes), 0);
    EXPECT_EQ(result.fallbacks(), 2);

    const ArcCharacteristic& first = result.edges[0];
    EXPECT_EQ(first.name(), "probe A -> Y non_unate rise");
    EXPECT_NEAR(first.characteristic.slope_ratio, 1.5, 1e-9);
    EXPECT_DOUBLE_EQ(first.characteristic.fit_slew, 10e-12);
    EXPECT_GT(first.characteristic.knee, 0.0);
    EXPECT_GT(first.characteristic.resistance, 0.0);

    const ArcCharacteristic& current_source = result.edges[2];
    EXPECT_EQ(current_source.name(), "probe B -> Y negative_unate rise");
    EXPECT_NEAR(current_source.characteristic.slope_ratio, 1.1, 1e-9);
}

TEST(Characteristics, SummarySharesAndFallbackList)
{
    std::ostringstream out;
    write_characteristics(tiny(), true, out);
    std::string text = squeezed(out.str());

    EXPECT_EQ(text.rfind("tiny.lib\n", 0), 0u) << text;
    EXPECT_NE(text.find("arc edges 5 100.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("saturating 2 40.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("resistor 1 20.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("fallback_current_source 1 20.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("fallback_few_loads 1 20.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("fallback_slopes 0 0.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("saturating, shaped drive 0 0.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("probe B -> Y negative_unate rise fallback_current_source"), std::string::npos) << text;
    EXPECT_NE(text.find("probe C -> Y positive_unate rise fallback_few_loads"), std::string::npos) << text;

    // no per-arc lines in a summary
    EXPECT_EQ(text.find("fit_slew_ps"), std::string::npos) << text;
    std::ostringstream full;
    write_characteristics(tiny(), false, full);
    EXPECT_NE(squeezed(full.str()).find("probe D -> Y negative_unate rise 2.000 - - 10.00 - 1 resistor"),
              std::string::npos)
        << full.str();
}

TEST(Characteristics, LibraryWithoutDelayArcFails)
{
    std::string text = tiny_header +
        "  cell (flop) {\n"
        "    pin (D, CLK) { direction : input; capacitance : 1; }\n"
        "    pin (Q) {\n"
        "      direction : output;\n"
        "      timing () { related_pin : \"CLK\"; timing_type : min_pulse_width; }\n"
        "    }\n"
        "  }\n"
        "}\n";
    std::string message =
        error_of([&] { library_characteristics(liberty::read_liberty_text(text, "constraints.lib")); });
    EXPECT_NE(message.find("constraints.lib: no delay arc"), std::string::npos) << message;
}

TEST(Characteristics, ArcWithoutItsTransitionFails)
{
    std::string text = tiny_library;
    std::string cut = "        rise_transition (one_load) { values (\"15\", \"40\"); }\n";
    text.erase(text.find(cut), cut.size());
    std::string message = error_of([&] { library_characteristics(liberty::read_liberty_text(text, "half.lib")); });
    EXPECT_NE(message.find("half.lib:"), std::string::npos) << message;
    EXPECT_NE(message.find("probe C -> Y"), std::string::npos) << message;
}

TEST(Characteristics, UnreadableFileFails)
{
    std::string path = source_path("tests/cases/no_such_library.lib");
    std::ostringstream out;
    std::string message = error_of([&] { characteristics({{path}, true}, out); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_TRUE(out.str().empty());
}

namespace {

// Over 1, 2 and 4 fF at 10 ps, A's ratio is 1.5 on both intervals, B's 1.3
// and then 1.5, and C's 1.5 and then a resistor's 2.0
const std::string settling_library = tiny_header +
    "  lu_table_template (three_loads) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"10, 100\");\n"
    "    index_2 (\"1, 2, 4\");\n"
    "  }\n"
    "  cell (settling) {\n"
    "    pin (A, B, C) { direction : input; capacitance : 1; }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    "      timing () {\n"
    "        related_pin : \"A\"; timing_sense : negative_unate;\n"
    "        cell_rise (three_loads) { values (\"10, 20, 40\", \"30, 40, 60\"); }\n"
    "        rise_transition (three_loads) { values (\"15, 30, 60\", \"40, 55, 85\"); }\n"
    "      }\n"
    "      timing () {\n"
    "        related_pin : \"B\"; timing_sense : negative_unate;\n"
    "        cell_rise (three_loads) { values (\"10, 20, 40\", \"30, 40, 60\"); }\n"
    "        rise_transition (three_loads) { values (\"17, 30, 60\", \"40, 55, 85\"); }\n"
    "      }\n"
    "      timing () {\n"
    "        related_pin : \"C\"; timing_sense : negative_unate;\n"
    "        cell_rise (three_loads) { values (\"10, 20, 40\", \"30, 40, 60\"); }\n"
    "        rise_transition (three_loads) { values (\"25, 40, 80\", \"50, 65, 105\"); }\n"
    "      }\n"
    "    }\n"
    "  }\n"
    "}\n";

LibraryCharacteristics settling()
{
    return library_characteristics(liberty::read_liberty_text(settling_library, "settling.lib"));
}

}  // namespace

TEST(Characteristics, CountsUnsettledSaturatingEdges)
{
    LibraryCharacteristics result = settling();
    ASSERT_EQ(result.edges.size(), 3u);
    EXPECT_EQ(result.count(CharacteristicKind::saturating), 2);
    EXPECT_EQ(result.count(CharacteristicKind::resistor), 1);
    EXPECT_EQ(result.unsettled(), 1);

    EXPECT_TRUE(result.edges[0].characteristic.settled);
    EXPECT_FALSE(result.edges[1].characteristic.settled);
    EXPECT_NEAR(result.edges[1].characteristic.previous_ratio, 1.3, 1e-9);

    // an unsettled resistor is not counted
    EXPECT_EQ(dcalc::characteristic_name(result.edges[2].characteristic.kind), "resistor");
    EXPECT_FALSE(result.edges[2].characteristic.settled);

    // two loads never settle
    EXPECT_EQ(tiny().unsettled(), 2);
}

TEST(Characteristics, SummaryListsUnsettledEdges)
{
    std::ostringstream out;
    write_characteristics(settling(), true, out);
    std::string text = squeezed(out.str());
    EXPECT_NE(text.find("saturating, not settled 1 33.3%"), std::string::npos) << text;
    EXPECT_NE(text.find("not settled arc edges: 1\n settling B -> Y negative_unate rise ratio 1.500 against 1.300 "
                        "below\n"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("settling A -> Y negative_unate rise ratio"), std::string::npos) << text;
    EXPECT_EQ(text.find("settling C -> Y negative_unate rise ratio"), std::string::npos) << text;

    // without a previous interval the ratio below reads 0
    std::ostringstream two_loads;
    write_characteristics(tiny(), true, two_loads);
    text = squeezed(two_loads.str());
    EXPECT_NE(text.find("saturating, not settled 2 40.0%"), std::string::npos) << text;
    EXPECT_NE(text.find("not settled arc edges: 2\n"), std::string::npos) << text;
    EXPECT_NE(text.find("probe A -> Y non_unate rise ratio 1.500 against 0.000 below\n"), std::string::npos) << text;
}

TEST(Characteristics, FullListingMarksUnsettledEdges)
{
    std::ostringstream out;
    write_characteristics(settling(), false, out);
    std::string text = squeezed(out.str());
    EXPECT_NE(text.find("settling A -> Y negative_unate rise 1.500"), std::string::npos) << text;
    EXPECT_NE(text.find(" saturating\nsettling B"), std::string::npos) << text;
    EXPECT_NE(text.find(" saturating, not settled\nsettling C"), std::string::npos) << text;
    EXPECT_NE(text.find("settling C -> Y negative_unate rise 2.000 - - 10.00 - 1 resistor\n"), std::string::npos)
        << text;
}

// A's zero-load delay is 39 ps against an 8.6 ps slew, B's 9 against 8.6.
// With two loads neither fit can be called settled.
TEST(Characteristics, CountsShapedDrives)
{
    std::string text = tiny_header +
        "  cell (stages) {\n"
        "    pin (A, B) { direction : input; capacitance : 1; }\n"
        "    pin (Y) {\n"
        "      direction : output;\n"
        "      timing () {\n"
        "        related_pin : \"A\"; timing_sense : positive_unate;\n"
        "        cell_rise (two_loads) { values (\"40, 41\", \"60, 61\"); }\n"
        "        rise_transition (two_loads) { values (\"10, 11.4\", \"30, 31.4\"); }\n"
        "      }\n"
        "      timing () {\n"
        "        related_pin : \"B\"; timing_sense : positive_unate;\n"
        "        cell_rise (two_loads) { values (\"10, 11\", \"30, 31\"); }\n"
        "        rise_transition (two_loads) { values (\"10, 11.4\", \"30, 31.4\"); }\n"
        "      }\n"
        "    }\n"
        "  }\n"
        "}\n";
    LibraryCharacteristics result = library_characteristics(liberty::read_liberty_text(text, "stages.lib"));
    ASSERT_EQ(result.edges.size(), 2u);
    EXPECT_NEAR(result.edges[0].characteristic.internal_ratio, 39.0 / 8.6, 1e-9);
    EXPECT_NEAR(result.edges[1].characteristic.internal_ratio, 9.0 / 8.6, 1e-9);
    EXPECT_EQ(result.shaped(), 1);

    std::ostringstream out;
    write_characteristics(result, false, out);
    std::string listing = squeezed(out.str());
    EXPECT_NE(listing.find("stages A -> Y positive_unate rise 1.400"), std::string::npos) << listing;
    EXPECT_NE(listing.find(" 10.00 4.53 3 saturating, not settled\nstages B"), std::string::npos) << listing;
    EXPECT_NE(listing.find(" 10.00 1.05 1 saturating, not settled\n"), std::string::npos) << listing;
    EXPECT_NE(listing.find("saturating, shaped drive 1 50.0%"), std::string::npos) << listing;
}
