* inverter whose PININFO gives A as an output and Y as an input

.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:O Y:I VGND:I VNB:I VPB:I VPWR:I
MN0 Y A VGND VNB nfet_01v8 m=2 w=0.42
+ l=0.15 mult=1 sa=0.265
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.5 l=0.15
+ mult=2
.ENDS inv
