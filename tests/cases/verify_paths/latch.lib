/* Hand-made latch cell in the written form, round figures, for the path chain tests */
library ("latch_case") {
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
    }
    pin ("SLEEP_B") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018;
      isolation_cell_enable_pin : true;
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
