// Three stages, the least a path may have.
// launch slew: 50 ps
// end load: 10 fF
module three_stages (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n1),     .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u3 (.A(n2),     .Y(capture));
endmodule
