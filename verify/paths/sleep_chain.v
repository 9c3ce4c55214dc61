// Sleep launch through the three enable arcs, into the clock buffer at a heavy load.
// launch slew: 100 ps
// end load: 0.9 max_capacitance
module sleep_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_inputiso1p_1  u1 (.A(1'b0), .SLEEP(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4   u2 (.A(1'b1), .SLEEP(n1),     .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1  u3 (.A(1'b1), .SLEEP_B(n2),   .X(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u4 (.A(n3),                   .X(capture));
endmodule
