* merge with its .ends line cut off
.subckt gals12t__merge_1 A B Z VGND VNB VPB VPWR
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
