=======================
gals12t cell template
=======================

Every gals12t cell is drawn on one 12-track template for the sky130A process.
The template fixes the site, the rails, the routing grid, the bands of wells,
implants and devices, the contacted gate pitch and the place of the gate pads,
so that any two cells abut in either flip and the router reaches every pin.
The numbers below are the ones in ``gals12t/template.py``, which the layout
generators use. They were confirmed by signoff's drc and abutment checks on
the first cells (section 7).

1. Site, rails and tracks
=========================

The site and the routing grid are given in the table below. All values are
in micrometres and every shape lies on the 0.005 um grid.

===================  ============================================================
Item                 Value
===================  ============================================================
SITE                 gals12t, CLASS CORE, SYMMETRY Y, SIZE 0.46 BY 4.08
Cell height          4.08, twelve met1 tracks of 0.34
Cell width           a whole number of 0.46 sites
met1 rails           VGND centred on y = 0, VPWR on y = 4.08, 0.48 wide, full cell width
li1 rails            0.34 wide on the same lines, mcons at x = 0.23 + 0.46k, in cells of two sites or more
met1 tracks          y = 0.17 + 0.34k; k = 1 to 10 are free, k = 0 and 11 lie under the rails
li1 pin tracks       x = 0.23 + 0.46k
Pin shapes           li1, 0.17 wide, centred on a pin track, spanning at least two free met1 tracks
===================  ============================================================

Rows alternate R0 and MX and share their rails. One-site cells carry the met1
rails only, because two mcons side by side need 0.53 of width. Cells route on
li1 and use met1 only where li1 cannot pass, with every met1 landing made of
two mcons. Two-mcon landings are never placed on neighbouring tracks, and no
cell met1 lies over a pin shape, so that the router can drop a via on it.

2. Bands
========

The horizontal bands of an unflipped cell are given below, measured from its
VGND edge. Implants and wells run over the full cell width, so that they merge
with the neighbour's.

=====================  =======  =======  ====================================================
Band                   y from   y to     Notes
=====================  =======  =======  ====================================================
nsdm                   -0.19    1.45     continuous across the VGND edge, the tap included
NMOS diffusion         0.40     1.05     widest finger 0.65 where the lower track is used
Lower li1 track        1.26     1.43     one horizontal li1 route under the gate pads
Gate pads (poly)       1.62     2.31     two licons stacked along the gate, li1 1.63 to 2.30
npc                    1.61     2.32     in cells with gate pads, full width
nwell                  1.95     4.27     full width plus 0.19 on each side
hvtp                   1.95     4.08     over every PMOS (pfet_01v8_hvt)
psdm                   2.34     4.27     continuous across the VPWR edge, the tap included
Upper li1 track        2.50     2.67     one horizontal li1 route over the gate pads
PMOS diffusion         2.89     3.72     widest finger 0.83 where the upper track is used
=====================  =======  =======  ====================================================

A cell that does not use a track may widen its fingers into it (the inverter's
PMOS is 1.00 wide, from 2.72). In the cells drawn so far, N+ diffusion lies
0.90 from the nwell edge and P+ diffusion is enclosed by at least 0.77 of
nwell, beyond the project's 0.40 and 0.25. The psdm edge at 2.34 keeps 0.12 from the upper pad licon,
over the kit's 0.11 (licon.9), and encloses the PMOS diffusion by at least
0.125.

3. Devices and gate pads
========================

NMOS are ``sky130_fd_pr__nfet_01v8`` and PMOS are ``sky130_fd_pr__pfet_01v8_hvt``,
both at L = 0.15. A contacted source or drain holds two licons stacked across
the finger, so a contacted finger is at least 0.65 wide. A contacted end runs
0.32 past the gate (0.07 licon to gate, 0.17 licon, 0.08 enclosure).

Every gate takes one pad of two licons stacked along the gate, with 0.29 by
0.69 of poly, in the gate pad band. The contacted gate pitch is 0.54: a 0.29
pad and the project's 0.25 poly spacing. At one site (0.46) the pad leaves
0.24 to the neighbouring gate, under the project's poly spacing, so no gate
pitch is taken below 0.54 (test ``test_pads_at_one_site_break_the_poly_spacing``).
A pad may sit beside its gate, joined by poly, to keep a vertical li1 route
free. Two gates of the same net may share one pad on a poly bridge.

