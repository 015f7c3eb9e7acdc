#pragma once

#include "timing/calculate.h"

#include <ostream>

namespace arrivalcalc::write {

// Per net, driver arc and edge: the quantities behind each figure, in ps,
// fF and ohm, with a line per load pin
void arc_report(const timing::Analysis& analysis, std::ostream& out);

// The SDC commands that were read but bear only on checks, grouped by
// command and file with their lines, then those the design leaves without
// effect, each with its reason
void unused_constraints(const timing::Constraints& constraints, const timing::Analysis& analysis,
                        std::ostream& out);

// One row per net, arc, edge and load pin, with every quantity of the text
void arc_csv(const timing::Analysis& analysis, std::ostream& out);

}  // namespace arrivalcalc::write
