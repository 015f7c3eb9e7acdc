#include "write/report.h"

#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <vector>

using namespace arrivalcalc;

namespace {

// One driver net with one arc and edge, its characteristic given
timing::Analysis one_edge(const dcalc::OutputCharacteristic& characteristic)
{
    timing::EdgeResult edge;
    edge.rising = false;
    edge.input_pin = "A";
    edge.input_slew = 100e-12;
    edge.total_capacitance = 200e-15;
    edge.ceff.ceff = 150e-15;
    edge.ceff.converged = true;
    edge.ceff.iterations = 3;
    edge.ceff.characteristic = characteristic;

    timing::ArcResult arc;
    arc.from_pin = "A";
    arc.to_pin = "Y";
    arc.timing_type = "combinational";
    arc.timing_sense = "negative_unate";
    arc.edges.push_back(edge);

    timing::NetResult net;
    net.net = "n0";
    net.driver = {"d0", "Y", "sky130_fd_sc_hd__inv_6", nullptr};
    net.arcs.push_back(arc);

    timing::Analysis analysis;
    analysis.nets.push_back(net);
    return analysis;
}

std::string report_of(const timing::Analysis& analysis)
{
    std::ostringstream out;
    write::arc_report(analysis, out);
    return out.str();
}

// The named column of the CSV's first data row
std::string csv_field(const timing::Analysis& analysis, const std::string& column)
{
    std::ostringstream out;
    write::arc_csv(analysis, out);
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    auto split = [](const std::string& line) {
        std::vector<std::string> fields;
        std::istringstream parts(line);
        for (std::string field; std::getline(parts, field, ',');)
            fields.push_back(field);
        if (!line.empty() && line.back() == ',')
            fields.push_back("");
        return fields;
    };
    std::vector<std::string> names = split(header);
    std::vector<std::string> values = split(row);
    EXPECT_EQ(names.size(), values.size());
    for (std::size_t i = 0; i < names.size() && i < values.size(); ++i) {
        if (names[i] == column)
            return values[i];
    }
    ADD_FAILURE() << "no column " << column;
    return "";
}

}  // namespace

TEST(Report, SaturatingCharacteristicPrintsRatioBesideKnee)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.kind = dcalc::CharacteristicKind::saturating;
    characteristic.slope_ratio = 1.316;
    characteristic.knee = 0.535;
    characteristic.resistance = 286.2;
    characteristic.fit_slew = 10e-12;
    characteristic.small_load = 200e-15;
    characteristic.large_load = 500e-15;
    timing::Analysis analysis = one_edge(characteristic);

    std::string text = report_of(analysis);
    EXPECT_NE(text.find("output stage     slope ratio 1.316, knee 0.535, 286.2 ohm at 10.000 ps between 200.000 "
                        "and 500.000 fF"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("FALLBACK"), std::string::npos);
    EXPECT_EQ(csv_field(analysis, "characteristic"), "saturating");
    EXPECT_EQ(csv_field(analysis, "slope_ratio"), "1.316");
}

TEST(Report, ShapedDrivePrintsItsPowerAndRatio)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.kind = dcalc::CharacteristicKind::saturating;
    characteristic.knee = 0.865;
    characteristic.resistance = 345.9;
    characteristic.internal_ratio = 5.51;
    characteristic.drive_shape = 2.0;
    timing::Analysis analysis = one_edge(characteristic);
    dcalc::DriverFit& driver = analysis.nets[0].arcs[0].edges[0].ceff.driver;
    driver.source = {342e-12, 394e-12, 345.9, 0.865, 2.0};

    std::string text = report_of(analysis);
    EXPECT_NE(text.find("driver model     ramp 394.000 ps from 342.000 ps behind 345.9 ohm, saturating above 0.865 "
                        "of the swing, drive 1 - (1 - s)^2 (zero-load delay 5.51 times its slew: behind an "
                        "internal node)"),
              std::string::npos)
        << text;

    EXPECT_EQ(csv_field(analysis, "drive_power"), "2");

    // the straight ramp says nothing of it in the text
    driver.source.shape = 1.0;
    EXPECT_EQ(report_of(analysis).find("drive 1 - (1 - s)"), std::string::npos);
    EXPECT_EQ(csv_field(analysis, "drive_power"), "1");
}

