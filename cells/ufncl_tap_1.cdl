* Well and substrate tap, no device
.SUBCKT ufncl_tap_1 VGND VNB VPB VPWR
.ENDS
