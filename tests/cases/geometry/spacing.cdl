* CDL spacings: one cell as the kit writes it, and three that break it

.SUBCKT even A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
MP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS even

.SUBCKT nogap A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS nogap

.SUBCKT garbled A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.2x5 sb=0.265 sd=0.28
.ENDS garbled

.SUBCKT uneven A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.3 sb=0.3 sd=0.28
.ENDS uneven

.SUBCKT lopsided A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.3 sd=0.28
.ENDS lopsided
