* gals12t__fill_1: filler, 1 site
.subckt gals12t__fill_1 VGND VNB VPB VPWR
.ends
