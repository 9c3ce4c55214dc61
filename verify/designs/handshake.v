// ----------------------------------------------------------------------------
// handshake.v : request and grant logic with AND, OR and inverter
// ----------------------------------------------------------------------------
// needs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_inputiso0n_1 sky130_fd_sc_hd__lpflow_inputiso1p_1

module handshake (
  input  wire request,
  input  wire grant,
  input  wire fault,
  output wire busy,
  output wire busy_n,
  output wire alert
);

  assign busy   = request & grant;
  assign busy_n = ~busy;
  assign alert  = fault | busy;

endmodule
