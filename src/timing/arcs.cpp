#include "timing/arcs.h"

#include "util/error.h"

#include <set>
#include <string>

namespace arrivalcalc::timing {

bool is_delay_arc(const liberty::TimingArc& arc)
{
    static const std::set<std::string> delay_types = {
        "",
        "combinational",
        "combinational_rise",
        "combinational_fall",
        "rising_edge",
        "falling_edge",
        "preset",
        "clear",
        "three_state_enable",
        "three_state_enable_rise",
        "three_state_enable_fall",
        "three_state_disable",
        "three_state_disable_rise",
        "three_state_disable_fall",
    };
    return delay_types.count(arc.timing_type) > 0;
}

std::vector<bool> input_edges(const liberty::TimingArc& arc, bool rising_output)
{
    if (arc.timing_type == "rising_edge")
        return {true};
    if (arc.timing_type == "falling_edge")
        return {false};
    if (arc.timing_sense == "positive_unate")
        return {rising_output};
    if (arc.timing_sense == "negative_unate")
        return {!rising_output};
    return {true, false};
}

dcalc::DriverTables driver_tables(const liberty::TimingArc& arc, bool rising_output)
{
    dcalc::DriverTables tables;
    const auto& delay = rising_output ? arc.cell_rise : arc.cell_fall;
    const auto& slew = rising_output ? arc.rise_transition : arc.fall_transition;
    if (delay.has_value() != slew.has_value())
        throw Error("timing arc at line " + std::to_string(arc.line) + " from " + arc.related_pin + " has " +
                    (rising_output ? "cell_rise without rise_transition" : "cell_fall without fall_transition") +
                    " or the reverse");
    if (delay) {
        tables.delay = &*delay;
        tables.slew = &*slew;
    }
    return tables;
}

}  // namespace arrivalcalc::timing
