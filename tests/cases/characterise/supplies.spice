* merge with its supplies out of order
.subckt gals12t__merge_1 A B Z VPWR VPB VNB VGND
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gals12t__merge_1
