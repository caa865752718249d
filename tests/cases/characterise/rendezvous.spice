* rendezvous: port list and devices of a state cell, for the model tests
.subckt gals12t__rendezvous_1 A B CLR Z VGND VNB VPB VPWR
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends gals12t__rendezvous_1
