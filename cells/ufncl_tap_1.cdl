* Well and substrate tap, no device
.SUBCKT ufncl_tap_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS ufncl_tap_1
