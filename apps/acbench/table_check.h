#pragma once

#include "cells.h"
#include "liberty/liberty.h"
#include "tables.h"

#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

struct TableCheckOptions {
    std::string corner = "tt";
    std::vector<std::string> cells;              // full or short names; empty for every cell
    std::string header;                          // SPICE header with models and conditions
    std::vector<std::string> netlists;           // files defining some of the cells; else netlist_folder
    std::string netlist_folder = "build/extract";
    std::string liberty;                         // default build/lib/CORNER/arrivalcalc_CORNER.lib
    std::string decks = "decks";
    std::string cache = "build/cache";
    std::string runs = "build/runs/tables";
    std::string output;                          // default build/tables/CORNER/tables.txt
    std::vector<double> slews;                   // ns: with loads, in place of each cell's table_check, a score
    std::vector<double> loads;                   // pF
    int jobs = 2;
};

// One table entry between grid points beside ngspice's
struct TableRow {
    std::string cell;
    std::string arc;                             // as "A to Y negative_unate"
    std::string table;                           // cell_rise, cell_fall, rise_transition or fall_transition
    double slew = 0.0;                           // seconds
    double load = 0.0;                           // farads
    double written = 0.0;                        // seconds
    double simulated = 0.0;
};

// The timing group of the arc on its output pin: the same related pin,
// timing_type and timing_sense. None or several throws.
const liberty::TimingArc& timing_group(const liberty::Cell& cell, const Arc& arc, const std::string& where);

// Each table that the group holds at every check point, bilinear between its
// grid points. A table held by one side only, or a point outside the grid,
// throws. simulated is [slew][load] over the check indexes.
std::vector<TableRow> compare_arc(const liberty::TimingArc& group, const ArcTables& simulated, const std::string& cell,
                                  const std::string& arc, const std::vector<double>& slews,
                                  const std::vector<double>& loads, const std::string& where);

// "name = number" lines per cell, by short name: the worst ratio of the error
// to the larger of 5% and 2 ps, and that row's error in ps and %. A cell
// without rows throws.
std::string table_figures(const std::vector<TableRow>& rows, const std::vector<std::string>& cells);

// Simulates every delay and slew table of the cells at their check points
// with the characterisation's decks, compares the Liberty's, writes the
// report, prints the figures on out and returns the rows. A failed run throws.
std::vector<TableRow> check_tables(const TableCheckOptions& options, std::ostream& out, std::ostream& progress);

}  // namespace arrivalcalc::bench
