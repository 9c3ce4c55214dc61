// Three lpflow_clkbufkapwr_8 in a row.
// launch slew: 20 ps
// end load: 100 fF
module clkbufkapwr_a_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u2 (.A(n1),     .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u3 (.A(n2),     .X(capture));
endmodule
