#pragma once

#include "cells.h"
#include "liberty/liberty.h"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Contents of the .spiceinit in every run folder
std::string spiceinit_text();

struct Conditions {
    double vdd = 0.0;                            // volts
    double temperature = 0.0;                    // celsius
    liberty::Thresholds thresholds;
};

struct DeckSetup {
    std::string models;                          // file for .lib
    std::string models_section;
    std::string netlist;                         // file for .include, holding the cell
    Conditions conditions;

    // Model, netlist and temperature lines in place of the three above, as
    // a sign-off header and its netlists
    std::string header;
};

struct Deck {
    std::string name;                            // unique per session, used for its files
    std::string text;
    std::vector<std::string> expected;           // every named result the run must print
};

// Every output settles for this many time constants after its ramp, and an
// edge with no delay at all is taken to last edge_floor; the
// characterisation and the bench size their transients alike
constexpr double settle_time_constants = 8.0;
constexpr double edge_floor = 50e-12;

// 0 to 100% time of a straight ramp whose table slew is slew
double ramp_time(double slew, const liberty::Thresholds& thresholds, bool rising);

// Both input edges of one table point run in one transient, rising first
struct PointTiming {
    double ramp_up = 0.0;
    double ramp_down = 0.0;
    double settle = 0.0;                         // after each ramp
    double max_step = 0.0;
};

PointTiming point_timing(double slew, double load, const CellDescription& cell,
                         const liberty::Thresholds& thresholds);

// Shared pieces of every deck: %.9g numbers, v_PIN sources, the supply
// sources, and the values of CELL, SPICEINIT, HEADER, PORTS and START.
// HEADER is the setup's header, else .lib, .include and .temp lines.
std::string spice_number(double value);
std::string source_name(const std::string& pin);
std::string supply_sources(const CellDescription& cell, double vdd);
std::map<std::string, std::string> deck_values(const CellDescription& cell, const DeckSetup& setup);

// The models of a run: an .include of the header file when one is given,
// else the corner's .lib section from the kit description and a .temp line
std::string models_header(const std::string& header_file, const std::string& kit_description,
                          const std::string& corner, double temperature);

// FOLDER/CELL.spice as an absolute path; fails when it is missing
std::string folder_netlist(const std::string& folder, const std::string& cell);

// .subckt names defined in a netlist file and the files it includes, at
// most eight deep
void defined_subcircuits(const std::string& path, std::set<std::string>& names, int depth = 0);

// Time and level pairs as the vector of an alter @v[pwl]: [ t v t v ... ]
std::string pwl_values(const std::vector<std::pair<double, double>>& points);

// Every {{NAME}} in text must have a value, and every value a place
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& label);

Deck delay_deck(const std::string& template_text, const CellDescription& cell, const Arc& arc,
                const SideState& side, const DeckSetup& setup);

// Each input of the cell, under each side state of the combinational arcs it
// starts and of its capacitance_states. With driver_off, each three-state
// output instead, which then has a source of its own in place of its load.
struct CapacitanceMeasurement {
    std::string pin;
    SideState side;
};

std::vector<CapacitanceMeasurement> capacitance_measurements(const CellDescription& cell, bool driver_off = false);

Deck capacitance_deck(const std::string& template_text, const CellDescription& cell,
                      const PinCapacitanceSetup& measurement, const DeckSetup& setup, bool driver_off = false);

// Result names as the decks print them
std::string point_name(const std::string& quantity, std::size_t slew, std::size_t load);
std::string charge_name(const std::string& edge, const std::string& pin, std::size_t measurement);

}  // namespace arrivalcalc::bench
