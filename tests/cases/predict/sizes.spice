* fingers, parallel devices and repeated sizes

.subckt sizes A B VGND VNB VPB VPWR Y
X0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=500000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=300000u l=150000u m=3
X2 Y A N VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 N B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 N B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* inverter of the sizes above and one of its own

.subckt inverter A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2
.ends
