// A cell that the kit does not hold.
// launch slew: 50 ps
// end load: 10 fF
module no_kit_cell (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_nocell_1      u2 (.A(n1),     .Y(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u3 (.A(n2),     .X(capture));
endmodule
