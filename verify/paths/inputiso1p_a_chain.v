// Three lpflow_inputiso1p_1 through A, SLEEP held low.
// launch slew: 50 ps
// end load: 5 fF
module inputiso1p_a_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputiso1p_1 u1 (.A(launch), .SLEEP(1'b0), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u2 (.A(n1),     .SLEEP(1'b0), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u3 (.A(n2),     .SLEEP(1'b0), .X(capture));
endmodule
