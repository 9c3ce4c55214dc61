// An instance off the chain.
// launch slew: 50 ps
// end load: 10 fF
module off_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n1),     .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u3 (.A(n2),     .Y(capture));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u4 (.A(1'b0),   .Y(n3));
endmodule
