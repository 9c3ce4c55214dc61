// ----------------------------------------------------------------------------
// bus_high.v : bus clamped high while asleep, OR form
// ----------------------------------------------------------------------------
// needs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_inputiso1p_1

module bus_high (
  input  wire       sleep,
  input  wire       fault,
  input  wire [3:0] bus,
  output wire [3:0] clamped,
  output wire       sleep_out
);

  assign clamped = bus | {4{sleep}};

  // absorbed to sleep, so ABC places a buffer
  assign sleep_out = sleep | (sleep & fault);

endmodule
