// Three lpflow_inputisolatch_1 through D, each held transparent by SLEEP_B.
// launch slew: 60 ps
// end load: 5 fF
// held: enable 1
module inputisolatch_d_chain (launch, enable, capture);
  input  launch, enable;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(launch), .SLEEP_B(enable), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(n1),     .SLEEP_B(enable), .Q(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u3 (.D(n2),     .SLEEP_B(enable), .Q(capture));
endmodule
