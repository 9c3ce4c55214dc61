* device without a bulk

.subckt bad A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
