* resistor: an ideal element, which no generator draws
.subckt resistor A Y VGND VNB VPB VPWR
R1 A Y 1k
.ends
