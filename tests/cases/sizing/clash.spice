* clash: an inner net that differs from a port only in case
.subckt clash CLR Y VGND VNB VPB VPWR
XMN1 clr CLR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 clr CLR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 Y clr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
