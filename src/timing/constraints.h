#pragma once

#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::timing {

// Times are in seconds and capacitances in farads. Every entry keeps the
// file and line it was read from.
struct Clock {
    std::string name;
    double period = 0.0;                        // 0 for a generated clock, whose master we do not trace
    double rise_edge = 0.0;                     // from -waveform, else 0
    double fall_edge = 0.0;                     // from -waveform, else half the period
    std::vector<std::string> ports;             // source ports, or a generated clock's port targets
    std::optional<double> rise_transition;
    std::optional<double> fall_transition;
    std::string transition_file;                // the last set_clock_transition naming the clock
    int transition_line = 0;
    bool propagated = false;
    bool generated = false;
    bool is_virtual = false;                    // created with -name and no source
    std::string source;                         // generated clocks: the -source port or inst/pin
    bool source_is_port = false;
    std::vector<std::string> pins;              // generated clocks: target pins as inst/pin
    std::string file;
    int line = 0;
};

struct InputTransition {
    std::vector<std::string> ports;
    bool all_inputs = false;
    bool no_clocks = false;                     // [all_inputs -no_clocks]
    std::vector<std::string> clock_ports;       // with no_clocks, the clock sources when it was read
    std::optional<double> rise;                 // seconds
    std::optional<double> fall;
    std::string file;
    int line = 0;
};

struct DrivingCell {
    std::vector<std::string> ports;
    bool all_inputs = false;
    bool no_clocks = false;
    std::vector<std::string> clock_ports;       // with no_clocks, the clock sources when it was read
    std::string cell;
    std::string pin;
    std::string from_pin;
    double rise_transition = 0.0;               // seconds, both required
    double fall_transition = 0.0;
    std::string file;
    int line = 0;
};

struct PortLoad {
    std::vector<std::string> ports;
    bool all_outputs = false;
    double capacitance = 0.0;                   // farads
    std::string file;
    int line = 0;
};

// A command we check and keep, though no delay depends on it
struct UnusedCommand {
    std::string command;
    std::vector<std::string> ports;             // the ports it names
    std::string file;
    int line = 0;
};

struct PortName {
    std::string name;
    std::string command;
    std::string file;
    int line = 0;
};

// True when name is the bit, or a whole bus of which bit is one (a names a[3])
bool names_port(const std::string& name, const std::string& bit);

struct Constraints {
    std::string file;                                   // the files read, joined with ", "
    std::vector<Clock> clocks;                          // created and generated, in file order
                                                        // of their last definition
    std::vector<InputTransition> input_transitions;     // file order, later ones win
    std::vector<DrivingCell> driving_cells;             // file order, later ones win
    std::vector<PortLoad> loads;                        // file order, later ones win
    std::vector<UnusedCommand> unused;                  // file order

    const Clock* find_clock(const std::string& name) const;

    // The first clock created on the port bit, or nullptr
    const Clock* clock_of_port(const std::string& bit) const;

    // Every clock on the port bit, in the order of clocks
    std::vector<const Clock*> clocks_of_port(const std::string& bit) const;

    // Slew at a top-level input bit for one edge, in seconds; nothing when never set
    std::optional<double> input_transition(const std::string& bit, bool rising) const;

    // The last set_driving_cell naming the bit, or nullptr. The reader does not
    // know port directions, so all_inputs entries answer for any bit; ask for
    // inputs only. The same holds for all_outputs in port_load.
    const DrivingCell* driving_cell(const std::string& bit) const;

    // Farads, from the last set_load naming the bit
    std::optional<double> port_load(const std::string& bit) const;

    // Every port written in any command we read, grouped by command, so that
    // the caller can check each exists
    std::vector<PortName> port_names() const;
};

// The SDC that OpenROAD's write_sdc writes, plus our own transitions, one
// command a line (a trailing backslash continues it). These change a delay
// or a slew:
//   create_clock [-name NAME] -period P [-waveform {R F}] [-add] [PORTS]
//   create_generated_clock [-name NAME] -source OBJECT
//       (-divide_by K | -multiply_by K | -edges {E ...}) [-invert]
//       [-master_clock CLOCK] [-add] TARGETS
//   set_clock_transition [-rise] [-fall] [-max] VALUE CLOCKS
//   set_propagated_clock CLOCKS
//   set_input_transition [-rise] [-fall] [-max] VALUE INPUTS
//   set_driving_cell -lib_cell CELL [-pin PIN] [-from_pin PIN]
//       -input_transition_rise V -input_transition_fall V [-max] INPUTS
//   set_load [-pin_load] [-max] VALUE OUTPUTS
// These are checked and listed in unused, as they bear on checks and
// arrivals only:
//   set_input_delay, set_output_delay, set_false_path, set_max_delay,
//   set_min_delay, current_design, set_units (its time and capacitance
//   units must be ours)
//   set_clock_uncertainty [-setup] [-hold] VALUE OBJECTS
//   set_clock_uncertainty [-setup] [-hold] [-rise] [-fall]
//       (-from | -rise_from | -fall_from) CLOCKS (-to | -rise_to | -fall_to) CLOCKS VALUE
//   set_clock_latency [-source [-early] [-late]] [-clock CLOCK] [-rise] [-fall]
//       [-min] [-max] VALUE OBJECTS
//   set_clock_groups [-name NAME] (-logically_exclusive | -physically_exclusive
//       | -asynchronous [-allow_paths]) -group CLOCKS [-group CLOCKS ...]
//   set_max_fanout VALUE LIMITED
//   set_max_capacitance VALUE LIMITED
//   set_max_transition [-clock_path] [-data_path] [-rise] [-fall] VALUE LIMITED
//
// PORTS is a name, a braced list or [get_ports ...]; INPUTS also takes
// [all_inputs] and [all_inputs -no_clocks], OUTPUTS [all_outputs]. CLOCKS is
// a name, a braced list, [get_clocks ...] or [all_clocks], and OBJECTS is
// CLOCKS, [get_ports ...] or [get_pins ...]. LIMITED is PORTS or
// [current_design], and also [all_inputs] for fanout, [get_pins ...] and
// [all_outputs] for capacitance and transition, and [get_clocks ...] or
// [all_clocks] for transition. OBJECT and TARGETS are [get_ports ...] or
// [get_pins {inst/pin ...}]. A port name may be a bus bit (a[3]) or a whole
// bus. We time max only, so -max reads the same as no flag and -min is
// refused rather than dropped, except in the commands listed in unused.
// Times are in time_unit and loads in capacitance_unit (the Liberty units).
// Anything else is an error naming the file and line.
//
// A create_clock with -name and no ports makes a virtual clock. A port or
// pin carries a second clock only with -add, which needs -name. A clock
// created again under its name is redefined: the new definition replaces
// the old one, transitions and all, and moves to the end of clocks, and the
// old one is listed in unused at its own file and line.
//
// Several files read into one set of constraints in order, and a later
// command wins over an earlier one.
Constraints read_constraints(const std::string& path, double time_unit = 1e-9,
                             double capacitance_unit = 1e-12);
Constraints read_constraints(const std::vector<std::string>& paths, double time_unit = 1e-9,
                             double capacitance_unit = 1e-12);
Constraints read_constraints_text(const std::string& text, const std::string& file_label,
                                  double time_unit = 1e-9, double capacitance_unit = 1e-12);

}  // namespace arrivalcalc::timing
