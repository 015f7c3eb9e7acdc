#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Side input levels, 0 or 1, by pin name
using SideState = std::map<std::string, int>;

// Liberty's timing_type of a delay arc. Only combinational arcs take side
// states from the description; the other kinds' decks set their own sequence.
extern const std::vector<std::string> delay_timing_types;

struct Arc {
    std::string related_pin;
    std::string output_pin;
    std::string timing_sense;                    // positive_unate, negative_unate or non_unate
    std::vector<SideState> side_states;          // combinational arcs only
    std::string timing_type = "combinational";   // or rising_edge, clear, three_state_enable

    bool combinational() const { return timing_type == "combinational"; }
};

struct CellPin {
    std::string name;
    std::string direction;                       // input or output
    std::string function;                        // outputs only
    bool clock = false;                          // inputs only
    std::string three_state;                     // outputs only: the pin that turns the driver off when high
};

// Liberty's ff group, with the pins it names
struct FlipFlop {
    std::string clocked_on;                      // pin, rising edge
    std::string next_state;                      // pin
    std::string clear;                           // active-low pin, or empty
};

// Input slews of one constraint point, seconds: the related pin (the
// clock) and the constrained pin
struct SlewPair {
    double clock = 0.0;
    double constrained = 0.0;
};

// Points off the constraint grid at which acbench constraints searches the
// written values again
struct ConstraintChecks {
    std::vector<SlewPair> setup_hold;
    std::vector<SlewPair> recovery_removal;      // cells with a clear pin only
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

    // Points between grid points at which acbench tables simulates every
    // delay and slew table again: each check slew with each check load
    std::vector<double> check_slew_index;        // seconds
    std::vector<double> check_load_index;        // farads

    // An upper bound on the output's pull resistance, used only to size the
    // transient so that the output settles between the two edges
    double output_resistance = 0.0;

    // Time left after each ramp for the cell's own delay, before the
    // output's time constants; slow internal paths (mux2_4's S) need more
    double settle_margin = 0.3e-9;

    // Sequential cells: the ff group and the transition index of every
    // constraint table (related and constrained pin alike), seconds
    std::optional<FlipFlop> flip_flop;
    std::vector<double> constraint_slew_index;
    ConstraintChecks constraint_checks;

    // The part of the constraint index searched first with the outer
    // bracket, both ends included; every other point is searched around
    // the value interpolated from these. Empty: every point first.
    std::vector<double> constraint_first_index;

    // Side states of the pin capacitance measurement for pins that start no
    // combinational arc (a flip-flop's inputs, a three-state output with its
    // driver off); the greatest over the states is taken
    std::map<std::string, std::vector<SideState>> capacitance_states;

    const CellPin* find_pin(const std::string& pin_name) const;
    bool sequential() const { return flip_flop.has_value(); }
    bool three_state() const;
};

struct PinCapacitanceSetup {
    double slew = 0.0;                           // seconds
    double load = 0.0;                           // farads
};

// How every setup, hold, recovery, removal and pulse width search is run
struct ConstraintSetup {
    double load = 0.0;                           // farads on the flip-flop's output
    double degrade = 0.0;                        // clock-to-output push-out that counts as failing, a share
    double resolution = 0.0;                     // seconds: the bracket width at which a search ends
    int count_limit = 0;                         // bisection steps before a search fails
    double predicted_half_width = 0.0;           // seconds: the first bracket either side of a prediction
};

struct CellSet {
    PinCapacitanceSetup pin_capacitance;
    ConstraintSetup constraints;
    std::vector<CellDescription> cells;

    const CellDescription* find_cell(const std::string& cell_name) const;
};

// Reads and checks the cell description; any fault is an Error naming the file
CellSet read_cells(const std::string& path);
CellSet read_cells_text(const std::string& text, const std::string& label);

// Side levels as "B=1 C=1", empty for none
std::string side_levels(const SideState& side);

// The one output pin of a cell, an Error for none or several, and its input
// pins in order
std::string output_pin(const CellDescription& cell);
std::vector<std::string> input_pins(const CellDescription& cell);

// The part after the library prefix, as inv_6 of sky130_fd_sc_hd__inv_6
std::string short_name(const std::string& name);

// The cell of a full or short name; none throws
const CellDescription& described_cell(const CellSet& set, const std::string& name);

}  // namespace arrivalcalc::bench
