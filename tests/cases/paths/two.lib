/* two.lib   two made-up cells for the path-sum tests */
library ("two") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell ("buf") {
    pin ("A") {
      direction : input;
      rise_capacitance : 0.02;
      fall_capacitance : 0.01;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("1.0, 2.0", "3.0, 4.0"); }
        cell_fall ("t2") { values ("10.0, 20.0", "30.0, 40.0"); }
        rise_transition ("t2") { values ("0.1, 0.2", "0.3, 0.3"); }
        fall_transition ("t2") { values ("0.2, 0.3", "0.3, 0.3"); }
      }
    }
  }
  cell ("inv") {
    pin ("A") {
      direction : input;
      capacitance : 0.03;
    }
    pin ("X") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("t2") { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall ("t2") { values ("5.0, 6.0", "7.0, 8.0"); }
        rise_transition ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition ("t2") { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
  }
}
