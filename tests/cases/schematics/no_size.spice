* no_size: a device without its length
.subckt no_size A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65
.ends
