/* ---------------------------------------------------------------------------
   latch.lib : hand-made isolation latch for the leakage check
   --------------------------------------------------------------------------- */
library ("verify_leakage_latch_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  voltage_map ("VGND", 0);
  voltage_map ("VNB",  0);
  voltage_map ("VPB",  1.8);
  voltage_map ("VPWR", 1.8);
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    leakage_power () {
      when : "D&SLEEP_B";
      related_pg_pin : "VPB";
      value : 0.0036;
    }
    leakage_power () {
      when : "!D&SLEEP_B";
      related_pg_pin : "VPB";
      value : 0.0054;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : "VPB";
      value : 0.0072;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : "VPB";
      value : 0.009;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : "VPB";
      value : 0.0108;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : "VPB";
      value : 0.0126;
    }
    leakage_power () {
      when : "D&SLEEP_B";
      related_pg_pin : "VPWR";
      value : 0.18;
    }
    leakage_power () {
      when : "!D&SLEEP_B";
      related_pg_pin : "VPWR";
      value : 0.36;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : "VPWR";
      value : 0.54;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : "VPWR";
      value : 0.72;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : "VPWR";
      value : 0.9;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : "VPWR";
      value : 1.08;
    }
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
    latch ("IQ","IQ_N") {
      enable : "SLEEP_B";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      isolation_cell_data_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP_B") {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
    }
  }
}
