// lpflow_inputisolatch_1 launched on SLEEP_B with D prepared, into two held transparent.
// launch slew: 150 ps
// end load: 10 fF
// held: enable 1
// prepared: data
module inputisolatch_sleep_b_chain (launch, data, enable, capture);
  input  launch, data, enable;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(data), .SLEEP_B(launch), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(n1),   .SLEEP_B(enable), .Q(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u3 (.D(n2),   .SLEEP_B(enable), .Q(capture));
endmodule
