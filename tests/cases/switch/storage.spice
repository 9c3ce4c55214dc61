* cross-coupled inverter pair behind an output inverter

.subckt pair VGND VNB VPB VPWR Y
X0 N1 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* chain of two transmission-gate XOR stages, Y = A ^ B ^ C; each pass network
* joins the inverter pair that feeds it into one stage, which gates itself

.subckt xorchain A B C VGND VNB VPB VPWR Y
X0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 B2 BB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 B2 BB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 B2 AB Y1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 B2 A Y1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 BB A Y1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 BB AB Y1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 CB C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X11 CB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 Y1B Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X13 Y1B Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X14 Y1C Y1B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X15 Y1C Y1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X16 Y1C CB Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 Y1C C Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X18 Y1B C Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X19 Y1B CB Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* latch whose enable is the AND of two inputs

.subckt twoenable D G1 G2 VGND VNB VPB VPWR Q
X0 GN G1 M VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 M G2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 GN G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 GN G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 G GN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 G GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 DB G S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 DB GN S VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X11 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 FB SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X13 FB SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X14 FB GN S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X15 FB G S VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X16 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
