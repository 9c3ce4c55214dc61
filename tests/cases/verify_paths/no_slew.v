// No launch slew line.
// end load: 10 fF
module no_slew (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n1),     .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u3 (.A(n2),     .Y(capture));
endmodule
