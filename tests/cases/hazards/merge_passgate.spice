* merge_passgate: XOR with a transmission gate, which is no static CMOS stage
.subckt merge_passgate A B Z VGND VNB VPB VPWR
XMNI ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNT Z ab B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT Z A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNX Z B ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX Z B A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
