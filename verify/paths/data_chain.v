// Data launch through the data arcs of four cells, side inputs at their passing values.
// launch slew: 50 ps
// end load: 10 fF
module data_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2, n3;

  sky130_fd_sc_hd__lpflow_inputiso1p_1  u1 (.A(launch), .SLEEP(1'b0),   .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1  u2 (.A(n1),     .SLEEP_B(1'b1), .X(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4   u3 (.A(n2),     .SLEEP(1'b0),   .X(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u4 (.A(n3),     .Y(capture));
endmodule
