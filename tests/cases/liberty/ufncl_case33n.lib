/* Test Liberty for conditional timing groups, on two TH33 cells with a
   clear pin CLR that we never ship. ufncl_case33n_1 gives CLR one group per
   side state, ufncl_case33n_2 one clear group without a when.
   Made-up values, each unequal, not measured. */
library ("ufncl_case33n") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.026, 0.072");
    index_2 ("0.005, 0.01");
  }
  cell ("ufncl_case33n_1") {
    area : 50.0;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0022; }
    pin ("C") { direction : input; capacitance : 0.0023; }
    pin ("CLR") { direction : input; capacitance : 0.0024; }
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!CLR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.201, 0.202", "0.203, 0.211"); }
        cell_fall ("delay_2x2") { values ("0.301, 0.302", "0.303, 0.312"); }
      }
      timing () {
        related_pin : "B";
        when : "!CLR";
        sdf_cond : "CLR == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.204, 0.205", "0.206, 0.221"); }
        cell_fall ("delay_2x2") { values ("0.304, 0.305", "0.306, 0.322"); }
      }
      timing () {
        related_pin : "C";
        when : "!CLR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.207, 0.208", "0.209, 0.231"); }
        cell_fall ("delay_2x2") { values ("0.307, 0.308", "0.309, 0.332"); }
      }
      timing () {
        related_pin : "CLR";
        when : "A&B&C";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise ("delay_2x2") { values ("0.501, 0.502", "0.503, 0.541"); }
        cell_fall ("delay_2x2") { values ("0.601, 0.602", "0.603, 0.642"); }
      }
      timing () {
        related_pin : "CLR";
        when : "A&B&!C";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall ("delay_2x2") { values ("0.604, 0.605", "0.606, 0.652"); }
      }
      timing () {
        related_pin : "CLR";
        when : "A&!B&C";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall ("delay_2x2") { values ("0.607, 0.608", "0.609, 0.662"); }
      }
      timing () {
        related_pin : "CLR";
        when : "!A&B&C";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall ("delay_2x2") { values ("0.610, 0.611", "0.612, 0.672"); }
      }
      timing () {
        related_pin : "CLR";
        when : "(A&!B&!C) | (!A&B&!C) | (!A&!B&C)";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall ("delay_2x2") { values ("0.613, 0.614", "0.615, 0.682"); }
      }
    }
  }
  cell ("ufncl_case33n_2") {
    area : 50.0;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pin ("A") { direction : input; capacitance : 0.0031; }
    pin ("B") { direction : input; capacitance : 0.0032; }
    pin ("C") { direction : input; capacitance : 0.0033; }
    pin ("CLR") { direction : input; capacitance : 0.0034; }
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!CLR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.101, 0.102", "0.103, 0.111"); }
        cell_fall ("delay_2x2") { values ("0.201, 0.202", "0.203, 0.212"); }
      }
      timing () {
        related_pin : "B";
        when : "!CLR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.104, 0.105", "0.106, 0.121"); }
        cell_fall ("delay_2x2") { values ("0.204, 0.205", "0.206, 0.222"); }
      }
      timing () {
        related_pin : "C";
        when : "!CLR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") { values ("0.107, 0.108", "0.109, 0.131"); }
        cell_fall ("delay_2x2") { values ("0.207, 0.208", "0.209, 0.232"); }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise ("delay_2x2") { values ("0.401, 0.402", "0.403, 0.441"); }
        cell_fall ("delay_2x2") { values ("0.501, 0.502", "0.503, 0.542"); }
      }
    }
  }
}
