* TH24comp threshold gate with hysteresis, static form: sets on AC + BC + AD + BD
.SUBCKT ufncl_th24comp_1 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
* set network: A or B in parallel, in series with C or D in parallel
MN1 sn1 A zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN2 sn1 B zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN3 sn1 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN4 sn1 D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* hold1 network
MN5 hn1 A zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN6 hn1 B zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN7 hn1 C zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN8 hn1 D zn VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN9 hn1 Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* reset network
MP1 zn A sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP2 sp1 B sp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP3 sp2 C sp3 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP4 sp3 D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* hold0 network: Y, then A and B in series beside C and D in series
MP5 zn Y hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP6 hp1 A hp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP7 hp2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP8 hp1 C hp3 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP9 hp3 D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* output inverter
MN10 Y zn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP10 Y zn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_th24comp_1
