#pragma once

#include "dcalc/dmp.h"
#include "liberty/liberty.h"

#include <vector>

namespace arrivalcalc::timing {

// Arcs that carry a delay: combinational, edge-triggered, preset and clear,
// and three-state. Setup, hold and pulse-width groups are constraints.
bool is_delay_arc(const liberty::TimingArc& arc);

// Input edges that launch an output edge: one for a unate or edge-triggered
// arc, both for a non-unate one
std::vector<bool> input_edges(const liberty::TimingArc& arc, bool rising_output);

// cell_rise with rise_transition, or cell_fall with fall_transition. Both
// null when the arc has no such edge; one without the other is an error.
dcalc::DriverTables driver_tables(const liberty::TimingArc& arc, bool rising_output);

}  // namespace arrivalcalc::timing
