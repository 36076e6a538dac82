/* gates.lib   made-up platform gates for the path-ratio tests, constant tables */
library ("gates") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.0005, 0.1");
  }
  cell ("sky130_fd_sc_hs__and2_1") {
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
        cell_rise ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall ("t2") { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall ("t2") { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
  cell ("sky130_fd_sc_hs__or2_1") {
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
      function : "(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall ("t2") { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall ("t2") { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("t2") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
}
