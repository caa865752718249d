=======================
gals12t cell template
=======================

Every gals12t cell is drawn on one 12-track template for the sky130A process.
The template fixes the site, the rails, the routing grid, the bands of wells,
implants and devices, the contacted gate pitch and the place of the gate pads,
so that any two cells abut in either flip and the router reaches every pin.
The numbers below are the ones in ``gals12t/template.py``, which the layout
generators use. They were confirmed by signoff's drc and abutment checks on
the drawn cells (section 7).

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
PMOS is 1.00 wide, from 2.72). The psdm edge at 2.34 keeps 0.12 from the
upper pad licon, over the kit's 0.11 (licon.9 in the Periphery Rules of the
SkyWater SKY130 Process Design Rules), and encloses the PMOS diffusion by at
least 0.125.

The well distances are measured on every drawn cell, each cell alone, by
the yield check (``make yield``), which writes the least value of every
project rule to ``doc/yield.rst``. The least values of the two well rules
over the library are given below.

=====================  ================================  =======  =====  =================================================
Rule                   Distance                          Project  Least  Cells
=====================  ================================  =======  =====  =================================================
ndiff.nwell.spacing    N+ diffusion to nwell             0.40     0.645  gals12t__tff_1
nwell.pdiff.enclosure  nwell enclosure of P+ diffusion   0.25     0.325  gals12t__buf_2, gals12t__branch_1, gals12t__tff_1
=====================  ================================  =======  =====  =================================================

The least enclosure of P+ diffusion lies at the cell's side, where the
diffusion is 0.135 from the edge and the nwell reaches 0.19 past it. In a
row that nwell merges with the neighbour's.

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
a tap in its own row, inside the kit's 15 um (LU.2 and LU.3 in the latch-up
rules of the full DRC style of the kit's Magic rules, *SkyWater SKY130: Open
Source rules and DRC*). The tap also serves as end cap and is the
configuration's ``library.tap``.

Between two taps of a row 27.1 um is free, so a row cell is at most 56 sites
(25.76 um) wide. A cell that cannot meet 56 sites gets a tap column of its
own, designed before the cell is drawn.

5. Width budget
===============

Every cell of the first release is budgeted in sites before it is drawn.
Drawn cells keep their drawn width. The others are estimated from their
sized schematics (``cells/NAME/NAME.spice``) by ``python -m gals12t.budget``,
which reads the schematics and the drawn cells' generators and writes
nothing. The command must be run again whenever a schematic changes, and it
exits non-zero when a row cell without taps of its own is over 56 sites.

5.1 Column model
----------------

Devices stand in gate columns at the 0.54 contacted pitch. A device wider
than the widest finger is split into several fingers. A stage is a group of
devices joined through diffusion nets other than the supplies. Within a
stage, an NMOS and a PMOS finger on the same gate net share one column and
one gate pad, so each gate net takes the larger of its NMOS and PMOS finger
counts. Fingers on different gate nets (the two clocks of a transmission
gate, for example) never share a column, because the pad band holds one pad.
Between the lower and upper li1 tracks there is 1.07 of li1 height, which
leaves 0.67 inside the 0.20 spacing to each track. That is exactly one pad's
li1, while two pads need 0.67 + 0.20 + 0.67 = 1.54.

Each network needs as many diffusion strips as its fingers need Euler
trails, and the network with more strips sets the number of breaks. Every
net on both NMOS and PMOS diffusion needs a vertical li1 route. The first is
free (inv_1's Y at the end of its strip, merge_1's nor_out on met1), and
every other one widens one gate pitch to 0.86 (merge_1's Z). The width is
twice the end share, plus the column widths, plus 0.52 per break and 0.32
per route, rounded up to whole sites. The constants are given below.

==============================  ===========  ====================================================================================
Constant                        Value (um)   Source
==============================  ===========  ====================================================================================
Column (gate pitch)             0.54         0.29 pad and 0.25 poly spacing (section 3)
Column of a long gate           L + 0.31     0.07 licon to gate on each side and a 0.17 licon (0.81 at L = 0.5)
Cell edge to first gate centre  0.53         0.135 (half the 0.27 diffusion spacing), 0.32 contacted end, 0.075 half gate (inv_1)
End share                       0.26         0.53 less half a column (0.30 when the cell holds a 0.5 gate)
Pitch across a break            1.06         0.15 gate, two 0.32 contacted ends and 0.27 diffusion spacing (merge_1)
Pitch with an li1 route         0.86         0.23 route, 0.20 spacing on each side and a 0.23 pad li1 (merge_1)
Widest finger                   0.925/1.255  the bands of section 2, NMOS / PMOS
==============================  ===========  ====================================================================================

On the drawn cells the model gives exactly the diffusion span plus 0.27.
gals12t__inv_1 is 2 x 0.53 = 1.06 (3 sites) and gals12t__merge_1 is
2 x 0.53 + 0.86 + 0.54 + 1.06 + 0.54 = 4.06 (9 sites), as drawn
(``tests/test_budget.py``). The estimate assumes that both networks follow
one gate order and that a strip may change width at a shared contact. It
charges every route after the first, although one route can pass through a
break at no cost, and it does not charge a finger that covers its li1 track
(over 0.65 NMOS or 0.83 PMOS).

The widest fingers are set by the implant bands of section 2. A finger
keeps the kit's 0.125 implant enclosure (nsd.5a and psd.5a in the Periphery
Rules), so nsdm at 1.45 allows an NMOS finger of 0.925 above 0.40, and psdm
at 2.34 a PMOS finger of 1.255 below 3.72. An NMOS finger of 0.94 would need
nsdm up to 1.465. A PMOS finger of 1.27 would need psdm down to 2.325, which
is 0.105 from the upper pad licon, under the kit's 0.11 (licon.9). The
widest fingers are therefore 0.925 and 1.255 (``template.WIDEST_FINGER``),
which the sizing study and this budget both use. A finger that covers its
li1 track (over 0.65 NMOS or 0.83 PMOS) is drawn only where the cell does not
use that track.

