* Port list of a test case, with no devices
.subckt ufncl_and2_1 A B VGND VNB VPB VPWR Y
.ends ufncl_and2_1
