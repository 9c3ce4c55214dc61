* resistor in a cell

.subckt bad A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A sky130_fd_pr__res_generic_po w=330000u l=1e+06u
.ends
