* NOR2, static CMOS
.SUBCKT ufncl_nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* pull-down
MN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* pull-up
MP1 sp1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP2 Y B sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_nor2_1
