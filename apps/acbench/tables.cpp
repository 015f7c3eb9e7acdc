#include "tables.h"

#include "util/error.h"

#include <cmath>
#include <cstdio>

namespace arrivalcalc::bench {

namespace {

// An output has settled when it lies within 1% of the swing from its rail
constexpr double settled_fraction = 0.01;

double result(const Deck& deck, const Results& results, const std::string& name)
{
    auto found = results.find(name);
    if (found == results.end())
        throw Error("deck " + deck.name + ": no result " + name);
    return found->second;
}

Table empty_table(const CellDescription& cell)
{
    return Table(cell.slew_index.size(), std::vector<double>(cell.load_index.size(), 0.0));
}

std::string volts(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.4g V", value);
    return buffer;
}

}  // namespace

ArcTables delay_tables(const Deck& deck, const CellDescription& cell, const Arc& arc,
                       const Conditions& conditions, const Results& results)
{
    double vdd = conditions.vdd;
    double derate = conditions.thresholds.slew_derate;
    bool positive = arc.timing_sense == "positive_unate";

    ArcTables tables;
    tables.cell_rise = tables.cell_fall = tables.rise_transition = tables.fall_transition = empty_table(cell);

    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            auto value = [&](const char* quantity) { return result(deck, results, point_name(quantity, i, j)); };

            // the input rises first, so a positive unate output ends high, then low
            double first = value("settled_first");
            double second = value("settled_second");
            double first_rail = positive ? vdd : 0.0;
            double second_rail = vdd - first_rail;
            if (std::abs(first - first_rail) > settled_fraction * vdd ||
                std::abs(second - second_rail) > settled_fraction * vdd)
                throw Error("deck " + deck.name + ": at slew " + std::to_string(i) + ", load " + std::to_string(j) +
                            " the output ends its edges at " + volts(first) + " and " + volts(second) +
                            ", not at its rails; output_resistance_ohm or settle_margin_ns is too small for this cell");

            tables.cell_rise[i][j] = value("cell_rise");
            tables.cell_fall[i][j] = value("cell_fall");
            tables.rise_transition[i][j] = value("rise_transition") / derate;
            tables.fall_transition[i][j] = value("fall_transition") / derate;
            if (!(tables.rise_transition[i][j] > 0.0) || !(tables.fall_transition[i][j] > 0.0))
                throw Error("deck " + deck.name + ": a transition at slew " + std::to_string(i) + ", load " +
                            std::to_string(j) + " is not positive");
        }
    }
    return tables;
}

ArcTables slowest_side_state(const std::vector<ArcTables>& states)
{
    if (states.empty())
        throw Error("no side state to choose from");

    ArcTables slowest = states.front();
    for (std::size_t i = 0; i < slowest.cell_rise.size(); ++i) {
        for (std::size_t j = 0; j < slowest.cell_rise[i].size(); ++j) {
            for (const ArcTables& state : states) {
                if (state.cell_rise[i][j] > slowest.cell_rise[i][j]) {
                    slowest.cell_rise[i][j] = state.cell_rise[i][j];
                    slowest.rise_transition[i][j] = state.rise_transition[i][j];
                }
                if (state.cell_fall[i][j] > slowest.cell_fall[i][j]) {
                    slowest.cell_fall[i][j] = state.cell_fall[i][j];
                    slowest.fall_transition[i][j] = state.fall_transition[i][j];
                }
            }
        }
    }
    return slowest;
}

std::map<std::string, PinCapacitance> pin_capacitances(const Deck& deck, const CellDescription& cell,
                                                       const Conditions& conditions, const Results& results,
                                                       bool driver_off)
{
    std::vector<CapacitanceMeasurement> measurements = capacitance_measurements(cell, driver_off);
    std::map<std::string, PinCapacitance> capacitances;
    for (std::size_t k = 0; k < measurements.size(); ++k) {
        const std::string& pin = measurements[k].pin;

        // the source delivers charge on the rising edge, so its current is negative there
        double rise = -result(deck, results, charge_name("rise", pin, k)) / conditions.vdd;
        double fall = result(deck, results, charge_name("fall", pin, k)) / conditions.vdd;
        if (!(rise > 0.0) || !(fall > 0.0))
            throw Error("deck " + deck.name + ": pin " + pin + " gives a capacitance that is not positive");

        PinCapacitance& greatest = capacitances[pin];
        greatest.rise = std::max(greatest.rise, rise);
        greatest.fall = std::max(greatest.fall, fall);
    }
    return capacitances;
}

}  // namespace arrivalcalc::bench
