* kit netlist cut short inside the name on the .subckt line of the inverter

.subckt sky130_fd_sc_hd__lpflow_clkinvkap