5.2 Budget
----------

The table below was printed by ``python -m gals12t.budget`` on the sized
schematics. Columns and width are the estimate. Sites are the drawn width
of a drawn cell and the budget of the others. ``gals12t__branch_1`` is drawn
one site under its estimate, because its two input gates stand on either side
of the diffusion break and share one pad on a poly bridge, which saves one
li1 route.
The width of ``gals12t__transfer_1`` is that of its floorplan in section 5.3.

=====================  ===========  =======  ==========  =====  =============================
Cell                   Transistors  Columns  Width (um)  Sites  Basis
=====================  ===========  =======  ==========  =====  =============================
gals12t__inv_1         2            1        1.06        3      drawn, estimate 3
gals12t__merge_1       10           5        4.06        9      drawn, estimate 9
gals12t__tap_2         0            0                    2      drawn
gals12t__fill_1        0            0                    1      drawn
gals12t__fill_2        0            0                    2      drawn
gals12t__fill_4        0            0                    4      drawn
gals12t__fill_8        0            0                    8      drawn
gals12t__buf_2         10           5        3.54        8      drawn, estimate 8
gals12t__tie_1         2            2        1.60        4      drawn, estimate 4
gals12t__branch_1      12           6        4.72        10     drawn, estimate 11
gals12t__rendezvous_1  16           9        5.70        13     drawn, estimate 13
gals12t__tff_1         39           20       15.96       35     drawn, estimate 35
gals12t__dffdet_1      36           18       13.00       29     estimate, 1 break, 7 routes
gals12t__dff2_1        52           26       19.12       42     estimate, 2 breaks, 11 routes
gals12t__transfer_1    114          59       50.14       109    floorplan, 3 tap columns
=====================  ===========  =======  ==========  =====  =============================

Every row cell is within 56 sites except ``gals12t__transfer_1``, which
carries tap columns of its own.

5.3 Transfer element floorplan
------------------------------

``gals12t__transfer_1`` is drawn as five blocks in a row with a tap column
at each end and one between the delay line and the upper T flip-flop. Both
flip-flop blocks are the placement of ``gals12t__tff_1`` without its Q
inverter, which the generator reuses. In the lower block the T inverter's
place holds the RUN buffer's first inverter (runb), and in the upper block
it holds u_tb. The two inverters of the element's CLR buffer take the CLR
inverter places of the two blocks (clrb in the lower, clear in the upper), so
the buffer needs no block of its own. The other blocks are estimated from
their own stages. The floorplan below was printed by
``python -m gals12t.budget``.

=================  ===========  =========  =========  =======  =====
Part               From (site)  To (site)  From (um)  To (um)  Sites
=================  ===========  =========  =========  =======  =====
tap column         0            2          0.00       0.92     2
RUN gate           2            14         0.92       6.44     12
lower T flip-flop  14           46         6.44       21.16    32
delay line         46           58         21.16      26.68    12
tap column         58           60         26.68      27.60    2
upper T flip-flop  60           92         27.60      42.32    32
COMPLETE gate      92           107        42.32      49.22    15
tap column         107          109        49.22      50.14    2
=================  ===========  =========  =========  =======  =====

The cell is 109 sites (50.14 um) wide. Each tap column carries exactly the
layers of ``gals12t__tap_2``: a P+ tap in the NMOS band and an N+ tap in the
PMOS band, each 0.65 by 0.65 with its own implant island, two licons, and
li1 to its rail with two mcons. The blocks' nsdm, psdm and npc therefore
stop at the column's sides, while the implant strips at the rails run on
through it.

