* kit cell whose PININFO gives A as an output and Y as an input

.SUBCKT sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
*.PININFO A:O KAPWR:I VGND:I VNB:I VPB:I VPWR:I Y:I
MM1000 Y A KAPWR VPB pfet_01v8_hvt m=3 w=1.0 l=0.15 mult=1
MM1001 Y A VGND VNB nfet_01v8 m=2 w=0.42 l=0.15 mult=1
.ENDS
