// Three lpflow_clkinvkapwr_2 in a row.
// launch slew: 600 ps
// end load: 15 fF
module clkinvkapwr_a_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(launch), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n1),     .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u3 (.A(n2),     .Y(capture));
endmodule
