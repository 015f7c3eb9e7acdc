#pragma once

#include <map>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Side input levels, 0 or 1, by pin name
using SideState = std::map<std::string, int>;

struct Arc {
    std::string related_pin;
    std::string output_pin;
    std::string timing_sense;                    // positive_unate or negative_unate
    std::vector<SideState> side_states;
};

struct CellPin {
    std::string name;
    std::string direction;                       // input or output
    std::string function;                        // outputs only
};

struct PowerPin {
    std::string name;
    std::string type;                            // primary_power, primary_ground, nwell or pwell

    // at the supply voltage rather than 0
    bool high() const { return type == "primary_power" || type == "nwell"; }
};

struct CellDescription {
    std::string name;
    std::vector<std::string> ports;              // kit netlist order
    std::vector<CellPin> pins;
    std::vector<PowerPin> power_pins;            // in port order
    std::vector<Arc> arcs;
    std::vector<double> slew_index;              // seconds
    std::vector<double> load_index;              // farads

    // An upper bound on the output's pull resistance, used only to size the
    // transient so that the output settles between the two edges
    double output_resistance = 0.0;

    // Time left after each ramp for the cell's own delay, before the
    // output's time constants; slow internal paths (mux2_4's S) need more
    double settle_margin = 0.3e-9;

    const CellPin* find_pin(const std::string& pin_name) const;
};

struct PinCapacitanceSetup {
    double slew = 0.0;                           // seconds
    double load = 0.0;                           // farads
};

struct CellSet {
    PinCapacitanceSetup pin_capacitance;
    std::vector<CellDescription> cells;

    const CellDescription* find_cell(const std::string& cell_name) const;
};

// Reads and checks the cell description; any fault is an Error naming the file
CellSet read_cells(const std::string& path);
CellSet read_cells_text(const std::string& text, const std::string& label);

// Side levels as "B=1 C=1", empty for none
std::string side_levels(const SideState& side);

// The part after the library prefix, as inv_6 of sky130_fd_sc_hd__inv_6
std::string short_name(const std::string& name);

}  // namespace arrivalcalc::bench
