* inverter whose PININFO leaves out VNB and gives its supply VPWR as an output

.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VPB:I VPWR:O
MN0 Y A VGND VNB nfet_01v8 m=2 w=0.42
+ l=0.15 mult=1 sa=0.265
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.5 l=0.15
+ mult=2
.ENDS inv
