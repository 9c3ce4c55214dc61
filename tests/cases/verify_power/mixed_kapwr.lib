/* Two cells whose leakage figures all differ, for verify power */
library ("verify_power_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("KAPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);

  cell ("case_mixed") {
    area : 5;
    cell_leakage_power : 0.0599;
    leakage_power () { when : "!A&!B"; related_pg_pin : "VPWR";  value : 0.0111; }
    leakage_power () { when : "!A&B";  related_pg_pin : "VPWR";  value : 0.0123; }
    leakage_power () { when : "A&!B";  related_pg_pin : "VPWR";  value : 0.0137; }
    leakage_power () { when : "A&B";   related_pg_pin : "VPWR";  value : 0.0149; }
    leakage_power () { when : "!A&!B"; related_pg_pin : "VPB";   value : 0.0211; }
    leakage_power () { when : "!A&B";  related_pg_pin : "VPB";   value : 0.0223; }
    leakage_power () { when : "A&!B";  related_pg_pin : "VPB";   value : 0.0239; }
    leakage_power () { when : "A&B";   related_pg_pin : "VPB";   value : 0.0251; }
    leakage_power () { when : "!A&!B"; related_pg_pin : "KAPWR"; value : 0.0313; }
    leakage_power () { when : "!A&B";  related_pg_pin : "KAPWR"; value : 0.0327; }
    leakage_power () { when : "A&!B";  related_pg_pin : "KAPWR"; value : 0.0331; }
    leakage_power () { when : "A&B";   related_pg_pin : "KAPWR"; value : 0.0347; }
    pg_pin ("KAPWR") { pg_type : "backup_power";   voltage_name : "KAPWR"; }
    pg_pin ("VGND")  { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPB")   { pg_type : "nwell";          voltage_name : "VPB"; }
    pg_pin ("VPWR")  { pg_type : "primary_power";  voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.001; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : "input"; capacitance : 0.001; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("X") {
      direction : "output";
      function : "(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }

  cell ("case_kapwr") {
    area : 5;
    cell_leakage_power : 0.0613;
    always_on : true;
    leakage_power () { when : "!A"; related_pg_pin : "KAPWR"; value : 0.0419; }
    leakage_power () { when : "A";  related_pg_pin : "KAPWR"; value : 0.0433; }
    leakage_power () { when : "!A"; related_pg_pin : "VPB";   value : 0.0521; }
    leakage_power () { when : "A";  related_pg_pin : "VPB";   value : 0.0547; }
    pg_pin ("KAPWR") { pg_type : "backup_power";   voltage_name : "KAPWR"; }
    pg_pin ("VGND")  { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPB")   { pg_type : "nwell";          voltage_name : "VPB"; }
    pg_pin ("VPWR")  { pg_type : "primary_power";  voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.001; related_power_pin : "KAPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
}
