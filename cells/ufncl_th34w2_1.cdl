* TH34w2 threshold gate with hysteresis, static form; A has weight 2
.SUBCKT ufncl_th34w2_1 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
* set network: A below B, C or D in parallel, beside D, C and B in series
MN1 zn C sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN2 zn B sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN3 zn D sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN4 sn1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN5 zn D sn2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN6 sn2 C sn3 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN7 sn3 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* hold1 network
MN8 zn B hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN9 zn D hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN10 zn A hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN11 zn C hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN12 hn1 Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* reset network
MP1 zn C sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP2 sp1 B sp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP3 sp2 A sp3 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP4 sp3 D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* hold0 network: A beside D, B and C in series, then B, C or D in parallel, then Y
MP5 zn D hp3 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP6 hp3 B hp4 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP7 hp4 C hp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP8 zn A hp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP9 hp2 D hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP10 hp2 C hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP11 hp2 B hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP12 hp1 Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* output inverter
MN13 Y zn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP13 Y zn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_th34w2_1
