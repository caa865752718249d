* stacks_ab: pull-down through a wide single device or a narrow stack of two
.subckt stacks_ab A B C Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMNB Y B middle VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC middle C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA upper A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB lower B upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC Y C lower VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
