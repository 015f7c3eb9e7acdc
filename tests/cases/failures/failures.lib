/* inv_zero_slew reads a rising slew at or below zero past 50 fF */
library (failures) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  nom_voltage : 1.8;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.05, 0.1");
  }
  cell (inv_zero_slew) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A"; timing_sense : negative_unate;
        cell_rise (grid) { values ("0.020, 0.044, 0.074", "0.050, 0.074, 0.104"); }
        rise_transition (grid) { values ("0.020, 0, -0.010", "0.040, 0, -0.010"); }
        cell_fall (grid) { values ("0.020, 0.044, 0.074", "0.050, 0.074, 0.104"); }
        fall_transition (grid) { values ("0.020, 0.056, 0.101", "0.040, 0.076, 0.121"); }
      }
    }
  }
  cell (buffer) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A"; timing_sense : positive_unate;
        cell_rise (grid) { values ("0.020, 0.044, 0.074", "0.050, 0.074, 0.104"); }
        rise_transition (grid) { values ("0.020, 0.056, 0.101", "0.040, 0.076, 0.121"); }
        cell_fall (grid) { values ("0.020, 0.044, 0.074", "0.050, 0.074, 0.104"); }
        fall_transition (grid) { values ("0.020, 0.056, 0.101", "0.040, 0.076, 0.121"); }
      }
    }
  }
}
