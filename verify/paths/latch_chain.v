// Enable launch of the latch, D prepared, into a data arc and the inverter.
// launch slew: 100 ps
// end load: 10 fF
// prepared: data
module latch_chain (launch, data, capture);
  input  launch, data;
  output capture;
  wire   n1, n2;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(data), .SLEEP_B(launch), .Q(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    u2 (.A(n1),   .SLEEP(1'b0),     .X(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   u3 (.A(n2),   .Y(capture));
endmodule
