* AND with its clamp on SLEEP = 0

.subckt swapped A SLEEP VGND VNB VPB VPWR X
X0 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 N SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 N A M VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 M SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* OR with its clamp on SLEEP_B = 1

.subckt swapped_b A SLEEP_B VGND VNB VPB VPWR X
X0 N A M VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 M SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 N A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 N SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
