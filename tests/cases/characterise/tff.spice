* tff: port list and devices of a T flip-flop, for the model tests
.subckt gals12t__tff_1 T CLR Q VGND VNB VPB VPWR
X0 Q T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Q T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends gals12t__tff_1
