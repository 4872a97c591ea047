* Port list of a test case, with no devices
.subckt ufncl_aoi22_1 A B C D VGND VNB VPB VPWR Y
.ends ufncl_aoi22_1
