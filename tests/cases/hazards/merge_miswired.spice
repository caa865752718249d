* merge_miswired: Merge whose AOI21 reads A in place of B on both sides
.subckt merge_miswired A B Z VGND VNB VPB VPWR
XMNA1 nor_out A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 nor_out B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 nor_out A nor_stack VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
XMPB1 nor_stack B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
XMNN Z nor_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 Z A pulldown VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 pulldown A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPN Z nor_out pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
XMPB2 pullup A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
XMPA2 pullup A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
.ends
