* inverter drawn finger by finger

.subckt inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.5e6u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
.ends