Where a strip of diffusion must break (an odd node count in the PMOS network,
as in the Merge element), the two ends are 0.27 apart and the gate pitch
across the break is 1.06. A vertical li1 route between two gate pads needs a
gate pitch of 0.86.

4. Taps and cell widths
=======================

Row cells hold no taps. ``gals12t__tap_2`` is two sites wide. Its P+ tap
(0.65 by 0.65, from y = 0.40) has a psdm island from y = 0.275 to 1.45 under
the nsdm strip, which stays continuous from -0.19 to 0.275. Its N+ tap
(0.65 by 0.65, up to y = 3.72) has an nsdm island from 2.34 to 3.845 under
the psdm strip, which stays continuous from 3.845 to 4.27. Both taps lie at
least 0.315 from the rail edges, so the implant of a flipped neighbour row
(0.19 past its edge) never reaches them. Each tap is tied to its rail through
two licons, li1 and the rail's two mcons.

OpenROAD's tapcell places the tap at both ends of every row and in a
checkerboard with a distance of 14 um, as the kit's hd platform does, which
puts two taps of one row 28 um apart. Every diffusion is then within 14 um of
a tap in its own row, inside the kit's 15 um (LU.2, LU.3). The tap also
serves as end cap and is the configuration's ``library.tap``.

Between two taps of a row 27.1 um is free, so a row cell is at most 56 sites
(25.76 um) wide. A cell that cannot meet 56 sites gets a tap column of its
own, designed before the cell is drawn.

5. Width budget
===============

The budget below gives every cell of the first release its width in sites.
Drawn cells give their drawn width. For the others, the gate columns are
estimated from the transistor count (one NMOS and one PMOS per column), at
about 1.8 sites per column, which is what ``gals12t__merge_1`` needs with one
diffusion break and one vertical li1 route. The sizing study will replace
the estimates by widths from the sized schematics.

=====================  ===========  =======  ======  ==========================================
Cell                   Transistors  Columns  Sites   Basis
=====================  ===========  =======  ======  ==========================================
gals12t__inv_1         2            1        3       drawn
gals12t__merge_1       10           5        9       drawn: NOR2 and AOI21
gals12t__tap_2         0            0        2       drawn
gals12t__fill_1        0            0        1       drawn
gals12t__fill_2        0            0        2       drawn
gals12t__fill_4        0            0        4       drawn
gals12t__fill_8        0            0        8       drawn
gals12t__buf_2         6            3        6       estimate: unit inverter and a two-finger inverter
gals12t__tie_1         2            2        4       estimate: one PMOS and one NMOS, each with its own pad
gals12t__branch_1      8            4        8       estimate: two buffers of two inverters
gals12t__rendezvous_1  14           7        13      estimate: majority gate with clear and output inverter
gals12t__tff_1         36           18       32      estimate: two complex gates of Eq. 1, inverters, clear
gals12t__dffdet_1      32           16       29      estimate: two latches and an output multiplexer
gals12t__dff2_1        48           24       43      estimate: two master-slave flip-flops, one clock buffer
gals12t__transfer_1    100          52       94      estimate: XOR, two T flip-flops, delay line, buffers
=====================  ===========  =======  ======  ==========================================

``gals12t__transfer_1`` is over 56 sites on this estimate, so it needs a tap
column inside the cell. The column will be designed with the sizing study,
before the cell is drawn. Its delay line of long-channel inverters is counted
as four columns of 1.0 um gates.

6. LEF
======

``lef/gals12t.lef`` is written from the layouts by ``python -m gals12t.build``.
It holds the SITE and every cell, with CLASS CORE for row cells, CORE WELLTAP
for the tap and CORE SPACER for fills. Signal pins are the li1 pin shapes.
VPWR and VGND are their met1 rails (and li1 rails where drawn). VPB and VNB are
pins with USE POWER and USE GROUND and no shapes. Every other li1 and met1
shape is an obstruction.

7. Confirmation by DRC
======================

The template was checked by ``signoff run signoff/gals12t.toml`` on the cells
drawn so far (tap_2, fill_1, fill_2, fill_4, fill_8, inv_1 and merge_1).
Its drc check passed on each cell between taps, in KLayout's kit deck and in
Magic's full rules. Its abutment check passed on 105 side-by-side junctions in
14 rows that share rails in both flips, with the tap and fills among them.
No band above was changed by those runs.
