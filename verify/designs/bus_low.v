// ----------------------------------------------------------------------------
// bus_low.v : bus clamped low while asleep, AND form
// ----------------------------------------------------------------------------
// needs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_inputiso0n_1

module bus_low (
  input  wire       sleep,
  input  wire       fault,
  input  wire [3:0] bus,
  output wire [3:0] clamped,
  output wire       sleep_out
);

  assign clamped = bus & ~{4{sleep}};

  // The term absorbs to sleep, so ABC drives the port straight from an
  // input and has to place a buffer. A plain assign would only alias the nets.
  assign sleep_out = sleep & (sleep | fault);

endmodule
