// Three lpflow_inputiso0n_1 through SLEEP_B, A held high.
// launch slew: 200 ps
// end load: 20 fF
module inputiso0n_sleep_b_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputiso0n_1 u1 (.A(1'b1), .SLEEP_B(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u2 (.A(1'b1), .SLEEP_B(n1),     .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u3 (.A(1'b1), .SLEEP_B(n2),     .X(capture));
endmodule
