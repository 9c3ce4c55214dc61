// ----------------------------------------------------------------------------
// case_hold.v : bus held by the case latch
// ----------------------------------------------------------------------------
// needs: case_inv case_buf case_and2 case_latch

module case_hold (
  input  wire       open,
  input  wire       valid,
  input  wire [3:0] bus,
  output reg  [3:0] held,
  output wire       held_valid
);

  always_latch
    if (open)
      held = bus;

  assign held_valid = valid & open;

endmodule
