// Three lpflow_isobufsrc_4 through SLEEP, A held high.
// launch slew: 300 ps
// end load: 0.5 max_capacitance
module isobufsrc_sleep_chain (launch, capture);
  input  launch;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_isobufsrc_4 u1 (.A(1'b1), .SLEEP(launch), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u2 (.A(1'b1), .SLEEP(n1),     .X(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u3 (.A(1'b1), .SLEEP(n2),     .X(capture));
endmodule
