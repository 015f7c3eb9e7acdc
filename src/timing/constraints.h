#pragma once

#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::timing {

// Times are in seconds
struct Clock {
    std::string name;
    double period = 0.0;
    double rise_edge = 0.0;                     // from -waveform, else 0
    double fall_edge = 0.0;                     // from -waveform, else half the period
    std::vector<std::string> ports;
    std::optional<double> rise_transition;
    std::optional<double> fall_transition;
    int line = 0;
};

struct InputTransition {
    std::vector<std::string> ports;
    bool all_inputs = false;
    std::optional<double> rise;                 // seconds
    std::optional<double> fall;
    int line = 0;
};

struct Constraints {
    std::string file;
    std::vector<Clock> clocks;
    std::vector<InputTransition> input_transitions;     // file order, later ones win

    const Clock* find_clock(const std::string& name) const;

    // nullptr when no clock is created on the port
    const Clock* clock_of_port(const std::string& port) const;

    // Slew at a top-level input for one edge, in seconds; nothing when never set
    std::optional<double> input_transition(const std::string& port, bool rising) const;
};

// The SDC subset we time with, one command a line (a trailing backslash
// continues it):
//   create_clock [-name NAME] -period P [-waveform {R F}] PORTS
//   set_clock_transition [-rise] [-fall] [-max] VALUE CLOCKS
//   set_input_transition [-rise] [-fall] [-max] VALUE PORTS
// PORTS is a name, a braced list, [get_ports ...] or (for input transitions)
// [all_inputs]; CLOCKS is a name, a braced list or [get_clocks ...].
// We time max only, so -max reads the same as no flag and -min is refused
// rather than dropped. Values are in time_unit (the Liberty time unit) and
// are stored in seconds. Anything else is an error naming the file and line.
Constraints read_constraints(const std::string& path, double time_unit = 1e-9);
Constraints read_constraints_text(const std::string& text, const std::string& file_label,
                                  double time_unit = 1e-9);

}  // namespace arrivalcalc::timing
