/* ---------------------------------------------------------------------------
   gates.lib : inverter, buffer, AND and OR for the mapping check
   --------------------------------------------------------------------------- */
library ("verify_mapping_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell ("case_inv") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
  cell ("case_buf") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
  cell ("case_and2") {
    area : 6.25;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
  cell ("case_or2") {
    area : 6.25;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
}
