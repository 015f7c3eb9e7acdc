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
