// ----------------------------------------------------------------------------
// bus_hold.v : bus held by isolation latches while asleep
// ----------------------------------------------------------------------------
// needs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_inputiso0n_1 sky130_fd_sc_hd__lpflow_inputisolatch_1

module bus_hold (
  input  wire       sleep_b,
  input  wire       valid,
  input  wire [3:0] bus,
  output reg  [3:0] held,
  output wire       held_valid
);

  // transparent while awake, last value kept while asleep
  always_latch
    if (sleep_b)
      held = bus;

  assign held_valid = valid & sleep_b;

endmodule
