#pragma once

#include "cells.h"
#include "deck.h"

#include <map>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

using Results = std::map<std::string, double>;
using Table = std::vector<std::vector<double>>;  // [slew][load]

// Seconds, transitions already divided by the slew derate
struct ArcTables {
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

// One side state's tables from its delay deck. An output that had not settled
// at either edge's end is an Error naming the deck and the point.
ArcTables delay_tables(const Deck& deck, const CellDescription& cell, const Arc& arc,
                       const Conditions& conditions, const Results& results);

// Per point and output edge, the delay of the slowest side state together
// with that state's transition
ArcTables slowest_side_state(const std::vector<ArcTables>& states);

struct PinCapacitance {
    double rise = 0.0;                           // farads
    double fall = 0.0;
};

// Charge over swing per edge, the greatest over the pin's side states
std::map<std::string, PinCapacitance> pin_capacitances(const Deck& deck, const CellDescription& cell,
                                                       const Conditions& conditions, const Results& results,
                                                       bool driver_off = false);

}  // namespace arrivalcalc::bench
