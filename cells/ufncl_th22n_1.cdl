* TH22n threshold gate with hysteresis and reset to NULL, static form
.SUBCKT ufncl_th22n_1 A B RST VGND VNB VPB VPWR Y
*.PININFO A:I B:I RST:I VGND:I VNB:I VPB:I VPWR:I Y:O
* set network
MN1 zn A sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN2 sn1 B fn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* hold1 network
MN3 zn fb hn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN4 hn1 A fn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MN5 hn1 B fn1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* footer
MN7 fn1 rstb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
* reset network
MP1 zn A sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP2 sp1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* hold0 network
MP3 zn fb hp1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP4 hp1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
MP5 hp1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* reset pull-up
MP7 zn rstb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* RST inverter
MN8 rstb RST VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP8 rstb RST VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* output inverter
MN6 Y zn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP6 Y zn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* feedback inverter
MN9 fb zn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
MP9 fb zn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
.ENDS ufncl_th22n_1
