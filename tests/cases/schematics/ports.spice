* ports: supplies out of the library's order
.subckt ports A Y VPWR VPB VNB VGND
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
