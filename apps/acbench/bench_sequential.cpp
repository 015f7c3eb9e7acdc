#include "bench_sequential.h"

#include "util/error.h"

namespace arrivalcalc::bench {

bool clocked_arc(const Arc& arc)
{
    return arc.timing_type == "rising_edge";
}

bool bench_arc(const Arc& arc)
{
    return arc.combinational() || clocked_arc(arc);
}

std::vector<Case> bench_cases(const CellDescription& cell)
{
    std::vector<Case> cases;
    for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc) {
        if (clocked_arc(cell.arcs[arc])) {
            if (!cell.flip_flop || cell.flip_flop->clocked_on != cell.arcs[arc].related_pin)
                throw Error(cell.name + ": clocked arc from " + cell.arcs[arc].related_pin +
                            ", which is not the clock of its ff group");
            cases.push_back({arc, {}});
            continue;
        }
        if (!cell.arcs[arc].combinational())
            continue;
        for (const SideState& side : cell.arcs[arc].side_states)
            cases.push_back({arc, side});
    }
    return cases;
}

ClockedTimes clocked_times(double start, double control, double rise, double fall, double settle)
{
    if (!(control > 0.0) || !(rise > 0.0) || !(fall > 0.0) || !(settle > 0.0))
        throw Error("a clocked case needs positive ramps and settling time");
    ClockedTimes times;
    times.control_start = start;
    times.release = start + control;
    times.first_clock = times.release + clock_lead;
    times.first_hold = times.first_clock + rise + settle;
    times.data_fall = times.first_hold + fall;
    times.second_clock = times.data_fall + control + clock_lead;
    times.second_hold = times.second_clock + rise + settle;
    times.end = times.second_hold + fall;
    return times;
}

std::vector<std::pair<double, double>> clocked_source(const CellDescription& cell, const std::string& pin,
                                                      const ClockedTimes& times, double control, double rise,
                                                      double fall, double vdd)
{
    if (!cell.flip_flop)
        throw Error(cell.name + ": a clocked case needs an ff group");
    const FlipFlop& flip_flop = *cell.flip_flop;

    if (pin == flip_flop.clocked_on)
        return {{0.0, 0.0},
                {times.first_clock, 0.0},
                {times.first_clock + rise, vdd},
                {times.first_hold, vdd},
                {times.first_hold + fall, 0.0},
                {times.second_clock, 0.0},
                {times.second_clock + rise, vdd},
                {times.second_hold, vdd},
                {times.second_hold + fall, 0.0}};
    if (pin == flip_flop.next_state)
        return {{0.0, 0.0},
                {times.control_start, 0.0},
                {times.release, vdd},
                {times.data_fall, vdd},
                {times.data_fall + control, 0.0}};
    if (pin == flip_flop.clear)
        return {{0.0, 0.0}, {times.control_start, 0.0}, {times.release, vdd}};
    throw Error(cell.name + ": the clocked case has no level for input " + pin);
}

}  // namespace arrivalcalc::bench
