/* ---------------------------------------------------------------------------
   inverter.lib : hand-made KAPWR inverter for the leakage check
   --------------------------------------------------------------------------- */
library ("verify_leakage_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  voltage_map ("KAPWR", 1.8);
  voltage_map ("VGND",  0);
  voltage_map ("VNB",   0);
  voltage_map ("VPB",   1.8);
  voltage_map ("VPWR",  1.8);
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : true;
    leakage_power () {
      when : "!A";
      related_pg_pin : "KAPWR";
      value : 0.18;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "KAPWR";
      value : 0.0018;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPB";
      value : 0.00018;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPB";
      value : 0.036;
    }
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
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
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      function : "!A";
    }
  }
}
