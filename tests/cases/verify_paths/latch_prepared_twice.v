// The prepared port feeds the data pins of two latches.
// launch slew: 60 ps
// end load: 5 fF
// held: enable 1
// prepared: data
module latch_prepared_twice (launch, data, enable, capture);
  input  launch, data, enable;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(data),   .SLEEP_B(launch), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(n1),     .SLEEP_B(enable), .Q(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u3 (.D(n2),     .SLEEP_B(enable), .Q(n3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u4 (.D(data),   .SLEEP_B(n3),     .Q(capture));
endmodule
