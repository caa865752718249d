* gals12t__tff_1: T flip-flop, Q toggles on each rising edge of T, cleared by CLR
* ============================================================================
* gals12t__tff_1.spice: T flip-flop schematic
* ============================================================================

* y2 is the state and Q an inverter on m2 outside the loop. CLR sets y1 and clears y2.
.subckt gals12t__tff_1 T CLR Q VGND VNB VPB VPWR

* T and CLR inverters
XMNTB tb T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPTB tb T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNTP tp tb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPTP tp tb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNCB clrb CLR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCB clrb CLR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* n1 = !(CLR | y2 (tb | y1) | tp y1); each chain is ordered for the layout's strips
XMNN1C n1 CLR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNN1Y2 n1 y2 n1_a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNN1TB n1_a tb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNN1Y1A n1_a y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNN1Y1B n1 y1 n1_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNN1TP n1_b tp VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPN1TP n1 tp n1_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPN1Y1B n1 y1 n1_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPN1C n1_p1 CLR n1_p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPN1Y2 n1_p2 y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPN1TB n1_p2 tb n1_p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPN1Y1A n1_p3 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* y1 and its complement
XMNY1 y1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPY1 y1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNY1B y1b y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPY1B y1b y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* m2 = !(clrb (y2 (tb | y1b) | tp y1b))
XMNM2Y2 m2 y2 m2_a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM2TB m2_a tb m2_c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM2Y1BA m2_a y1b m2_c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM2TP m2 tp m2_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM2Y1BB m2_b y1b m2_c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM2C m2_c clrb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPM2C m2 clrb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPM2Y2 m2_p1 y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPM2TB m2_p2 tb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPM2Y1BA m2_p1 y1b m2_p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPM2TP m2 tp m2_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPM2Y1BB m2 y1b m2_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* state inverter
XMNY2 y2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPY2 y2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* output inverter
XMNQ Q m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15
XMPQ1 Q m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.695 l=0.15
XMPQ2 Q m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.695 l=0.15
.ends
