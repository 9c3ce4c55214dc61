* device without a width

.SUBCKT bad A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP0 Y A VPWR VPB pfet_01v8_hvt m=1
+ l=0.15 mult=1
.ENDS bad
