* pass devices that leave a threshold drop

.subckt weak A B VGND VNB VPB VPWR Y
X0 K A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 K B HI VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 HI A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 M B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 M A LO VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 LO B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* inverter behind a pass gate

.subckt float A G VGND VNB VPB VPWR Y
X0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 N G S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* pull-up and pull-down on their own gates

.subckt fight A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* pull-down through one device or a two-stack

.subckt ladder A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y B N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 N B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* ring of three inverters

.subckt ring VGND VNB VPB VPWR Y
X0 N1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 N1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
