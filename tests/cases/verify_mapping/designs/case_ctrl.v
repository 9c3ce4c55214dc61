// ----------------------------------------------------------------------------
// case_ctrl.v : isolated bus and handshake on the case gates
// ----------------------------------------------------------------------------
// needs: case_inv case_buf case_and2 case_or2

module case_ctrl (
  input  wire       sleep,
  input  wire [3:0] bus,
  input  wire       request,
  input  wire       grant,
  input  wire       fault,
  output wire [3:0] bus_low,
  output wire [3:0] bus_high,
  output wire       busy,
  output wire       busy_n,
  output wire       alert,
  output wire       sleep_out
);

  // bus clamped while asleep
  assign bus_low  = bus & ~{4{sleep}};
  assign bus_high = bus | {4{sleep}};

  // handshake
  assign busy   = request & grant;
  assign busy_n = ~busy;
  assign alert  = fault | busy;

  // The term absorbs to sleep, so ABC drives the port straight from an
  // input and has to place a buffer. A plain assign would only alias the nets.
  assign sleep_out = sleep & (sleep | fault);

endmodule
