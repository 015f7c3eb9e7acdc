#pragma once

#include "liberty/liberty.h"

namespace arrivalcalc::liberty {

struct Lookup {
    double value = 0.0;
    bool outside = false;                       // the point needed extrapolation
};

// Bilinear inside the grid, linear from the last interval outside it.
// index_2_value is ignored by a 1-D table and both by a scalar one.
Lookup lookup(const Table& table, double index_1_value, double index_2_value = 0.0);

// By the template's variables, whichever order they are in
Lookup lookup_slew_load(const Table& table, double input_slew, double load);

}  // namespace arrivalcalc::liberty
