* TH23 threshold gate with hysteresis, static form
.SUBCKT ufncl_th23_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
* set network
MN1 sn1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN2 zn A sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN3 zn A sn2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN4 sn2 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN5 sn3 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN6 zn B sn3 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* hold1 network
MN7 zn Y hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN8 hn1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN9 hn1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN10 hn1 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* reset network
MP1 zn A sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP2 sp1 B sp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP3 sp2 C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* hold0 network
MP4 zn Y hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP5 hp2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP6 hp1 A hp2 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP7 hp1 A hp3 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP8 hp3 C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP9 hp4 C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP10 hp1 B hp4 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* output inverter
MN11 Y zn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP11 Y zn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_th23_1
