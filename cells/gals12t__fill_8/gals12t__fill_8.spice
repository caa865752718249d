* gals12t__fill_8: filler, 8 sites
.subckt gals12t__fill_8 VGND VNB VPB VPWR
.ends
