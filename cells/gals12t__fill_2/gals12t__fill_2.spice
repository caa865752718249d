* gals12t__fill_2: filler, 2 sites
.subckt gals12t__fill_2 VGND VNB VPB VPWR
.ends