The command places the middle column where the farthest diffusion is
nearest to a tap, under two limits: every diffusion within 14 um of a tap,
measured to the nearest edge of a tap diffusion (0.135 inside its column),
and neighbouring column centres at most 28 um apart. The left run holds 56
sites of blocks, so its column centres are 26.68 um apart and its farthest
diffusion is 13.02 um from a tap. The right run holds 47 sites. A run of 59
sites would still keep every diffusion within 14 um (13.71 um), but its
column centres would be 28.06 um apart, so 58 sites is the longest run. The
end columns also serve diffusion up to 13.86 um beyond the cell's edges.
Three nets cross the middle column (clear, clrb and l_y1). The column has li1
only between each tap and its rail, so they pass on the li1 tracks or on
met1.

In the block flow, the transfer_1 instances are placed with status FIRM
before tapcell runs. Tapcell then leaves out the row taps that the cell
covers, and the detailed placer never has to fit the cell between two row
taps. The project's latch-up check on the routed block measures the final
distances.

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

The template was checked after ``make layouts`` by
``signoff run signoff/gals12t.toml --only drc,abutment -v`` on the twelve
drawn cells: tap_2, fill_1, fill_2, fill_4, fill_8, inv_1, merge_1, buf_2,
branch_1, rendezvous_1, tie_1 and tff_1. The results of that run are given
below.

=========  ===========================================================================================================
Check      Result
=========  ===========================================================================================================
drc        passed on each drawn cell between taps, in KLayout's kit deck and in Magic's full rules
abutment   passed on 300 side-by-side junctions in 22 rows that share rails in both flips, with the tap and fills among them
=========  ===========================================================================================================

The three cells not yet drawn (transfer_1, dffdet_1 and dff2_1) are open
items of both checks. The bands above are the ones checked in that run.

8. Cells described as data
==========================

A cell with several diffusion strips is described in
``cells/NAME/NAME.layout.toml`` and drawn by ``gals12t/columns.py``, which
every such cell shares. The description holds the following tables.

=======  ====================================================================================================
Table    Contents
=======  ====================================================================================================
column   the gate columns, left to right, each with its pitch from the previous one
strip    a diffusion strip: device kind, first column, the schematic's devices and the net of every region
pad      a gate pad: its net, the columns that its poly bridge joins and its offset from the first of them
pin      a pin shape on an li1 pin track
wire     an li1 wire on the lower or upper track, the pad band or a numbered height, or an li1 column;
         a met1 wire on a named lane, with a two-mcon landing on every contact, pad or column that it joins
box      a single shape of a net, where no wire fits
=======  ====================================================================================================

Regions are named by kind and column (``n3r`` is the NMOS region right of
column 3, ``p0l`` the PMOS region left of column 0) and pads by the column
they join (``g5``). The generator checks that every device of the strip
joins the two region nets beside it, that a column holds one gate net, that
every column has exactly one pad, and that no two nets touch on poly, li1 or
met1. The met1 lanes are given below. A landing blocks the lanes within its
0.67 of height at its place, so a net that passes a landing of another net
keeps to a lane outside it.

==========  ===========  =============================================================
Lane        Centre (um)  Use
==========  ===========  =============================================================
m1, m2      0.51, 0.85   over the NMOS contacts
low         1.355        above the NMOS landings and below the pad landings
m4 to m6    1.53 to 2.21 between pads without landings
high        2.55         above the pad landings and below the PMOS landings
m8 to m10   2.89 to 3.57 over the PMOS contacts
==========  ===========  =============================================================

``gals12t__tff_1`` is the first cell drawn this way. It is 35 sites
(16.10 um) wide, as estimated. Its n1 gate has each series
chain of the schematic ordered so that both of its inner nodes join on the
li1 tracks, with the PMOS node ``n1_p1`` on an li1 jumper over the n1
contact, and n1 leaves at the gate's right end to the y1 inverter. The m2
gate has its PMOS C transistor in a column of its own at the left end, so
that m2 leaves to the y2 and Q inverters on the lower track and the PMOS
node ``m2_p1`` takes a jumper too. The two PMOS strips with jumpers stand
0.05 lower, which keeps 0.2 between the jumper and the contacts under it.
The inverters for y1, y1b, tb, tp and clrb stand between the two gates, so
that every input of a gate arrives from one side. The clrb inverter stands
one site further out than its diffusion needs, so that the CLR pin keeps
clear of the met1 landing on its pad and the router reaches it. Without its
Q inverter (two columns, 1.13 um) and that site, the cell is 32 sites, the
flip-flop block of the Transfer element's floorplan (section 5.3), whose
inner T and CLR have no pins.
