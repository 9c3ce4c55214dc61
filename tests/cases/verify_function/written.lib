/* ---------------------------------------------------------------------------
   written.lib : hand-made written cells for the function check
   --------------------------------------------------------------------------- */
library ("verify_function_written") {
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
  cell ("sky130_fd_sc_hd__case_isoand_1") {
    area : 7.5072;
    is_isolation_cell : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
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
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP") {
      direction : "input";
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : "output";
      function : "(!SLEEP&A)";
    }
  }
  cell ("sky130_fd_sc_hd__case_keepinv_1") {
    area : 5.0048;
    always_on : true;
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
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
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__case_isolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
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
    latch ("IQ","IQ_N") {
      enable : "SLEEP_B";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : "input";
      clock : "true";
      isolation_cell_enable_pin : true;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
}