TEST(Report, FallbackIsFlaggedInTextAndCsv)
{
    dcalc::OutputCharacteristic below;
    below.kind = dcalc::CharacteristicKind::fallback_current_source;
    below.slope_ratio = 1.155;
    timing::Analysis analysis = one_edge(below);
    EXPECT_NE(report_of(analysis).find("slope ratio 1.155"), std::string::npos);
    EXPECT_NE(report_of(analysis).find("FALLBACK to linear Rd: at or below a current source's"), std::string::npos);
    EXPECT_EQ(csv_field(analysis, "characteristic"), "fallback_current_source");

    dcalc::OutputCharacteristic few;
    few.kind = dcalc::CharacteristicKind::fallback_few_loads;
    analysis = one_edge(few);
    EXPECT_NE(report_of(analysis).find("FALLBACK to linear Rd: the delay table has fewer than two loads"),
              std::string::npos);
    EXPECT_EQ(csv_field(analysis, "characteristic"), "fallback_few_loads");

    dcalc::OutputCharacteristic slopes;
    slopes.kind = dcalc::CharacteristicKind::fallback_slopes;
    analysis = one_edge(slopes);
    EXPECT_NE(report_of(analysis).find("FALLBACK to linear Rd: a table slope in load is not positive"),
              std::string::npos);
    EXPECT_EQ(csv_field(analysis, "characteristic"), "fallback_slopes");

    dcalc::OutputCharacteristic resistor;
    resistor.kind = dcalc::CharacteristicKind::resistor;
    resistor.slope_ratio = 2.01;
    analysis = one_edge(resistor);
    EXPECT_NE(report_of(analysis).find("a resistor's: linear Rd"), std::string::npos);
    EXPECT_EQ(report_of(analysis).find("FALLBACK"), std::string::npos);
    EXPECT_EQ(csv_field(analysis, "characteristic"), "resistor");
}

namespace {

dcalc::OutputCharacteristic saturating_characteristic(bool settled, double previous_ratio)
{
    dcalc::OutputCharacteristic characteristic;
    characteristic.kind = dcalc::CharacteristicKind::saturating;
    characteristic.slope_ratio = 1.316;
    characteristic.previous_ratio = previous_ratio;
    characteristic.settled = settled;
    characteristic.knee = 0.535;
    characteristic.resistance = 286.2;
    characteristic.fit_slew = 10e-12;
    characteristic.small_load = 200e-15;
    characteristic.large_load = 500e-15;
    return characteristic;
}

}  // namespace

TEST(Report, UnsettledCharacteristicIsFlaggedInTextAndCsv)
{
    timing::Analysis analysis = one_edge(saturating_characteristic(false, 1.278));
    std::string text = report_of(analysis);
    EXPECT_NE(text.find("286.2 ohm at 10.000 ps between 200.000 and 500.000 fF, NOT SETTLED: ratio 1.278 over "
                        "the loads below\n"),
              std::string::npos)
        << text;
    EXPECT_EQ(csv_field(analysis, "characteristic_settled"), "0");
    EXPECT_EQ(csv_field(analysis, "slope_ratio"), "1.316");

    analysis = one_edge(saturating_characteristic(true, 1.311));
    text = report_of(analysis);
    EXPECT_NE(text.find("286.2 ohm at 10.000 ps between 200.000 and 500.000 fF\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("NOT SETTLED"), std::string::npos) << text;
    EXPECT_EQ(csv_field(analysis, "characteristic_settled"), "1");
}

// Only a saturating fit can be unsettled, and the others print as before
TEST(Report, SettlingIsNotPrintedForOtherKinds)
{
    dcalc::OutputCharacteristic resistor;
    resistor.kind = dcalc::CharacteristicKind::resistor;
    resistor.slope_ratio = 2.01;
    resistor.previous_ratio = 1.5;
    timing::Analysis analysis = one_edge(resistor);
    EXPECT_EQ(report_of(analysis).find("NOT SETTLED"), std::string::npos) << report_of(analysis);
    EXPECT_EQ(csv_field(analysis, "characteristic_settled"), "0");

    dcalc::OutputCharacteristic few;
    few.kind = dcalc::CharacteristicKind::fallback_few_loads;
    analysis = one_edge(few);
    EXPECT_EQ(report_of(analysis).find("NOT SETTLED"), std::string::npos) << report_of(analysis);
    EXPECT_EQ(csv_field(analysis, "characteristic_settled"), "0");
}

// A port row leaves every driver column empty and keeps the load columns in place
TEST(Report, PortRowKeepsItsColumnsAligned)
{
    timing::LoadResult load;
    load.pin = {"r0", "A", "sky130_fd_sc_hd__buf_1", nullptr};
    load.pin_capacitance = 2e-15;

    timing::EdgeResult edge;
    edge.rising = true;
    edge.input_slew = 50e-12;
    edge.driver_pin_slew = 50e-12;
    edge.loads.push_back(load);

    timing::ArcResult arc;
    arc.to_pin = "a";
    arc.timing_type = "input port";
    arc.edges.push_back(edge);

    timing::NetResult net;
    net.net = "a";
    net.driver = {"", "a", "", nullptr};
    net.arcs.push_back(arc);

    timing::Analysis analysis;
    analysis.nets.push_back(net);

    EXPECT_EQ(csv_field(analysis, "driver_pin_slew_ps"), "50");
    EXPECT_EQ(csv_field(analysis, "slope_ratio"), "");
    EXPECT_EQ(csv_field(analysis, "characteristic_settled"), "");
    EXPECT_EQ(csv_field(analysis, "load"), "r0/A");
    EXPECT_EQ(csv_field(analysis, "load_cell"), "sky130_fd_sc_hd__buf_1");
    EXPECT_EQ(csv_field(analysis, "load_pin_fF"), "2");
}
