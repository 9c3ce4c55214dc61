/* ---------------------------------------------------------------------------
   shipped.lib : made-up shipped cells for the function check
   --------------------------------------------------------------------------- */
library ("verify_function_shipped") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__case_isoand_16") {
    area : 30.0;
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A";
    }
  }
  cell ("sky130_fd_sc_hd__case_isoand_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__case_isoand";
    is_isolation_cell : "true";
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
      clock : "false";
      direction : "input";
      isolation_cell_data_pin : "true";
    }
    pin ("SLEEP") {
      clock : "false";
      direction : "input";
      isolation_cell_enable_pin : "true";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      power_down_function : "(!VPWR+VGND)";
    }
  }
  cell ("sky130_fd_sc_hd__case_keepinv_1") {
    area : 5.0048;
    always_on : "true";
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
      clock : "false";
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      power_down_function : "(!KAPWR+VGND)";
    }
  }
  cell ("sky130_fd_sc_hd__case_isolatch_1") {
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__case_isolatch";
    is_isolation_cell : "true";
    latch ("IQ","IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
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
    pin ("D") {
      clock : "false";
      direction : "input";
      isolation_cell_data_pin : "true";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        rise_constraint ("constraint_3_0_1") {
          index_1 ("1, 2, 3");
          values ("1, 2, 3");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      power_down_function : "(!VPWR+VGND)";
    }
    pin ("SLEEP_B") {
      clock : "true";
      direction : "input";
      isolation_cell_enable_pin : "true";
    }
  }
}
