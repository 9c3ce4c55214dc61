/* ---------------------------------------------------------------------------
   latch_cell.lib : case latch, a cell group the tests add to gates.lib
   --------------------------------------------------------------------------- */
  cell ("case_latch") {
    area : 10.0;
    latch ("IQ", "IQ_N") {
      enable : "G";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("G") {
      direction : "input";
      clock : "true";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "G";
        sdf_cond : "G";
        cell_rise ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        cell_fall ("delay_2x2") { values ("0.04, 0.09", "0.06, 0.11"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
      timing () {
        related_pin : "G";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_2x2") { values ("0.06, 0.11", "0.08, 0.13"); }
        cell_fall ("delay_2x2") { values ("0.05, 0.10", "0.07, 0.12"); }
        rise_transition ("delay_2x2") { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition ("delay_2x2") { values ("0.02, 0.07", "0.03, 0.08"); }
      }
    }
  }
