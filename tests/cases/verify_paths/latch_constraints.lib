/* Hand-made latch cell in the written form with setup, hold and pulse width groups, round figures, for the
   constraint path tests */
library ("latch_constraint_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  voltage_map ("VSS", 0);
  default_max_transition : 1.5;
  lu_table_template ("latch_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.02");
  }
  lu_table_template ("constraint_template_3x3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.2, 1.5");
    index_2 ("0.01, 0.1, 0.8");
  }
  lu_table_template ("pulse_template_3_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.2, 1.5");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    latch ("IQ", "IQ_N") {
      enable : "SLEEP_B";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        rise_constraint ("constraint_template_3x3_1") {
          index_1 ("0.01, 0.2, 1.5");
          index_2 ("0.01, 0.1, 0.8");
          values ("0.1, 0.15, 0.4", \
                  "0.12, 0.18, 0.45", \
                  "0.2, 0.26, 0.6");
        }
        fall_constraint ("constraint_template_3x3_1") {
          index_1 ("0.01, 0.2, 1.5");
          index_2 ("0.01, 0.1, 0.8");
          values ("-0.08, -0.03, 0.1", \
                  "-0.05, 0.01, 0.15", \
                  "0.02, 0.06, 0.25");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        rise_constraint ("constraint_template_3x3_1") {
          index_1 ("0.01, 0.2, 1.5");
          index_2 ("0.01, 0.1, 0.8");
          values ("-0.05, -0.09, -0.3", \
                  "-0.03, -0.07, -0.25", \
                  "0.02, -0.02, -0.2");
        }
        fall_constraint ("constraint_template_3x3_1") {
          index_1 ("0.01, 0.2, 1.5");
          index_2 ("0.01, 0.1, 0.8");
          values ("0.04, 0.01, -0.12", \
                  "0.06, 0.03, -0.1", \
                  "0.09, 0.05, -0.06");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018;
      isolation_cell_enable_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_template_3_1") {
          index_1 ("0.01, 0.2, 1.5");
          values ("0.2, 0.3, 0.7");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "SLEEP_B";
        sdf_cond : "SLEEP_B";
        cell_rise ("latch_template") {
          values ( \
            "0.1, 0.3",\
            "0.2, 0.4");
        }
        cell_fall ("latch_template") {
          values ( \
            "0.2, 0.5",\
            "0.3, 0.6");
        }
        rise_transition ("latch_template") {
          values ( \
            "0.03, 0.2",\
            "0.03, 0.2");
        }
        fall_transition ("latch_template") {
          values ( \
            "0.035, 0.15",\
            "0.035, 0.15");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("latch_template") {
          values ( \
            "0.2, 0.4",\
            "0.3, 0.5");
        }
        cell_fall ("latch_template") {
          values ( \
            "0.25, 0.55",\
            "0.35, 0.65");
        }
        rise_transition ("latch_template") {
          values ( \
            "0.04, 0.3",\
            "0.04, 0.3");
        }
        fall_transition ("latch_template") {
          values ( \
            "0.05, 0.25",\
            "0.05, 0.25");
        }
      }
    }
  }
}
