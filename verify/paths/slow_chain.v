// Slow launch ramp through the clock cells into the enable pins.
// launch slew: 400 ps
// end load: 20 fF
module slow_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u1 (.A(launch),               .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n1),                   .Y(n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1  u3 (.A(1'b1), .SLEEP_B(n2),   .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1  u4 (.A(1'b0), .SLEEP(n3),     .X(capture));
endmodule
