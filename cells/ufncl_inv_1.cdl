* Inverter, static CMOS
.SUBCKT ufncl_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_inv_1
