* garbled: a device line with a missing terminal
.subckt garbled A Y VGND VNB VPB VPWR
XMN Y A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
