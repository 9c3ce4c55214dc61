* strip cases in kit SPICE form

* four odd nets (P, Q, R, S around M): two strips
.subckt star A B C D M P Q R S VGND VNB
X0 P A M VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 M B Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 R C M VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 M D S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* two apart groups and one finger on another bulk
.subckt apart A B VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 K A L VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* one device line with m=2
.subckt paired A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2
.ends
