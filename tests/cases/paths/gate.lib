/* gate.lib   a made-up second library for sums over two files */
library ("gate") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell ("and2") {
    pin ("A") {
      direction : input;
      capacitance : 0.02;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.02;
    }
    pin ("X") {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("2.0, 3.0", "4.0, 5.0"); }
        cell_fall ("t2") { values ("20.0, 30.0", "40.0, 50.0"); }
        rise_transition ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
      }
    }
  }
  cell ("inv") {
    pin ("A") {
      direction : input;
      capacitance : 0.01;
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
