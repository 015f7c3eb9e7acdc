#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::liberty {

// Internal values are SI: seconds, farads, volts, kelvin-free celsius.

struct TableTemplate {
    std::string name;
    std::vector<std::string> variables;          // variable_1, variable_2
    std::vector<std::vector<double>> indices;    // index_1, index_2 as written
};

struct Table {
    std::string template_name;
    std::vector<std::string> variables;          // from the template
    std::vector<double> index_1;                 // SI
    std::vector<double> index_2;                 // SI, empty for a 1-D table
    std::vector<std::vector<double>> values;     // [i1][i2] in SI seconds, one column for 1-D
    int line = 0;
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;                    // positive_unate, negative_unate, non_unate
    std::string timing_type;                     // combinational when absent
    std::string when;
    std::optional<Table> cell_rise;
    std::optional<Table> cell_fall;
    std::optional<Table> rise_transition;
    std::optional<Table> fall_transition;

    // by related and constrained pin transition; 1-D for min_pulse_width
    std::optional<Table> rise_constraint;
    std::optional<Table> fall_constraint;
    int line = 0;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    std::string three_state;
    std::optional<double> capacitance;           // farads
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::vector<TimingArc> timing;
    int line = 0;

    // rise_capacitance or fall_capacitance, else capacitance
    double capacitance_for(bool rising) const;
};

struct Cell {
    std::string name;
    std::optional<double> area;
    std::vector<Pin> pins;
    int line = 0;

    const Pin* find_pin(const std::string& pin_name) const;
};

struct Thresholds {
    double input_rise = 0.5;                     // fractions of the swing
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_lower_fall = 0.2;
    double slew_upper_rise = 0.8;
    double slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};

struct Library {
    std::string name;
    std::string file;
    double time_unit = 1e-9;                     // seconds per Liberty time unit
    double capacitance_unit = 1e-12;             // farads per Liberty capacitance unit
    double voltage_unit = 1.0;
    double resistance_unit = 1e3;                // pulling_resistance_unit
    double nominal_voltage = 0.0;
    double nominal_temperature = 0.0;
    double nominal_process = 1.0;
    Thresholds thresholds;
    std::map<std::string, TableTemplate> templates;
    std::vector<Cell> cells;

    const Cell* find_cell(const std::string& cell_name) const;
};

// Errors name the file and line; nothing is skipped silently.
Library read_liberty(const std::string& path);
Library read_liberty_text(const std::string& text, const std::string& file_label);

}  // namespace arrivalcalc::liberty
