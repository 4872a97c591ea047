* Port list of a test case, with no devices
.subckt ufncl_th23r_1 A B C CLR VGND VNB VPB VPWR Y
.ends ufncl_th23r_1
