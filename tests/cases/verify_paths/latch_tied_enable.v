// Latch enables tied in the netlist instead of held through a port.
// launch slew: 60 ps
// end load: 5 fF
module latch_tied_enable (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(launch), .SLEEP_B(1'b1), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(n1),     .SLEEP_B(1'b1), .Q(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u3 (.D(n2),     .SLEEP_B(1'b1), .Q(capture));
endmodule
