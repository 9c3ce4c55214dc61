/* An isolation latch whose six leakage states all differ, for verify power */
library ("verify_power_latch") {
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
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }

  cell ("case_latch") {
    area : 15;
    cell_leakage_power : 0.0316;
    is_isolation_cell : true;
    leakage_power () { when : "!D&SLEEP_B";     related_pg_pin : "VPWR"; value : 0.0101; }
    leakage_power () { when : "D&SLEEP_B";      related_pg_pin : "VPWR"; value : 0.0103; }
    leakage_power () { when : "!D&!SLEEP_B&!Q"; related_pg_pin : "VPWR"; value : 0.0107; }
    leakage_power () { when : "!D&!SLEEP_B&Q";  related_pg_pin : "VPWR"; value : 0.0109; }
    leakage_power () { when : "D&!SLEEP_B&!Q";  related_pg_pin : "VPWR"; value : 0.0113; }
    leakage_power () { when : "D&!SLEEP_B&Q";   related_pg_pin : "VPWR"; value : 0.0127; }
    leakage_power () { when : "!D&SLEEP_B";     related_pg_pin : "VPB";  value : 0.0211; }
    leakage_power () { when : "D&SLEEP_B";      related_pg_pin : "VPB";  value : 0.0223; }
    leakage_power () { when : "!D&!SLEEP_B&!Q"; related_pg_pin : "VPB";  value : 0.0197; }
    leakage_power () { when : "!D&!SLEEP_B&Q";  related_pg_pin : "VPB";  value : 0.0229; }
    leakage_power () { when : "D&!SLEEP_B&!Q";  related_pg_pin : "VPB";  value : 0.0233; }
    leakage_power () { when : "D&!SLEEP_B&Q";   related_pg_pin : "VPB";  value : 0.0191; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
    pg_pin ("VNB")  { pg_type : "pwell";          voltage_name : "VNB"; }
    pg_pin ("VPB")  { pg_type : "nwell";          voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power";  voltage_name : "VPWR"; related_bias_pin : "VPB"; }
    latch ("IQ", "IQ_N") {
      enable : "SLEEP_B";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : "input";
      clock : "true";
      capacitance : 0.001;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR | VGND)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "SLEEP_B";
        sdf_cond : "SLEEP_B";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_2x2") { values ("0.06, 0.11", "0.08, 0.13"); }
        cell_fall ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
}
