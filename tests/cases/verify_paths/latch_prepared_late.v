// The prepared port feeds the second stage, launched on its enable.
// launch slew: 60 ps
// end load: 5 fF
// held: enable 1
// prepared: data
module latch_prepared_late (launch, data, enable, capture);
  input  launch, data, enable;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(launch), .SLEEP_B(enable), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(data),   .SLEEP_B(n1),     .Q(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u3 (.D(n2),     .SLEEP_B(enable), .Q(capture));
endmodule
