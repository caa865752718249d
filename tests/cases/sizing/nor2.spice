* nor2: NOR2 sized to match the unit inverter on both edges
.subckt nor2 A B Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMPB Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends
