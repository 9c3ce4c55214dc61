// ----------------------------------------------------------------------------
// one_latch.v : isolation latch driven from ports
// ----------------------------------------------------------------------------

module one_latch (D, SLEEP_B, Q);
  input  D;
  input  SLEEP_B;
  output Q;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 latch (.D(D), .SLEEP_B(SLEEP_B), .Q(Q));
endmodule
