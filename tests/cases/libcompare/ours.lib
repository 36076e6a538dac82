/* ours.lib   made-up tables within 10 % of theirs.lib */
library ("ours") {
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
        cell_rise ("t2") { values ("0.190, 0.190", "0.190, 0.190"); }
        cell_fall ("t2") { values ("0.090, 0.090", "0.090, 0.090"); }
        rise_transition ("t2") { values ("0.078, 0.078", "0.078, 0.078"); }
        fall_transition ("t2") { values ("0.038, 0.038", "0.038, 0.038"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise ("t2") { values ("0.209, 0.209", "0.209, 0.209"); }
        cell_fall ("t2") { values ("0.126, 0.126", "0.126, 0.126"); }
        rise_transition ("t2") { values ("0.082, 0.082", "0.082, 0.082"); }
        fall_transition ("t2") { values ("0.042, 0.042", "0.042, 0.042"); }
      }
    }
  }
}
