#pragma once

#include "cells.h"
#include "constraint_search.h"
#include "liberty/liberty.h"
#include "tables.h"

#include <map>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

struct CellResult {
    const CellDescription* cell = nullptr;
    double area = 0.0;                           // square microns
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<ArcTables> arcs;                 // in the order of cell->arcs
    std::vector<ConstraintTable> constraints;    // sequential cells only
};

struct LibraryHeader {
    std::string name;
    std::string operating_conditions;
    std::string command;                         // how the file was made, for its header comment

    // Units, thresholds, slew derate and nominal conditions, written unchanged
    const liberty::Library* kit = nullptr;
};

std::string liberty_text(const LibraryHeader& header, const std::vector<CellResult>& cells);

}  // namespace arrivalcalc::bench
