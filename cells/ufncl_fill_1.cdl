* Fill, no device
.SUBCKT ufncl_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS ufncl_fill_1
