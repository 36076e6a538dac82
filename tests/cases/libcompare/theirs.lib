/* theirs.lib   made-up platform tables, flat */
library ("theirs") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.0005, 0.06");
  }
  cell ("and2") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.200, 0.200", "0.200, 0.200"); }
        cell_fall ("t2") { values ("0.100, 0.100", "0.100, 0.100"); }
        rise_transition ("t2") { values ("0.080, 0.080", "0.080, 0.080"); }
        fall_transition ("t2") { values ("0.040, 0.040", "0.040, 0.040"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.220, 0.220", "0.220, 0.220"); }
        cell_fall ("t2") { values ("0.120, 0.120", "0.120, 0.120"); }
        rise_transition ("t2") { values ("0.084, 0.084", "0.084, 0.084"); }
        fall_transition ("t2") { values ("0.044, 0.044", "0.044, 0.044"); }
      }
    }
  }
}
