* gals12t__fill_4: filler, 4 sites
.subckt gals12t__fill_4 VGND VNB VPB VPWR
.ends
