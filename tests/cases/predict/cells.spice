* NAND2 whose upper nfet has two fingers, wider in all than the lower one

.subckt nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X2 Y A N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2
X3 N B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* NAND2 whose upper nfet has two fingers, narrower in all than the lower one

.subckt nand2_narrow A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X2 Y A N VNB sky130_fd_pr__nfet_01v8 w=300000u l=150000u m=2
X3 N B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* NOR2 with a two-stack of pfets

.subckt nor2 A B VGND VNB VPB VPWR Y
X0 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B N VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
.ends

* off pfet and off nfet on either side of a pass nfet

.subckt bridge A B C VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B M VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 M C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* two inverters joined by a pass nfet of two fingers

.subckt pass A B G VGND VNB VPB VPWR P Q
X0 P A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 P A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Q B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Q B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 P G Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2
.ends

* pull-up and pull-down on their own gates

.subckt fight A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* inverter behind a pass gate

.subckt float A G VGND VNB VPB VPWR Y
X0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 N G S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
