// lpflow_inputisolatch_1 alone: setup and hold of D at the closing edge of SLEEP_B.
// constraint: setup_falling hold_falling
// clock: sleep_b
module inputisolatch_setup (data, sleep_b, capture);
  input  data, sleep_b;
  output capture;

  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(data), .SLEEP_B(sleep_b), .Q(capture));
endmodule
