// Three lpflow_inputiso1p_1 through SLEEP, A held low.
// launch slew: 120 ps
// end load: 10 fF
module inputiso1p_sleep_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputiso1p_1 u1 (.A(1'b0), .SLEEP(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u2 (.A(1'b0), .SLEEP(n1),     .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u3 (.A(1'b0), .SLEEP(n2),     .X(capture));
endmodule
