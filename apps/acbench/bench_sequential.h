#pragma once

#include "bench_nets.h"
#include "cells.h"

#include <string>
#include <utility>
#include <vector>

namespace arrivalcalc::bench {

// The bench times combinational arcs under their side states and a
// flip-flop's clock to output. Clear and three-state arcs are no bench case.
bool clocked_arc(const Arc& arc);
bool bench_arc(const Arc& arc);

// One case per side state of each combinational arc and one per clocked arc
std::vector<Case> bench_cases(const CellDescription& cell);

// Slew of the reset release and the data edges of a clocked case, and the
// time from the end of such an edge to the next clock ramp. The lead is
// well past the flip-flop's recovery and setup times at the bench's slowest
// clock, so the clock edge never lands in a constraint window.
constexpr double control_slew = 0.01e-9;
constexpr double clock_lead = 1e-9;

// A clocked case, the same for every net of a deck: reset is held low from
// time 0 and released together with D rising, the clock rises (Q rises) and
// falls, D falls, and the clock rises (Q falls) and falls again. Each net's
// clock ramps take its own slew; the holds wait for the slowest net.
struct ClockedTimes {
    double control_start = 0.0;                  // reset release and D rise start
    double release = 0.0;                        // both at the rail
    double first_clock = 0.0;                    // clock ramps start, Q rises
    double first_hold = 0.0;                     // clock ramps fall
    double data_fall = 0.0;                      // every clock low, D starts falling
    double second_clock = 0.0;                   // Q falls
    double second_hold = 0.0;
    double end = 0.0;                            // every clock low again
};

// The control edges start at start and last control, 0 to 100%, and rise
// and fall are the slowest net's clock ramps
ClockedTimes clocked_times(double start, double control, double rise, double fall, double settle);

// The pwl of one input of a clocked case for a net whose clock ramps last
// rise and fall: the clock, the data pin or the active-low clear
std::vector<std::pair<double, double>> clocked_source(const CellDescription& cell, const std::string& pin,
                                                      const ClockedTimes& times, double control, double rise,
                                                      double fall, double vdd);

}  // namespace arrivalcalc::bench
