// Three lpflow_inputiso0n_1 through A, SLEEP_B held high.
// launch slew: 80 ps
// end load: 2 fF
module inputiso0n_a_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputiso0n_1 u1 (.A(launch), .SLEEP_B(1'b1), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u2 (.A(n1),     .SLEEP_B(1'b1), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u3 (.A(n2),     .SLEEP_B(1'b1), .X(capture));
endmodule
